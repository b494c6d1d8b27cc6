* band_edges: code 000 at vtune = vdd and code 111 at vtune = 0, the two points that set the band edges
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param bit2=0 bit1=0 bit0=0 tune=1
.param t_enable=1n kick=32u

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn
tran 5p 40n 0 5p
wrdata edge_top.dat xvco.tankp xvco.tankn

alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
alterparam tune = 0
reset
tran 5p 40n 0 5p
wrdata edge_bottom.dat xvco.tankp xvco.tankn
.endc
.end
