* flat_startup: the flat macro at code 111, en rising at 1 ns, from a 1 mV differential kick
.include $ROOT/cells/vco_macro.spice
.include $ROOT/benches/flat_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param bit2=1 bit1=1 bit0=1 tune=0.5
.param t_enable=1n kick=32u
.param first_bit=1
.include $ROOT/benches/startup_run.spice
.end
