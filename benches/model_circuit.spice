* model_circuit: the whole circuit at codes 000 and 111, vtune = 0, vdd/2 and vdd
.include $ROOT/cells/vco.spice
.include $ROOT/benches/vco_fixture.spice
.include $ROOT/benches/vco_controls.spice
.param bit2=0 bit1=0 bit0=0 tune=0
.param t_enable=1n kick=32u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn
foreach bit 0 1
  alterparam bit2 = $bit
  alterparam bit1 = $bit
  alterparam bit0 = $bit
  foreach tune 0 0.5 1
    alterparam tune = $tune
    reset
    tran 5p 40n 0 5p
    wrdata model_circuit_{$bit}_{$tune}.dat xvco.tankp xvco.tankn
  end
end
.endc
.end
