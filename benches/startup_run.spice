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

  * KICK PROBES
  set edge_file = startup_edge_{$&code}.dat
.include $ROOT/benches/kick_probe.spice
  alterparam kick = $&kick_sized
  reset

  tran 5p 80n 0 5p
  wrdata startup_{$&code}.dat xvco.tankp xvco.tankn
  let bit = bit + 1
end
.endc
