* tuning: every bank code at vtune = 0 and vtune = vdd
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param bit2=0 bit1=0 bit0=0 tune=0
.param t_enable=1n kick=32u

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn vsupply#branch viref#branch vdd xvco.xbank.sp0 xvco.xbank.sn0 xvco.xbank.sp1 xvco.xbank.sn1 xvco.xbank.sp2 xvco.xbank.sn2
let code = 0
while code < 8
  let b2 = floor(code / 4)
  let b1 = floor(code / 2) - 2 * b2
  let b0 = code - 2 * floor(code / 2)
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0

  alterparam tune = 0
  reset
  tran 5p 40n 0 5p
  wrdata tuning_{$&code}_low.dat xvco.tankp xvco.tankn vsupply#branch viref#branch vdd xvco.xbank.sp0 xvco.xbank.sn0 xvco.xbank.sp1 xvco.xbank.sn1 xvco.xbank.sp2 xvco.xbank.sn2

  alterparam tune = 1
  reset
  tran 5p 40n 0 5p
  wrdata tuning_{$&code}_high.dat xvco.tankp xvco.tankn vsupply#branch viref#branch vdd xvco.xbank.sp0 xvco.xbank.sn0 xvco.xbank.sp1 xvco.xbank.sn1 xvco.xbank.sp2 xvco.xbank.sn2

  let code = code + 1
end
.endc
.end
