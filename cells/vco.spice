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

* ESTIMATED WIRE LOADS
* Core to coil ports, 15 fF differential
cwire_tankp tankp vss 30f
cwire_tankn tankn vss 30f
cwire_ntail ntail vss 5f
.ends vco
