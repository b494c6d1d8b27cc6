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
set wr_singlescale
set wr_vecnames
save tankp tankn clkp clkn vbuf vbuf#branch sin vsin#branch
tran 2p 50n 0 2p
wrdata buffer.dat tankp tankn clkp clkn vbuf vbuf#branch sin vsin#branch
.endc
.end
