* varactor large-signal capacitance and Q

* Tank bias and swing are straight lines in vdd through 1.1 V and 0.75 V peak at 1.8 V and through
* 0.95 V and 0.6 V peak at 1.62 V. At 1.98 V they extrapolate to 1.25 V and 0.9 V peak.
.param cm = {0.8333*vdd - 0.4}
.param amp = {0.8333*(vdd - 0.9)}
.param fdrive = 2.44g

* AMPLITUDE FOR THE CONTROL BLOCK
vamp ampref 0 {amp}

* VTUNE = 0
vp0 p0 0 dc {cm} sin({cm} {amp} {fdrive} 0 0 0)
vn0 n0 0 dc {cm} sin({cm} {amp} {fdrive} 0 0 180)
vt0 t0src 0 0
rt0 t0src t0 1k
xv0 p0 n0 t0 0 vco_varactor

* VTUNE = VDD/2
vpm pm 0 dc {cm} sin({cm} {amp} {fdrive} 0 0 0) ac 1
vnm nm 0 dc {cm} sin({cm} {amp} {fdrive} 0 0 180) ac 1 180
vtm tmsrc 0 {vdd/2}
rtm tmsrc tm 1k
xvm pm nm tm 0 vco_varactor

* VTUNE = VDD
vpv pv 0 dc {cm} sin({cm} {amp} {fdrive} 0 0 0)
vnv nv 0 dc {cm} sin({cm} {amp} {fdrive} 0 0 180)
vtv tvsrc 0 {vdd}
rtv tvsrc tv 1k
xvv pv nv tv 0 vco_varactor

.control
set wr_singlescale
set wr_vecnames

* SMALL-SIGNAL Q AT MID TUNE
ac lin 1 2.44g 2.44g
wrdata varactor_ac.dat vpm#branch vnm#branch

* LARGE-SIGNAL CAPACITANCE
tran 1p 10.5n 0 1p
wrdata varactor.dat p0 n0 vp0#branch vn0#branch pm nm vpm#branch vnm#branch pv nv vpv#branch vnv#branch
.endc
.end
