.subckt vco_core tankp tankn vtune outp vss
xbufp tankp outp vss vco_buffer
xvaractor tankp tankn vtune vss vco_varactor
.ends vco_core
