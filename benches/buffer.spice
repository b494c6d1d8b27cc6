* tank buffers driving the divider clock pin
.include $ROOT/cells/vco_tank.spice

* Tank bias and swing as in the varactor bench, used only by the input capacitance copy.
.param cm = {0.8333*vdd - 0.4}
.param amp = {0.8333*(vdd - 0.9)}
.param fdrive = 2.44g

* SUPPLIES
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vff vff 0 {vdd}
vamp ampref 0 {amp}
iref 0 iref 100u
ven en 0 {vdd}

* OSCILLATOR
* 250 fF stands in for the varactor, the bank and the wiring, to run near 2.4 GHz.
xpair tankp tankn ntail vdd 0 vco_pair
xtail ntail nbias en iref 0 vco_tail
xtank tankp tankn 0 vco_tank
cd tankp tankn 250f
ikick tankp tankn pulse(0 1m 0 10p 10p 100p 1)

* BUFFERS AND DIVIDER LOADS
xbuf_p tankp clkp en vbuf 0 vco_buffer
xbuf_n tankn clkn en vbuf 0 vco_buffer
xff_p clkp 0 0 0 vff vff qp sky130_fd_sc_hd__dfxtp_1
xff_n clkn 0 0 0 vff vff qn sky130_fd_sc_hd__dfxtp_1
cwire_p clkp 0 10f
cwire_n clkn 0 10f

* INPUT CAPACITANCE COPY
* A third buffer on an ideal sine with the same load gives the input capacitance, which cannot be
* separated from the tank current in the oscillator.
vsin sin 0 dc {cm} sin({cm} {amp} {fdrive} 0 0 0)
xbuf_c sin clkc en vff 0 vco_buffer   $ kept off vbuf so ibuf_ma counts two buffers
xff_c clkc 0 0 0 vff vff qc sky130_fd_sc_hd__dfxtp_1
cwire_c clkc 0 10f

.control
set fdrive = 2.44e9
tran 2p 50n 0 2p

* WINDOW OF 20 TANK CYCLES
meas tran t1 when v(tankp)=v(tankn) rise=75
meas tran t2 when v(tankp)=v(tankn) rise=95
let f_ghz = 20/(t2 - t1)/1e9
let vsup = v(vbuf)[0]
let vth = vsup/2

* SWING AND DUTY
meas tran pmax max v(clkp) from=$&t1 to=$&t2
meas tran pmin min v(clkp) from=$&t1 to=$&t2
meas tran nmax max v(clkn) from=$&t1 to=$&t2
meas tran nmin min v(clkn) from=$&t1 to=$&t2
let swing_p = (pmax - pmin)/vsup*100
let swing_n = (nmax - nmin)/vsup*100
let clock_swing_pct = swing_p
if swing_n < swing_p
  let clock_swing_pct = swing_n
end
let highp = v(clkp) gt vth
let highn = v(clkn) gt vth
meas tran dutyp avg highp from=$&t1 to=$&t2
meas tran dutyn avg highn from=$&t1 to=$&t2
let duty_pct = dutyp*100
let duty_n_pct = dutyn*100

* BUFFER CURRENT
meas tran ibuf avg i(vbuf) from=$&t1 to=$&t2
let ibuf_ma = -ibuf*1000

* INPUT CAPACITANCE
let w = 2*pi*$fdrive
let tstart = 10n
let tstop = 10n + 20/$fdrive
let amp = v(ampref)[0]
let iq = -i(vsin)*cos(w*time)
meas tran qin integ iq from=$&tstart to=$&tstop
let cin_ff = 2*qin/(tstop - tstart)/(w*amp)*1e15
let cin_diff_ff = cin_ff/2

echo "f_ghz = $&f_ghz"
echo "clock_swing_pct = $&clock_swing_pct"
echo "duty_pct = $&duty_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "ibuf_ma = $&ibuf_ma"
echo "cin_ff = $&cin_ff"
echo "cin_diff_ff = $&cin_diff_ff"
.endc
.end
