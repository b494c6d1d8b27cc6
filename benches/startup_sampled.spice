* startup_sampled: en rises at 1 ns at code 111 alone, from a 1 mV differential kick, for the mismatch samples
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param bit2=1 bit1=1 bit0=1 tune=0.5
.param t_enable=1n kick=32u
.param first_bit=1
.include $ROOT/benches/startup_run.spice
.end
