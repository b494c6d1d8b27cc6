* pair_conductance: large-signal differential conductance of vco_pair at the smallest allowed swing

* 0.3 V peak across the tank is the 0.6 Vpp that the swing row allows at least.
.param frequency = 2.44g
.param amplitude = 0.3
.csparam frequency = {frequency}

* SUPPLY AND IDEAL TAIL
* 450 uA is the tail's design current, 4.5 times the 100 uA reference (cells/vco_tail.spice).
vdd vdd 0 {vdd}
itail ntail 0 450u

* FLOATING DRIVE
* The source is across the tank alone, so the pair sets its own common mode as the coils do.
vdrive drivep tankn sin(0 {amplitude} {frequency})
vmeter drivep tankp 0
xpair tankp tankn ntail vdd 0 vco_pair

.control
set wr_singlescale
set wr_vecnames

op
let ntail_v = v(ntail)
let tank_cm_v = (v(tankp) + v(tankn))/2
echo "ntail_v = $&ntail_v"
echo "tank_cm_v = $&tank_cm_v"

* 20 CYCLES TO SETTLE, 20 KEPT
let period = 1/frequency
let tstep = period/200
let tstop = 40*period
let tstart = 20*period
tran $&tstep $&tstop $&tstart

let vdiff = v(tankp) - v(tankn)
let idiff = i(vmeter)
wrdata pair_conductance.dat vdiff idiff
.endc
.end
