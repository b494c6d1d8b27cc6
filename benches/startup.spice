* startup: en rises at 1 ns at codes 000 and 111, from a 1 mV differential kick
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.param bit2=0 bit1=0 bit0=0 tune=0.5
.param t_enable=1n kick=32u

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn
tran 5p 80n 0 5p
wrdata startup_0.dat xvco.tankp xvco.tankn

alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
reset
tran 5p 80n 0 5p
wrdata startup_7.dat xvco.tankp xvco.tankn
.endc
.end
