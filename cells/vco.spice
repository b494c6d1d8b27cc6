.include vco_tank.spice

.subckt vco vdd vss en iref b2 b1 b0 vtune outp outn

* CORE
xpair tankp tankn ntail vdd vss vco_pair
xtail ntail nbias en iref vss vco_tail
xbank tankp tankn b2 b1 b0 vdd vss vco_bank
xvaractor tankp tankn vtune vss vco_varactor

* COILS, OUTSIDE THE CORE
xtank tankp tankn vss vco_tank

* BUFFERS
xbufp tankp outp en vdd vss vco_buffer
xbufn tankn outn en vdd vss vco_buffer

* MACRO'S LINES
* What the flat extraction of vco_core holds beyond its leaves' own: the lines to the pin edge,
* their couplings and the spines' share outside the leaves, written by make lines.
.include vco_lines.spice

* FEED TO THE COIL PORTS
* 50 um of 2 um met5 a side, at Magic's 6.32 aF/um2 and 38.85 aF/um over substrate.
cfeed_tankp tankp vss 5f
cfeed_tankn tankn vss 5f

* VARACTOR CHANNEL LOSS
* The kit's MOS cards are quasi-static, so the varactor's channel has no resistance. One finger's
* triode conductance at VDS = 0, as R/12 in series with its gate-to-channel capacitance and
* weighted over a cycle of 0.52 V a side, gives at most 50.1 uS across the tank (fast_hot,
* vtune = 0.86 V; signoff sim benches/varactor_loss.toml varactor_loss at every corner, commit
* 06121b8), rounded down to cover the swing it takes. It sits across the tank, because 20 kOhm a
* node to vss would draw DC through the PMOS pair.
rloss_varactor tankp tankn 19.5k
.ends vco
