* powerdown: supply current and output levels with en held low
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.param bit2=0 bit1=1 bit0=1 tune=0.5
.param t_enable=1 kick=0

.control
op
let idd_off_ua = 1e6*(i(viref) - i(vsupply))
let outp_off_v = v(outp)
let outn_off_v = v(outn)
echo "idd_off_ua = $&idd_off_ua"
echo "outp_off_v = $&outp_off_v"
echo "outn_off_v = $&outn_off_v"
.endc
.end
