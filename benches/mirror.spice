* mirror: tail current against the reference over the tail's drain voltage
.param ref_current = 100u

* SUPPLY AND BENCH REFERENCE
vsupply vdd 0 {vdd}
iset ref_gate 0 {ref_current}
xref_diode ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_copy ref_out ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
viref ref_out iref 0
ven en_drive 0 {vdd}
ren en_drive en 1k

* TAIL, DRAIN HELD BY THE SWEPT SOURCE
xtail ntail nbias en iref 0 vco_tail
vdrain ntail 0 0.6

.control
set wr_singlescale
set wr_vecnames
dc vdrain 0 0.9 0.01
wrdata mirror.dat vdrain#branch viref#branch
.endc
.end
