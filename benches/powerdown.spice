* powerdown: supply current and output levels with en held low
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param bit2=0 bit1=1 bit0=1 tune=0.5
.param t_enable=1 kick=0

.control
set wr_singlescale
set wr_vecnames
op
wrdata powerdown.dat vsupply#branch viref#branch outp outn
.endc
.end
