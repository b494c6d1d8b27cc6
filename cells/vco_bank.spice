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
* Gate ramp. The switch gates and pull-downs take g0 through one 14 um strip of res_high_po_0p35
* (16.8 kohm typical), loaded to about 100 fF with the MOS load, so the switch crosses its threshold
* over a few cycles and an opening unit's MIM charge bleeds away instead of freezing at the step's
* phase. The pull-downs' threshold sits above the lvt switch's, so they come on only after the
* switch has closed and go off before it opens.
xramp0 b0 g0 vss sky130_fd_pr__res_high_po_0p35 l=14
* Load 3 x 3.3/1 lvt, its S, D and body at vss: about 87 fF above threshold beside the 12 fF of
* the switch and the pull-downs
xload0 vss g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.9 l=1 ad=2.178 as=2.178 pd=14.52 ps=14.52
* Unit MIM 4.0 x 4.5 gives 38.6 fF a side, so an on unit adds 19.3 fF and an off unit about 2.3 fF (17 fF
* step). The 0.5 um over a square unit adds 12.6 fF at code 111 at the low capacitance corner, which takes
* the bottom of the tuning window down by about 35 MHz.
xcap0_p1 tankp sp0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xcap0_n1 tankn sn0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
* Switch nfet_01v8_lvt W = 6.6, L = 0.15. At slow_cold its gate has only 1.62 V, where it carries 338 uA/um at
* VDS 0.3 V against 285 uA/um for nfet_01v8 (tables/gmid_nfet_01v8*_slow_cold.csv), so about 135 ohm.
* The unit's loss grows with the square of its MIM, and W grew with the MIM to keep it.
* Its junctions and overlap are most of the off unit, which caps W.
xswitch0_1 sp0 g0 sn0 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
* Pull-downs 0.42/0.15 only set the DC level of an on unit, the switch carries the signal
xpull0_p1 sp0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull0_n1 sn0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Hold 0.42/0.15: VTH 0.73 V at L = 0.15 (tables/gmid_nfet_01v8_typical.csv) and about 0.93 V with the
* common mode on its source, so it sits below threshold (0.1 fF, 4 Mohm) but conducts at every trough
* and keeps the switch nodes between the tank minimum and vdd. The holds follow the bit without the
* ramp, so at turn-off they start lifting the tied switch nodes while the closed switch still shunts
* the swing, and at turn-on they are off before the pull-downs pull the nodes to ground.
xhold0_p1 tankp b0_inv sp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold0_n1 tankn b0_inv sn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 1, TWO UNITS
xinv1_n b1_inv b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p b1_inv b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Gate ramp, 3 x 3.3/1 load beside 22 fF of gates
xramp1 b1 g1 vss sky130_fd_pr__res_high_po_0p35 l=14
xload1 vss g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.9 l=1 ad=2.178 as=2.178 pd=14.52 ps=14.52
xcap1_p1 tankp sp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xcap1_n1 tankn sn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xswitch1_1 sp1 g1 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xpull1_p1 sp1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull1_n1 sn1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1_p1 tankp b1_inv sp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1_n1 tankn b1_inv sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_p2 tankp sp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xcap1_n2 tankn sn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xswitch1_2 sp1 g1 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xpull1_p2 sp1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull1_n2 sn1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1_p2 tankp b1_inv sp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1_n2 tankn b1_inv sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 2, FOUR UNITS
xinv2_n b2_inv b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p b2_inv b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Gate ramp, 3 x 2.5/1 load beside 44 fF of gates
xramp2 b2 g2 vss sky130_fd_pr__res_high_po_0p35 l=14
xload2 vss g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1 ad=1.65 as=1.65 pd=11.32 ps=11.32
xcap2_p1 tankp sp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xcap2_n1 tankn sn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xswitch2_1 sp2 g2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xpull2_p1 sp2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2_n1 sn2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_p1 tankp b2_inv sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_n1 tankn b2_inv sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_p2 tankp sp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xcap2_n2 tankn sn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xswitch2_2 sp2 g2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xpull2_p2 sp2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2_n2 sn2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_p2 tankp b2_inv sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_n2 tankn b2_inv sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_p3 tankp sp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xcap2_n3 tankn sn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xswitch2_3 sp2 g2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xpull2_p3 sp2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2_n3 sn2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_p3 tankp b2_inv sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_n3 tankn b2_inv sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_p4 tankp sp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xcap2_n4 tankn sn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xswitch2_4 sp2 g2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xpull2_p4 sp2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2_n4 sn2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_p4 tankp b2_inv sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2_n4 tankn b2_inv sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vco_bank
