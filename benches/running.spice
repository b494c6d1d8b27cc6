* running: bank code steps 011, 100, 000, 111, 000 at vtune = vdd/2, then en low for 50 ns and high again
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.param tune=0.5
.param t_enable=1n kick=32u
.param t_step1=35n t_step2=70n t_step3=105n t_step4=140n
.param t_disable=175n t_restart=225n
.param stepped=1 restart_kick=0

* CONTROL PINS, 1 KOHM
* The code pins step while the macro runs. With stepped = 0 every bit stays low, which gives the
* kick probes code 000 from the operating point, the code that the restart comes back to.
ven en_drive 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd} {t_disable} {vdd} {t_disable+100p} 0
+ {t_restart} 0 {t_restart+100p} {vdd})
ren en_drive en 1k
vb2 b2_drive 0 pwl(0 0 {t_step1} 0 {t_step1+100p} {stepped*vdd} {t_step2} {stepped*vdd} {t_step2+100p} 0
+ {t_step3} 0 {t_step3+100p} {stepped*vdd} {t_step4} {stepped*vdd} {t_step4+100p} 0)
rb2 b2_drive b2 1k
vb1 b1_drive 0 pwl(0 {stepped*vdd} {t_step1} {stepped*vdd} {t_step1+100p} 0
+ {t_step3} 0 {t_step3+100p} {stepped*vdd} {t_step4} {stepped*vdd} {t_step4+100p} 0)
rb1 b1_drive b1 1k
vb0 b0_drive 0 pwl(0 {stepped*vdd} {t_step1} {stepped*vdd} {t_step1+100p} 0
+ {t_step3} 0 {t_step3+100p} {stepped*vdd} {t_step4} {stepped*vdd} {t_step4+100p} 0)
rb0 b0_drive b0 1k
vvtune vtune_drive 0 {tune*vdd}
rvtune vtune_drive vtune 1k

* RESTART IMBALANCE
ikick_restart xvco.tankp xvco.tankn pulse(0 {restart_kick} {t_restart} 5p 5p 10p 1)

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn vdd en_drive b2_drive b1_drive b0_drive xvco.xbank.sp0 xvco.xbank.sn0 xvco.xbank.sp1 xvco.xbank.sn1 xvco.xbank.sp2 xvco.xbank.sn2

* KICK PROBES
* The restart kick is sized as in the start-up decks, on probes from the operating point at
* code 000. The tank has rung down by the restart, but its common mode has not climbed back to the
* operating point's, so the measurement reads the kick's peak again at the restart.
alterparam stepped = 0
set edge_file = running_edge.dat
.include $ROOT/benches/kick_probe.spice

* STEPS AND RESTART
alterparam restart_kick = $&kick_sized
alterparam kick = 32u
alterparam stepped = 1
reset
tran 5p 260n 0 5p
wrdata running.dat xvco.tankp xvco.tankn vdd en_drive b2_drive b1_drive b0_drive xvco.xbank.sp0 xvco.xbank.sn0 xvco.xbank.sp1 xvco.xbank.sn1 xvco.xbank.sp2 xvco.xbank.sn2
.endc
.end
