* bufferstart: bias settling of the self-biased buffer stage after en
* In the whole circuit the tank starts from rounding noise when it is not kicked, so the buffer is
* run on its own here, with a still input at the tank's typical common mode.

* SUPPLIES AND INPUT
vsupply vdd 0 {vdd}
vsupply_ff ff_supply 0 {vdd}
vin in 0 {0.6*vdd}

* ENABLE, 1 KOHM AND 100 PS EDGES
ven en_drive 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren en_drive en 1k

* BUFFER AND DIVIDER LOAD
xbuffer in out en vdd 0 vco_buffer
xff out 0 0 0 ff_supply ff_supply q sky130_fd_sc_hd__dfxtp_1
cwire_out out 0 10f

.control
set wr_singlescale
set wr_vecnames
save xbuffer.gate xbuffer.mid
tran 20p 100n 0 20p
wrdata bufferstart.dat xbuffer.gate xbuffer.mid
.endc
.end
