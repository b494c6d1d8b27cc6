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
.ends vco
