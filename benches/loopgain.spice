* vco small-signal loop gain at the tank resonance
.include $ROOT/cells/vco_tank.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 iref 100u
ven en 0 {vdd}

* ACTIVE SIDE BEHIND METERS
vmeterp tankp pairp 0
vmetern tankn pairn 0
xpair pairp pairn ntail vdd 0 vco_pair
xtail ntail nbias en iref 0 vco_tail

* PASSIVE SIDE
xtank tankp tankn 0 vco_tank
* Stand-in for the bank at code 111, the varactor at vtune = 0 and two buffers until those cells exist.
cload tankp tankn 250f

* DIFFERENTIAL INJECTION
iinject tankn tankp dc 0 ac 1

.control

* OPERATING POINT
op
let ntail_v = v(ntail)
let tank_cm_v = v(tankp)
let idd_ma = -i(vdd)*1e3
echo "ntail_v = $&ntail_v"
echo "tank_cm_v = $&tank_cm_v"
echo "idd_ma = $&idd_ma"

* SWEEP
set wr_singlescale
set wr_vecnames
ac dec 2000 1.5g 4g
let vdiff = v(tankp) - v(tankn)
let ipair = (i(vmeterp) - i(vmetern))/2
wrdata loopgain.dat vdiff ipair
.endc
.end
