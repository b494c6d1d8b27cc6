.subckt vco_bank tankp tankn b2 b1 b0 vdd vss

* PLATES
* c0 is the capm top plate and c1 the met3 bottom plate. The bottom plate faces the switch node,
* so its substrate capacitance is shorted by an on switch and sits behind the MIM in an off unit,
* and adds neither capacitance nor substrate loss directly to the tank. The kit model carries
* no bottom-plate capacitance, which the extraction of the drawn bank gives.

* FIXED PAIR
* 2 x 3.4 fF on 1.15 um x 1.15 um centres the band between the passive crossings on the extracted
* macro. The drawn wiring took the rest of the 2 x 28 fF that the schematics needed.
* The two caps face opposite ways, so each tank node carries one bottom plate.
xfixed_a tankp tankn sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15
xfixed_b tankn tankp sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15

* BIT 0, ONE UNIT
* The hold devices take the inverted bit instead of vdd, so an on unit draws no current from the tank
* through them. A long nfet with its gate at vdd sits near threshold at the tank common mode and its
* channel capacitance erased most of the step, so a short one is used and switched off with the unit.
* Inverter at the smallest sizes (0.42 and 0.84 at L = 0.15), because it drives only the hold gates
xinv0_n b0_inv b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_p b0_inv b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Unit MIM 4.0 x 4.0 gives 34.4 fF a side, so an on unit adds 17.2 fF and an off unit 2.2 fF (15 fF step).
xcap0_p1 tankp sp0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcap0_n1 tankn sn0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Switch nfet_01v8_lvt W = 6, L = 0.15. At slow_cold its gate has only 1.62 V, where it carries 338 uA/um at
* VDS 0.3 V against 285 uA/um for nfet_01v8 (tables/gmid_nfet_01v8*_slow_cold.csv), so about 150 ohm.
* Its junctions and overlap are most of the off unit, which caps W.
xswitch0_1 sp0 b0 sn0 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Pull-downs 0.42/0.15 only set the DC level of an on unit, the switch carries the signal
xpull0_p1 sp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull0_n1 sn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Hold 0.42/0.15: VTH 0.73 V at L = 0.15 (tables/gmid_nfet_01v8_typical.csv) and about 0.93 V with the
* common mode on its source, so it sits below threshold (0.1 fF, 4 Mohm) but conducts at every trough
* and keeps the switch nodes between the tank minimum and vdd.
xhold0_p1 tankp b0_inv sp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold0_n1 tankn b0_inv sn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 1, TWO UNITS
xinv1_n b1_inv b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p b1_inv b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap1_p1 tankp sp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcap1_n1 tankn sn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xswitch1_1 sp1 b1 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpull1_p1 sp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull1_n1 sn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1_p1 tankp b1_inv sp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1_n1 tankn b1_inv sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_p2 tankp sp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcap1_n2 tankn sn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xswitch1_2 sp1 b1 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpull1_p2 sp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull1_n2 sn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1_p2 tankp b1_inv sp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1_n2 tankn b1_inv sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 2, FOUR UNITS
xinv2_n b2_inv b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p b2_inv b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap2_p1 tankp sp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcap2_n1 tankn sn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xswitch2_1 sp2 b2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpull2_p1 sp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2_n1 sn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_p1 tankp b2_inv sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_n1 tankn b2_inv sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_p2 tankp sp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcap2_n2 tankn sn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xswitch2_2 sp2 b2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpull2_p2 sp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2_n2 sn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_p2 tankp b2_inv sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_n2 tankn b2_inv sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_p3 tankp sp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcap2_n3 tankn sn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xswitch2_3 sp2 b2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpull2_p3 sp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2_n3 sn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_p3 tankp b2_inv sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_n3 tankn b2_inv sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_p4 tankp sp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcap2_n4 tankn sn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xswitch2_4 sp2 b2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpull2_p4 sp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2_n4 sn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_p4 tankp b2_inv sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_n4 tankn b2_inv sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vco_bank
