.subckt vco_buffer in out en vdd vss

* ENABLE
* With en low the feedback opens and the first inverter's input is pulled to vss, so out rests low
* and neither inverter sits at its trip point. Left self-biased, the two buffers drew 0.37 mA at
* typical with the tail off. Smallest devices, because they switch only with en.
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclamp gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COUPLING
* The first inverter is AC coupled and biased at its own trip point, so the duty cycle does not follow the
* tank common mode, which moves by about half a volt over the corners. 40 fF is three times the
* inverter's input of about 13 fF by the tables, which passes about 75% of the tank swing and leaves
* 14.2 fF on the tank node (signoff sim signoff/vco.toml buffer --corner typical, cin_ff, commit 7a929b2).
xcc in gate sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* FIRST INVERTER, SELF-BIASED
* Low-threshold devices on both sides, because at slow_cold VT of nfet_01v8 and pfet_01v8 add up to 1.71 V
* against a 1.62 V supply (0.79 V and 0.92 V) and a standard inverter is off at its own trip point.
* nfet_01v8_lvt L = 0.15 gives 30 uA/um at VGS 0.8 V there, pfet_01v8_lvt L = 0.35 gives 8.3 uA/um
* (tables/gmid_*_lvt_slow_cold.csv). Twice the first cut's 1 um and 2.25 um, because mid must swing
* close to the rails for the output inverter to reach them. At the first cut's widths mid swung only
* 0.27 V to 1.27 V at slow_cold, and the output inverter's drains 0.53 V to 1.52 V on the flat macro.
* The ratio of 1:2.25 keeps the trip point.
xn1 mid gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 mid gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58

* BIAS FEEDBACK
* A long transmission gate instead of a poly resistor, 61 kOhm at fast_hot to 870 kOhm at slow_cold with
* both ends at the trip point, in little area and with little capacitance on the gate node.
xfn gate en mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp gate enb mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTER
* It drives the divider clock pin, 10 fF of wire and the macro's own line to the pin edge (about 6 fF
* to vss and 5 fF to b2 and en on outp, cells/vco_lines.spice), about 30 fF in all. At slow_cold and
* full gate drive nfet_01v8_lvt gives 425 uA/um and pfet_01v8_lvt 102 uA/um (tables/gmid_*_lvt_slow_cold.csv),
* so 2.5 um and 7.5 um move 30 fF through 1.6 V in about 45 ps and 60 ps, under a third of the half
* period. The pfet at three times the nfet, against the first inverter's 2.25, centres the duty cycle.
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
.ends vco_buffer
