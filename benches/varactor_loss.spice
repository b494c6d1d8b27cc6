* varactor_loss: channel conductance and gate-to-channel capacitance of one varactor finger at VDS = 0

* The tank's common mode is a straight line in vdd through the whole circuit's 1.19 V at typical
* and 0.95 V at slow_cold (code 000, signoff sim signoff/vco.toml model on 5338d74), which puts
* fast_hot at 1.43 V against the circuit's 1.45 V. The peak swing a side is the smallest of the
* model bench's circuit runs with this loss in, 2.10 Vpp across the tank at fast_hot, code 111
* (6a6c7b7), because the loss grows as the swing falls.
.param cm = {1.3333*vdd - 1.21}
.param amp = 0.52

* ONE FINGER, SOURCE AND DRAIN TIED AT VTUNE
vsupply vdd 0 {vdd}
vcm cmref 0 {cm}
vamp ampref 0 {amp}
vgate gate 0 0
vtune tune 0 0
xfinger tune gate tune 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let gate_stop = v(vdd) + 0.4
save gate tune cmref ampref @m.xfinger.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xfinger.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xfinger.msky130_fd_pr__nfet_01v8_lvt[cgd]

* GATE FROM 0 TO VDD + 0.4 V, VTUNE FROM 0 TO VDD
dc vgate 0 $&gate_stop 5m vtune 0 $&supply 20m
let gds = @m.xfinger.msky130_fd_pr__nfet_01v8_lvt[gds]
let cgs = @m.xfinger.msky130_fd_pr__nfet_01v8_lvt[cgs]
let cgd = @m.xfinger.msky130_fd_pr__nfet_01v8_lvt[cgd]
let common_mode = v(cmref)
let amplitude = v(ampref)
let gate_v = v(gate)
let tune_v = v(tune)
wrdata varactor_loss.dat gate_v tune_v gds cgs cgd common_mode amplitude
.endc
.end
