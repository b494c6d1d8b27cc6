* startup: en rises at 1 ns at codes 000 and 111, from a 1 mV differential kick
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param bit2=0 bit1=0 bit0=0 tune=0.5
.param t_enable=1n kick=32u
.param first_bit=0
.include $ROOT/benches/startup_run.spice
.end
