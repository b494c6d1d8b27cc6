.subckt vco_pair tankp tankn ntail vdd vss

* NMOS PAIR
* nfet_01v8_lvt L = 0.15 at 22.5 uA/um, half of 0.45 mA in 10 um: gm/ID 12.5 and VGS 0.70 V typical,
* gm/ID 14 and VGS 0.78 V slow_cold (tables/gmid_nfet_01v8_lvt_*.csv). Shortest L gives the lowest VGS per fF.
xn1a tankp tankn ntail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn1b tankp tankn ntail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2a tankn tankp ntail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2b tankn tankp ntail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS PAIR
* pfet_01v8 L = 0.15 at 3.75 uA/um in 60 um: gm/ID 11.1 typical, 13.5 slow_cold, so gm matches the NMOS
* side within 15% (tables/gmid_pfet_01v8_*.csv). Its gm/ID tops out near 15, so it cannot follow the NMOS higher.
xp1a tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp1b tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp1c tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp1d tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp2a tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp2b tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp2c tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp2d tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends vco_pair
