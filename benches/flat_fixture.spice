.include vco_surround.spice

* FLAT MACRO
xvco vdd 0 en iref b2 b1 b0 vtune outp outn vco_macro
