.subckt vco_tail ntail nbias en iref vss

* ENABLE SWITCH, 4 FINGERS
* Sits in the reference's drain path, so the mirror sees no switch resistance. With en low the
* reference diode discharges nbias by itself and the tail stops.
* Its source rides on nbias (0.68 V at slow_cold), so it has only 0.94 V of VGS there. A 4 um nfet_01v8
* (VTH 0.79 V) passed 50 uA and pushed the bench source into triode. nfet_01v8_lvt has VTH 0.68 V at
* slow_cold (tables/gmid_nfet_01v8_lvt_slow_cold.csv), and 16 um carries the full 100 uA in triode.
xen1 iref en nbias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen2 iref en nbias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen3 iref en nbias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen4 iref en nbias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE, 4 FINGERS
* nfet_01v8 L = 0.5 at 1.25 uA/um: gm/ID 18.5, VGS 0.66 V and vdsat 78 mV typical
* (tables/gmid_nfet_01v8_typical.csv). L = 0.15 lost 35% of the 1:4.5 ratio at VDS = 0.3 V through DIBL,
* L = 0.5 loses 7%.
xref1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TAIL, 18 FINGERS
* At slow_cold the tail sits in triode under the pair's stack, so its on-resistance takes headroom from
* the pair. Twice the area at the same density halves it, which moved the slow_cold loop gain from 1.93
* to 2.21 with the 120/20 um pair.
xtail1 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail2 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail3 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail4 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail5 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail6 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail7 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail8 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail9 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail10 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail11 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail12 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail13 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail14 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail15 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail16 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail17 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail18 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends vco_tail
