* CONTROL PINS, 1 KOHM
* The code and vtune hold their levels from the operating point, as they are set before en in
* use. Bits that switched 0.9 ns before en left the drawn bank's tank ringing at 5 mV at code 111.
ven en_drive 0 pulse(0 {vdd} {t_enable} 100p 100p 1 2)
ren en_drive en 1k
vb2 b2_drive 0 {bit2*vdd}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {bit1*vdd}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {bit0*vdd}
rb0 b0_drive b0 1k
vvtune vtune_drive 0 {tune*vdd}
rvtune vtune_drive vtune 1k
