.include vco_tank.spice

.subckt vco_macro vdd vss en iref b2 b1 b0 vtune outp outn

* DRAWN MACRO
* Extracted whole, so the spines, the lines to the pin edge and the supply columns are its own.
xcore tankp tankn vdd vss en iref b2 b1 b0 vtune outp outn vco_core

* TANK
* The same elements on the tank nodes as in cells/vco.spice (tests/test_benches.py holds them equal).
xtank tankp tankn vss vco_tank
cfeed_tankp tankp vss 5f
cfeed_tankn tankn vss 5f

* VARACTOR CHANNEL LOSS
* The kit's quasi-static models leave it out, and the estimate is derived beside the same resistor
* in cells/vco.spice.
rloss_varactor tankp tankn 19.5k
.ends vco_macro
