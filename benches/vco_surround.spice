* SUPPLIES
vsupply vdd 0 {vdd}
vsupply_ref ref_supply 0 {vdd}
vsupply_ffp ffp_supply 0 {vdd}
vsupply_ffn ffn_supply 0 {vdd}

* BENCH REFERENCE
* An ideal 100 uA sink sets a pfet_01v8 diode, and its copy sources iref into the macro
* through a 0 V meter, so the pin sees a real source with finite compliance.
iset ref_gate 0 100u
xref_diode ref_gate ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_copy ref_out ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
viref ref_out iref 0

* DIVIDER INPUTS, EACH ON ITS OWN SUPPLY
xffp outp 0 0 0 ffp_supply ffp_supply qp sky130_fd_sc_hd__dfxtp_1
cwire_outp outp 0 10f
xffn outn 0 0 0 ffn_supply ffn_supply qn sky130_fd_sc_hd__dfxtp_1
cwire_outn outn 0 10f

* START-UP IMBALANCE
* A differential charge pulse at the en edge replaces an .ic, which would drive current
* through the coils' DC path during the operating point.
ikick xvco.tankp xvco.tankn pulse(0 {kick} {t_enable} 5p 5p 10p 1)
