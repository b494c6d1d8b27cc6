.include vco_pair.spice
.include vco_tail.spice
.include vco_bank.spice
.include vco_varactor.spice
.include vco_buffer.spice

.subckt vco_core tankp tankn vdd vss en iref b2 b1 b0 vtune outp outn

* CORE
xpair tankp tankn ntail vdd vss vco_pair
xtail ntail nbias en iref vss vco_tail
xbank tankp tankn b2 b1 b0 vdd vss vco_bank
xvaractor tankp tankn vtune vss vco_varactor

* BUFFERS
xbufp tankp outp en vdd vss vco_buffer
xbufn tankn outn en vdd vss vco_buffer
.ends vco_core
