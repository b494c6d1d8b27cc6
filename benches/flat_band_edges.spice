* flat_band_edges: the flat macro at the band edge of its corner, at the vtune rail and at the window's end
* The corner's edge_bit sets the code: 1 runs code 111 from vtune = 0 and 0.3 V (the bottom edge),
* 0 runs code 000 from vtune = vdd and vdd - 0.3 V (the top edge).
.include $ROOT/cells/vco_macro.spice
.include $ROOT/benches/flat_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param window=0.3
.param bit2={edge_bit} bit1={edge_bit} bit0={edge_bit} tune={1 - edge_bit}
.param t_enable=1n kick=32u
.csparam window_tune = {1 - edge_bit + (2 * edge_bit - 1) * window / vdd}

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn outp outn vdd
tran 5p 40n 0 5p
wrdata edge_rail.dat xvco.tankp xvco.tankn outp outn vdd

alterparam tune = $&window_tune
reset
tran 5p 40n 0 5p
wrdata edge_window.dat xvco.tankp xvco.tankn outp outn vdd
.endc
.end
