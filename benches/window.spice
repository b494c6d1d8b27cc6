* window: code 111 at vtune = 0.3 V and code 000 at vtune = vdd - 0.3 V, the ends of a PLL's tuning window
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param window=0.3
.param bit2=1 bit1=1 bit0=1 tune={window/vdd}
.param t_enable=1n kick=32u
.csparam window_top = {1 - window/vdd}

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn
tran 5p 40n 0 5p
wrdata window_bottom.dat xvco.tankp xvco.tankn

alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
alterparam tune = $&window_top
reset
tran 5p 40n 0 5p
wrdata window_top.dat xvco.tankp xvco.tankn
.endc
.end
