* window_codes: every bank code at vtune = 0.3 V and vtune = vdd - 0.3 V
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.param window=0.3 bit2=0 bit1=0 bit0=0 top=0
.param t_enable=1n kick=32u

* CONTROL PINS, 1 KOHM
ven en_drive 0 pulse(0 {vdd} {t_enable} 100p 100p 1 2)
ren en_drive en 1k
vb2 b2_drive 0 {bit2*vdd}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {bit1*vdd}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {bit0*vdd}
rb0 b0_drive b0 1k
vvtune vtune_drive 0 {window+top*(vdd-2*window)}
rvtune vtune_drive vtune 1k

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn vdd vtune
let code = 0
while code < 8
  let b2 = floor(code / 4)
  let b1 = floor(code / 2) - 2 * b2
  let b0 = code - 2 * floor(code / 2)
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0

  alterparam top = 0
  reset
  tran 5p 40n 0 5p
  wrdata window_{$&code}_low.dat xvco.tankp xvco.tankn vdd vtune

  alterparam top = 1
  reset
  tran 5p 40n 0 5p
  wrdata window_{$&code}_high.dat xvco.tankp xvco.tankn vdd vtune

  let code = code + 1
end
.endc
.end
