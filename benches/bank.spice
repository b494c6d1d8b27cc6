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
set wr_singlescale
set wr_vecnames
save vdd tankp xbank.sp0 xbank.sn0 xbank.sp1 xbank.sn1 xbank.sp2 xbank.sn2

* CODE 000, EVERY UNIT OFF
tran 2p 40n 20n 2p
wrdata bank_000.dat vdd tankp xbank.sp0 xbank.sn0 xbank.sp1 xbank.sn1 xbank.sp2 xbank.sn2

* CODE 010, BIT 1 ON BESIDE OFF UNITS
alterparam bit1 = 1
reset
tran 2p 40n 20n 2p
wrdata bank_010.dat vdd tankp xbank.sp0 xbank.sn0 xbank.sp1 xbank.sn1 xbank.sp2 xbank.sn2
.endc
.end
