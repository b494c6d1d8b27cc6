R-C low pass written by wrdata, one real and one complex vector
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
ac dec 2 1e6 1e9
let vout = v(out)
let gain = mag(v(out))
wrdata measure_rc_ac.dat vout gain
.endc
.end
