* window_codes: every bank code at vtune = 0.3 V and vtune = vdd - 0.3 V
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param window=0.3
.param bit2=0 bit1=0 bit0=0 tune={window/vdd}
.param t_enable=1n kick=32u
.csparam window_bottom = {window/vdd}
.csparam window_top = {1 - window/vdd}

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

  alterparam tune = $&window_bottom
  reset
  tran 5p 40n 0 5p
  wrdata window_{$&code}_low.dat xvco.tankp xvco.tankn vdd vtune

  alterparam tune = $&window_top
  reset
  tran 5p 40n 0 5p
  wrdata window_{$&code}_high.dat xvco.tankp xvco.tankn vdd vtune

  let code = code + 1
end
.endc
.end
