* code_step: code 011 to 100 while running, the step placed at eight phases over one period
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.param t_enable=0.2n kick=20m
.param t_first=12n period=410p phase=0
.param t_step={t_first+phase*period/8}

* CONTROL PINS, 1 KOHM
* en is high from the operating point and a large kick starts the tank near its full swing, so
* every run reaches the held state of code 011 within a few nanoseconds. The step turns bits 1
* and 0 off and bit 2 on together, so each run samples both edges at one phase.
ven en_drive 0 {vdd}
ren en_drive en 1k
vb2 b2_drive 0 pwl(0 0 {t_step} 0 {t_step+100p} {vdd})
rb2 b2_drive b2 1k
vb1 b1_drive 0 pwl(0 {vdd} {t_step} {vdd} {t_step+100p} 0)
rb1 b1_drive b1 1k
vb0 b0_drive 0 pwl(0 {vdd} {t_step} {vdd} {t_step+100p} 0)
rb0 b0_drive b0 1k
vvtune vtune_drive 0 {vdd/2}
rvtune vtune_drive vtune 1k

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn vdd b2_drive b1_drive b0_drive xvco.xbank.sp0 xvco.xbank.sn0 xvco.xbank.sp1 xvco.xbank.sn1 xvco.xbank.sp2 xvco.xbank.sn2
let step = 0
while step < 8
  alterparam phase = $&step
  reset
  tran 5p 26n 0 5p
  wrdata code_step_{$&step}.dat xvco.tankp xvco.tankn vdd b2_drive b1_drive b0_drive xvco.xbank.sp0 xvco.xbank.sn0 xvco.xbank.sp1 xvco.xbank.sn1 xvco.xbank.sp2 xvco.xbank.sn2
  let step = step + 1
end
.endc
.end
