* function: whole circuit at code 011 and vtune = vdd/2
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param bit2=0 bit1=1 bit0=1 tune=0.5
.param t_enable=1n kick=32u

* TAIL COPY FOR THE KNEE SWEEP
* A second tail on its own reference, its drain swept in DC after the transient.
vsupply_knee knee_supply 0 {vdd}
xknee_diode knee_gate knee_gate knee_supply knee_supply sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
iknee_set knee_gate 0 100u
xknee_copy knee_iref knee_gate knee_supply knee_supply sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xknee_tail knee_drain knee_bias knee_supply knee_iref 0 vco_tail
vknee knee_drain 0 0.4

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn outp outn xvco.ntail vdd vsupply#branch viref#branch knee_drain vknee#branch
tran 5p 40n 0 5p
wrdata function.dat xvco.tankp xvco.tankn outp outn xvco.ntail vdd vsupply#branch viref#branch
dc vknee 0 0.8 0.005
wrdata tail.dat knee_drain vknee#branch
.endc
.end
