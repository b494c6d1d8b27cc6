* flat_function: the flat macro at code 011 and vtune = vdd/2
.include $ROOT/cells/vco_macro.spice
.include $ROOT/benches/flat_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param bit2=0 bit1=1 bit0=1 tune=0.5
.param t_enable=1n kick=32u

.control
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn outp outn vdd vsupply#branch viref#branch
tran 5p 40n 0 5p
wrdata flat_function.dat xvco.tankp xvco.tankn outp outn vdd vsupply#branch viref#branch
.endc
.end
