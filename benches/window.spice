* window: code 111 at vtune = 0.3 V and code 000 at vtune = vdd - 0.3 V, the ends of a PLL's tuning window
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.param window=0.3 top=0
.param t_enable=1n kick=32u

* CONTROL PINS, 1 KOHM
* As in the tuning bench, the code and vtune hold their levels from the operating point.
ven en_drive 0 pulse(0 {vdd} {t_enable} 100p 100p 1 2)
ren en_drive en 1k
vb2 b2_drive 0 {(1-top)*vdd}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {(1-top)*vdd}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {(1-top)*vdd}
rb0 b0_drive b0 1k
vvtune vtune_drive 0 {window+top*(vdd-2*window)}
rvtune vtune_drive vtune 1k

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn
tran 5p 40n 0 5p
wrdata window_bottom.dat xvco.tankp xvco.tankn

alterparam top = 1
reset
tran 5p 40n 0 5p
wrdata window_top.dat xvco.tankp xvco.tankn
.endc
.end
