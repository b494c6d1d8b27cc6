.subckt vco_buffer in out nbias vdd vss

* REPLICA HALF
* One half of vco_pair scaled by 1/4.5 on one vco_tail finger (50 uA), so both devices run at the core's
* current density and the trip point sits at the tank common mode. pfet_01v8 L = 0.15 at 3.75 uA/um is at
* VSG 0.81 V, nfet_01v8_lvt L = 0.15 at 22.5 uA/um at VGS 0.75 V (tables/gmid_*_typical.csv).
xrp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.15 ad=1.934 as=1.934 pd=13.92 ps=13.92
xrp2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.15 ad=1.934 as=1.934 pd=13.92 ps=13.92
xrn mid in rtail vss sky130_fd_pr__nfet_01v8_lvt w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02

* TAIL COPY
* nfet_01v8 L = 0.5 at 2.5 uA/um, VGS 0.70 V, the same finger as vco_tail (tables/gmid_nfet_01v8_typical.csv).
xrt rtail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The replica tail is bypassed with 102 fF because, unlike ntail in the core, it has no opposite half to
* hold it still. Without it rtail follows mid and the low level of mid stays above 0.65 V at slow_cold.
xct rtail vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* COUPLING AND SELF-BIAS
* The output inverter is AC coupled and biased at its own trip point through about 110 kOhm, because the
* low level of mid rides on rtail (0.3 V to 0.8 V over the corners) and leaves a DC-coupled pfet_01v8
* nearly off at slow_cold. The 40 fF coupling cap is six times the inverter gate (Cgg near 1.1 fF/um)
* and the bias corner is near 30 MHz.
xcc mid gate sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xrb gate out vss sky130_fd_pr__res_xhigh_po w=0.35 l=15

* OUTPUT INVERTER
* At full gate drive and slow_cold, nfet_01v8 gives 364 uA/um and pfet_01v8 90 uA/um at L = 0.15
* (tables/gmid_*_slow_cold.csv). A ratio of 3.3 rather than 4 keeps fast_hot duty near 50%.
xon out gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xop out gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends vco_buffer
