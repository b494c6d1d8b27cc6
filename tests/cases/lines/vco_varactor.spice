* vco_varactor, extracted by Magic
.subckt vco_varactor tankp tankn vtune vss
C0 tankp vtune 1e-14
C1 tankn vtune 10f
.ends
