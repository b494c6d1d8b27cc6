* vco_pair large-signal differential admittance

* Amplitude and common mode of the tank in the whole-circuit run at typical
.param frequency = 2.44g
.param amplitude = {0.42*vdd}
.param common_mode = {0.61*vdd}
.csparam frequency = {frequency}

* DRIVE AND METERS
vdrivep drivep 0 sin({common_mode} {amplitude} {frequency})
vdriven driven 0 sin({common_mode} {-amplitude} {frequency})
vmeterp drivep tankp 0
vmetern driven tankn 0

* PAIR AND TAIL
vdd vdd 0 {vdd}
iref 0 iref 100u
ren en vdd 1k
xpair tankp tankn ntail vdd 0 vco_pair
xtail ntail nbias en iref 0 vco_tail

.control
set wr_singlescale
set wr_vecnames

* 20 CYCLES TO SETTLE, 20 KEPT
let period = 1/frequency
let tstep = period/200
let tstop = 40*period
let tstart = 20*period
tran $&tstep $&tstop $&tstart

let vdiff = v(tankp) - v(tankn)
let idiff = (i(vmeterp) - i(vmetern))/2
wrdata pair.dat vdiff idiff
.endc
.end
