* vco_bank switch nodes under the full tank swing
* Common mode and swing follow the supply: 1.10 V and 0.81 V peak a side at 1.8 V,
* 1.21 V and 0.89 V at 1.98 V, which covers the swing seen at every corner.
.param cm = {0.61*vdd}
.param amp = {0.45*vdd}
.param freq = 2.44g
.param bit2 = 0 bit1 = 0 bit0 = 0

* SUPPLY AND TANK DRIVE
vsup vdd 0 {vdd}
vp tankp_drive 0 sin({cm} {amp} {freq})
vn tankn_drive 0 sin({cm} {-amp} {freq})
rp tankp_drive tankp 5
rn tankn_drive tankn 5

* BIT LINES, SET AT 1 NS
vb2 b2drive 0 pwl(0 0 1n 0 1.1n {bit2*vdd})
vb1 b1drive 0 pwl(0 0 1n 0 1.1n {bit1*vdd})
vb0 b0drive 0 pwl(0 0 1n 0 1.1n {bit0*vdd})
rb2 b2drive b2 1k
rb1 b1drive b1 1k
rb0 b0drive b0 1k

xbank tankp tankn b2 b1 b0 vdd 0 vco_bank

.control
* CODE 000, EVERY UNIT OFF
tran 2p 40n 20n 2p
set off_nodes = ( sp0 sn0 sp1 sn1 sp2 sn2 )
set high = -10
set low = 10
foreach node $off_nodes
  let top = vecmax(v(xbank.$node))
  let bottom = vecmin(v(xbank.$node))
  let high_now = (top + $high + abs(top - $high)) / 2
  let low_now = (bottom + $low - abs(bottom - $low)) / 2
  set high = "$&high_now"
  set low = "$&low_now"
end
let supply = mean(v(vdd))
let tank_high_v = vecmax(v(tankp))
let tank_low_v = vecmin(v(tankp))
echo "tank_high_v = $&tank_high_v"
echo "tank_low_v = $&tank_low_v"
let switch_high_v = $high
let switch_low_v = $low
let above = (switch_high_v - supply) * 1e3
let below = -switch_low_v * 1e3
let switch_excursion_mv = (above + below + abs(above - below)) / 2
echo "switch_high_v = $&switch_high_v"
echo "switch_low_v = $&switch_low_v"
echo "switch_excursion_mv = $&switch_excursion_mv"

* CODE 010, BIT 1 ON BESIDE OFF UNITS
alterparam bit1 = 1
reset
tran 2p 40n 20n 2p
set off_nodes = ( sp0 sn0 sp2 sn2 )
set high = -10
set low = 10
foreach node $off_nodes
  let top = vecmax(v(xbank.$node))
  let bottom = vecmin(v(xbank.$node))
  let high_now = (top + $high + abs(top - $high)) / 2
  let low_now = (bottom + $low - abs(bottom - $low)) / 2
  set high = "$&high_now"
  set low = "$&low_now"
end
let supply = mean(v(vdd))
let on_switch_high_v = vecmax(v(xbank.sp1))
echo "on_switch_high_v = $&on_switch_high_v"
let switch_high_v = $high
let switch_low_v = $low
let above = (switch_high_v - supply) * 1e3
let below = -switch_low_v * 1e3
let switch_excursion_mv = (above + below + abs(above - below)) / 2
echo "switch_high_v = $&switch_high_v"
echo "switch_low_v = $&switch_low_v"
echo "switch_excursion_mv = $&switch_excursion_mv"
.endc
.end
