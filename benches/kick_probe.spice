* Control lines included inside the .control block of the start-up and running decks. They run
* two probes from the operating point at the deck's current code, write the en edge's own part
* to $edge_file and leave kick_sized, the kick that leaves 1 mV of its own.

* EN EDGE ALONE
* Under mismatch the en edge couples a differential step of its own into the tank. The probe
* with no kick records it, so the kick is sized and measured apart from it.
alterparam kick = 0
reset
tran 5p 1.5n 0 5p
let edge_diff = v(xvco.tankp) - v(xvco.tankn)
linearize edge_diff
set edge_plot = $curplot
wrdata $edge_file edge_diff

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
