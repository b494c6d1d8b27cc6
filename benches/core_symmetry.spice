* vco_core tank node capacitance and mismatch
* Each copy of the macro drives one tank node with an AC volt and holds the other, both at the
* tank's 1.1 V common mode, with the tail and buffers off, code 000 and vtune at vdd/2.
.param fdrive = 2.44g
.param cm = 1.1

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ven en 0 0
viref iref 0 0
vcode code 0 0
vtune vtune 0 {vdd/2}

* TANKP DRIVEN
vpp pp 0 dc {cm} ac 1
vpn pn 0 dc {cm}
xp pp pn vdd 0 en iref code code code vtune outp_p outn_p vco_core

* TANKN DRIVEN
vnp np 0 dc {cm}
vnn nn 0 dc {cm} ac 1
xn np nn vdd 0 en iref code code code vtune outp_n outn_n vco_core

.control
ac lin 1 2.44g 2.44g
let omega = 2*pi*2.44e9
let tank_cp_ff = -imag(vpp#branch)/omega*1e15
let tank_cn_ff = -imag(vnn#branch)/omega*1e15
let tank_c_mismatch_pct = 100*abs(tank_cp_ff - tank_cn_ff)/((tank_cp_ff + tank_cn_ff)/2)
echo "tank_cp_ff = $&tank_cp_ff"
echo "tank_cn_ff = $&tank_cn_ff"
echo "tank_c_mismatch_pct = $&tank_c_mismatch_pct"
.endc
.end
