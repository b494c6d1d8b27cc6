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
ac dec 2000 1.5g 4g

* ADMITTANCES ACROSS THE TANK
let vdiff = v(tankp) - v(tankn)
let y_total = 1/vdiff
let y_active = (i(vmeterp) - i(vmetern))/2/vdiff
let y_passive = y_total - y_active
let susceptance = imag(y_total)
let g_active = real(y_active)
let g_passive = real(y_passive)
let freq = real(frequency)

* ZERO CROSSING OF THE SUSCEPTANCE
let crossings = 0
let f_zero = 0
let k = 1
let points = length(freq)
while k < points
  let b0 = susceptance[k-1]
  let b1 = susceptance[k]
  if b0*b1 <= 0 and b0 <> b1
    let crossings = crossings + 1
    let t = b0/(b0 - b1)
    let f0 = freq[k-1]
    let f1 = freq[k]
    let ga0 = g_active[k-1]
    let ga1 = g_active[k]
    let gp0 = g_passive[k-1]
    let gp1 = g_passive[k]
    let f_zero = f0 + t*(f1 - f0)
    let g_active_zero = ga0 + t*(ga1 - ga0)
    let g_passive_zero = gp0 + t*(gp1 - gp0)
  end
  let k = k + 1
end

if crossings = 1
  let loop_gain = -g_active_zero/g_passive_zero
  let f_zero_ghz = f_zero/1e9
  let g_active_ms = g_active_zero*1e3
  let g_passive_ms = g_passive_zero*1e3
  echo "loop_gain = $&loop_gain"
  echo "f_zero_ghz = $&f_zero_ghz"
  echo "g_active_ms = $&g_active_ms"
  echo "g_passive_ms = $&g_passive_ms"
else
  echo "susceptance crosses zero $&crossings times in the sweep, one is needed"
end
.endc
.end
