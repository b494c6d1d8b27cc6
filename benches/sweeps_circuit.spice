* sweeps_circuit: the whole circuit at one bank code and vtune, a spot check of the model's sweep
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param t_enable=1n kick=32u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn
tran 5p 40n 0 5p
wrdata sweeps_circuit.dat xvco.tankp xvco.tankn
.endc
.end
