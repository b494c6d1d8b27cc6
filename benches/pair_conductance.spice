* pair_conductance: large-signal differential conductance of vco_pair at the smallest allowed swing

* 0.3 V peak across the tank is the 0.6 Vpp that the swing row allows at least.
.param frequency = 2.44g
.param amplitude = 0.3
.csparam frequency = {frequency}

* SUPPLY, BENCH REFERENCE AND ENABLE, AS IN THE FIXTURE
* The tail is the drawn vco_tail fed from the bench's pfet copy, so ntail and the tank's common
* mode settle where they do in the oscillator.
.include $ROOT/benches/model_reference.spice

* FLOATING DRIVE
* The source is across the tank alone, so the pair and tail set their own common mode.
vdrive tankp tankn sin(0 {amplitude} {frequency})

* PAIR AND TAIL BEHIND METERS
vmeterp tankp pairp 0
vmetern tankn pairn 0
xpair pairp pairn ntail vdd 0 vco_pair
xtail ntail nbias en iref 0 vco_tail

* COILS ON THE TANK NODES
* They hold the common mode at 2 f0 as in the oscillator, as in the model's pair deck.
.include $ROOT/cells/vco_tank.spice
xtank tankp tankn 0 vco_tank

.control
set wr_singlescale
set wr_vecnames

op
let ntail_op_v = v(ntail)
let tank_cm_op_v = (v(tankp) + v(tankn))/2
echo "ntail_op_v = $&ntail_op_v"
echo "tank_cm_op_v = $&tank_cm_op_v"

* 20 CYCLES TO SETTLE, 20 KEPT
let period = 1/frequency
let tstep = period/200
let tstop = 40*period
let tstart = 20*period
tran $&tstep $&tstop $&tstart

let vdiff = v(tankp) - v(tankn)
let idiff = (i(vmeterp) - i(vmetern))/2
let common = (v(tankp) + v(tankn))/2
meas tran ntail_v avg v(ntail)
meas tran tank_cm_v avg common
wrdata pair_conductance.dat vdiff idiff
.endc
.end
