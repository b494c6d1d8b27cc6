* vco_core, extracted by Magic
.subckt vco_core tankp tankn vtune outp vss
X0 outp xbufp_mid vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.75 l=0.15
C0 tankp xbufp_mid 1f
C1 outp vss 3f
C2 vss outp 2f
C3 xbufp_mid vss 0.3f
C4 tankp vtune 10f
C5 tankn vtune 1.04e-14
C6 outp vtune 2f
C7 outp tankp 1.5f
C8 outp xbufp_mid 0.8f
C9 tankp tankn 0.7f
.ends
