* loopgain: small-signal loop gain at code 111 and vtune = 0
* The top cell's wiring is repeated here with 0 V meters between the pair and the tank, so the
* pair's admittance can be read apart from the rest. tests/test_benches.py holds it to cells/vco.spice.
.include $ROOT/cells/vco_tank.spice

* SUPPLY, REFERENCE, PINS
vsupply vdd 0 {vdd}
vsupply_ref ref_supply 0 {vdd}
iset ref_gate 0 100u
xref_diode ref_gate ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_copy iref ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ven en_drive 0 {vdd}
ren en_drive en 1k
vb2 b2_drive 0 {vdd}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {vdd}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {vdd}
rb0 b0_drive b0 1k
vvtune vtune_drive 0 0
rvtune vtune_drive vtune 1k

* ACTIVE SIDE BEHIND METERS
vmeterp tankp pairp 0
vmetern tankn pairn 0
xpair pairp pairn ntail vdd 0 vco_pair
xtail ntail nbias en iref 0 vco_tail

* PASSIVE SIDE
xbank tankp tankn b2 b1 b0 vdd 0 vco_bank
xvaractor tankp tankn vtune 0 vco_varactor
xtank tankp tankn 0 vco_tank
xbufp tankp outp en vdd 0 vco_buffer
xbufn tankn outn en vdd 0 vco_buffer
xlines tankp tankn ntail nbias en iref b2 b1 b0 vtune outp outn vdd 0 vco_lines
cfeed_tankp tankp 0 5f
cfeed_tankn tankn 0 5f
rloss_varactor tankp tankn 19.5k

* MACRO'S LINES
* The generated lines of the top cell, wrapped so that their vss is this deck's ground.
.subckt vco_lines tankp tankn ntail nbias en iref b2 b1 b0 vtune outp outn vdd vss
.include $ROOT/cells/vco_lines.spice
.ends vco_lines

* DIVIDER INPUTS
vsupply_ff ff_supply 0 {vdd}
xffp outp 0 0 0 ff_supply ff_supply qp sky130_fd_sc_hd__dfxtp_1
cwire_outp outp 0 10f
xffn outn 0 0 0 ff_supply ff_supply qn sky130_fd_sc_hd__dfxtp_1
cwire_outn outn 0 10f

* DIFFERENTIAL INJECTION, 1 A INTO TANKP
iinject tankn tankp dc 0 ac 1

.control

* OPERATING POINT
op
let ntail_v = v(ntail)
let tank_cm_v = v(tankp)
echo "ntail_v = $&ntail_v"
echo "tank_cm_v = $&tank_cm_v"

* SWEEP
set wr_singlescale
set wr_vecnames
ac dec 2000 1.5g 4g
let vdiff = v(tankp) - v(tankn)
let ipair = (i(vmeterp) - i(vmetern))/2
wrdata loopgain.dat vdiff ipair
.endc
.end
