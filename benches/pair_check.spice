* pair extraction check on a known 100 fF and 10 kOhm load

.param frequency = 2.44g
.param amplitude = {0.42*vdd}
.param common_mode = {0.61*vdd}
.csparam frequency = {frequency}

* DRIVE AND METERS
vdrivep drivep 0 sin({common_mode} {amplitude} {frequency})
vdriven driven 0 sin({common_mode} {-amplitude} {frequency})
vmeterp drivep tankp 0
vmetern driven tankn 0

* KNOWN LOAD
cknown tankp tankn 100f
rknown tankp tankn 10k

.control

* 20 CYCLES TO SETTLE, 20 KEPT
let period = 1/frequency
let tstep = period/200
let tstop = 40*period
let tstart = 20*period
tran $&tstep $&tstop $&tstart
linearize

* FUNDAMENTAL BY CORRELATION
let omega = 2*pi*frequency
let phase = omega*time
let vdiff = v(tankp) - v(tankn)
let idiff = (i(vmeterp) - i(vmetern))/2
* Half weights at both ends turn the sums into trapezoids over whole cycles.
let last = length(time) - 1
let weight = unitvec(length(time))
let weight[0] = 0.5
let weight[last] = 0.5
let v_sin = mean(weight*vdiff*sin(phase))
let v_cos = mean(weight*vdiff*cos(phase))
let i_sin = mean(weight*idiff*sin(phase))
let i_cos = mean(weight*idiff*cos(phase))

* ADMITTANCE FROM PHASORS
* The cosine part is the real axis, so a sine part enters as minus the imaginary part.
let v_re = v_cos
let v_im = -v_sin
let i_re = i_cos
let i_im = -i_sin
let v_mag2 = v_re^2 + v_im^2
let g_diff = (i_re*v_re + i_im*v_im)/v_mag2
let b_diff = (i_im*v_re - i_re*v_im)/v_mag2
let c_diff_ff = b_diff/omega*1e15
let g_diff_us = g_diff*1e6
echo "c_diff_ff = $&c_diff_ff"
echo "g_diff_us = $&g_diff_us"
.endc
.end
