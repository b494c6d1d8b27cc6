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
set wr_singlescale
set wr_vecnames

* EVERY CODE
foreach v2 0 1
  foreach v1 0 1
    foreach v0 0 1
      alterparam bit2 = $v2
      alterparam bit1 = $v1
      alterparam bit0 = $v0
      reset
      ac lin 15 2.3g 2.44g
      wrdata bank_cap_$v2$v1{$v0}.dat tankp tankn vp#branch vn#branch
    end
  end
end

* DC CURRENT TAKEN FROM THE TANK AT CODE 111
op
wrdata bank_cap_op.dat vp#branch vn#branch
.endc
.end
