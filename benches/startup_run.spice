* The start-up decks' control block, shared by startup.spice and startup_sampled.spice. It runs
* code 000 (first_bit = 0) and code 111, or code 111 alone (first_bit = 1).
.csparam first_code_bit = {first_bit}

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn
let bit = first_code_bit
while bit < 2
  let code = 7 * bit
  alterparam bit2 = $&bit
  alterparam bit1 = $&bit
  alterparam bit0 = $&bit

  * EN EDGE ALONE
  * Under mismatch the en edge couples a differential step of its own into the tank. The probe
  * with no kick records it, so the kick is sized and measured apart from it.
  alterparam kick = 0
  reset
  tran 5p 1.5n 0 5p
  let edge_diff = v(xvco.tankp) - v(xvco.tankn)
  linearize edge_diff
  set edge_plot = $curplot
  wrdata startup_edge_{$&code}.dat edge_diff

  * KICK SIZED TO 1 MV
  * The tank is linear at a few millivolts, so the kick's own part of one probe run scales the
  * charge to the code's capacitance at this corner. Its first positive peak lies within half a
  * period of the pulse. Both probes are linearized onto one time grid to be subtracted.
  alterparam kick = 160e-6
  reset
  tran 5p 1.5n 0 5p
  let probe_diff = v(xvco.tankp) - v(xvco.tankn)
  linearize probe_diff
  let kick_part = probe_diff - {$edge_plot}.edge_diff
  meas tran probe_peak max kick_part from=1.05n to=1.4n
  let kick_sized = 160e-6 * 1e-3 / probe_peak
  alterparam kick = $&kick_sized
  reset

  tran 5p 80n 0 5p
  wrdata startup_{$&code}.dat xvco.tankp xvco.tankn
  let bit = bit + 1
end
.endc
