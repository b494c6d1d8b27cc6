* startup: en rises at 1 ns at codes 000 and 111, from a 1 mV differential kick
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.param bit2=0 bit1=0 bit0=0 tune=0.5
.param t_enable=1n kick=32u

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn
let bit = 0
while bit < 2
  let code = 7 * bit
  alterparam bit2 = $&bit
  alterparam bit1 = $&bit
  alterparam bit0 = $&bit

  * KICK SIZED TO 1 MV
  * The tank is linear at 1 mV, so one short probe run scales the kick charge to the code's
  * capacitance at this corner. The first positive peak lies within half a period of the pulse.
  alterparam kick = 32e-6
  reset
  tran 5p 1.5n 0 5p
  let probe_diff = v(xvco.tankp) - v(xvco.tankn)
  meas tran probe_peak max probe_diff from=1.05n to=1.4n
  let kick_sized = 32e-6 * 1e-3 / probe_peak
  alterparam kick = $&kick_sized
  reset

  tran 5p 80n 0 5p
  wrdata startup_{$&code}.dat xvco.tankp xvco.tankn
  let bit = bit + 1
end
.endc
.end
