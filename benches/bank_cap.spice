* vco_bank differential capacitance and Q
* Tank common mode, 1.10 V at 1.8 V and 1.21 V at 1.98 V
.param cm = {0.61*vdd}
.param bit2 = 0 bit1 = 0 bit0 = 0

* SUPPLY AND TANK DRIVE
vsup vdd 0 {vdd}
vp tankp 0 dc {cm} ac 0.5
vn tankn 0 dc {cm} ac 0.5 180

* BIT LINES
vb2 b2drive 0 {bit2*vdd}
vb1 b1drive 0 {bit1*vdd}
vb0 b0drive 0 {bit0*vdd}
rb2 b2drive b2 1k
rb1 b1drive b1 1k
rb0 b0drive b0 1k

xbank tankp tankn b2 b1 b0 vdd 0 vco_bank

.control
* EVERY CODE, 000 FIRST
set first = 1
set step_min = 1000
set step_max = 0
foreach v2 0 1
  foreach v1 0 1
    foreach v0 0 1
      alterparam bit2 = $v2
      alterparam bit1 = $v1
      alterparam bit0 = $v0
      reset
      ac lin 15 2.3g 2.44g
      let y = (i(vn) - i(vp)) / 2 / (v(tankp) - v(tankn))
      let c = imag(y) / (2 * pi * frequency) * 1e15
      let q = imag(y) / real(y)
      let c_ff = c[14]
      let q_now = q[14]
      echo "c$v2$v1{$v0}_ff = $&c_ff"
      if $first = 1
        set c000 = "$&c_ff"
        echo "q000 = $&q_now"
        set first = 0
      else
        let step_now = c_ff - $cprev
        let low = (step_now + $step_min - abs(step_now - $step_min)) / 2
        let high = (step_now + $step_max + abs(step_now - $step_max)) / 2
        set step_min = "$&low"
        set step_max = "$&high"
      end
      set cprev = "$&c_ff"
    end
  end
end

* CODE 111 FIGURES
let q111 = q[14]
let q111_2300mhz = q[0]
let step_ff = (c_ff - $c000) / 7
echo "q111 = $&q111"
echo "q111_2300mhz = $&q111_2300mhz"
echo "step_ff = $&step_ff"
echo "step_min_ff = $step_min"
echo "step_max_ff = $step_max"

* DC CURRENT TAKEN FROM THE TANK AT CODE 111
op
let tank_load_pa = -(i(vp) + i(vn)) * 1e12
echo "tank_load_pa = $&tank_load_pa"
.endc
.end
