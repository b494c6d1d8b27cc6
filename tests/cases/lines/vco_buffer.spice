* vco_buffer, extracted by Magic
.subckt vco_buffer in out vss
X0 out mid vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.75 l=0.15
C0 in mid 1e-15
C1 out vss 2f
C2 mid vss 3e-16
.ends
