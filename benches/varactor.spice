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
set fdrive = 2.44e9

* SMALL-SIGNAL Q AT MID TUNE
ac lin 1 2.44g 2.44g
let yd = (i(vnm) - i(vpm))/2
let q_mid = imag(yd)/real(yd)
echo "q_mid = $&q_mid"

* LARGE-SIGNAL CAPACITANCE
* Skip the first 2 ns while vtune settles through its 1 kOhm, then correlate over 20 whole cycles.
tran 1p 10.5n 0 1p
let w = 2*pi*$fdrive
let tstart = 2n
let tstop = 2n + 20/$fdrive
let amp = v(ampref)[0]
let cq = cos(w*time)
let sq = sin(w*time)
let id0 = (i(vn0) - i(vp0))/2
let idm = (i(vnm) - i(vpm))/2
let idv = (i(vnv) - i(vpv))/2
let iq0 = id0*cq
let iqm = idm*cq
let iqv = idv*cq
let iim = idm*sq
let ii0 = id0*sq
let iiv = idv*sq
meas tran q0 integ iq0 from=$&tstart to=$&tstop
meas tran qm integ iqm from=$&tstart to=$&tstop
meas tran qv integ iqv from=$&tstart to=$&tstop
meas tran im integ iim from=$&tstart to=$&tstop
meas tran i0 integ ii0 from=$&tstart to=$&tstop
meas tran iv integ iiv from=$&tstart to=$&tstop
let window = tstop - tstart
let c_vt0_ff = 2*q0/window/(w*2*amp)*1e15
let c_vtmid_ff = 2*qm/window/(w*2*amp)*1e15
let c_vtvdd_ff = 2*qv/window/(w*2*amp)*1e15
let span_ff = c_vt0_ff - c_vtvdd_ff
let q_ls_vt0 = q0/i0
let q_ls_mid = qm/im
let q_ls_vtvdd = qv/iv
echo "c_vt0_ff = $&c_vt0_ff"
echo "c_vtmid_ff = $&c_vtmid_ff"
echo "c_vtvdd_ff = $&c_vtvdd_ff"
echo "span_ff = $&span_ff"
echo "q_ls_vt0 = $&q_ls_vt0"
echo "q_ls_mid = $&q_ls_mid"
echo "q_ls_vtvdd = $&q_ls_vtvdd"
.endc
.end
