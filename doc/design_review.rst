Design review
=============

The plan was reviewed before any circuit existed. Each finding below is one failing case that
the review worked through by hand, stated in our words, with the change that the plan took and
the bench or row that now shows the case. Figures marked CI come from ``signoff run
signoff/vco.toml`` as .ci/run calls it, on the commit that carries this table. Block bench
figures come from ``signoff sim signoff/vco.toml BENCH --corner CORNER``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pair was budgeted at 40 fF, but the devices that carry its bias need three to five
       times that, so code 000 at vtune = vdd could not reach 2.52 GHz at any corner.
     - serious
     - Tail held near 0.45 mA, pair sized from the gm/ID tables, and its capacitance paid for
       out of the fixed MIM pair of the bank.
     - The pair block bench (``pair``) prints c_diff_ff, the large-signal differential
       capacitance at 2.44 GHz. Row tuning_high at every corner (CI).
   * - R2
     - The middle of the capacitance table gave 2.36 GHz, so the function point sat on the
       lower band edge.
     - serious
     - The function point is code 011 at vtune = vdd/2, and the fixed MIM pair is sized to put
       it at 2.44 GHz at typical.
     - Row function_typical (CI). Rows tuning_low and tuning_high at typical (CI).
   * - R3
     - At slow_cold the two thresholds take most of 1.62 V, so the tail falls into triode.
     - serious
     - Pair at the shortest length, in moderate inversion. Where the tail still leaves
       saturation, the slow_cold rows decide. They did decide: see "Loop gain below 2 at
       slow_cold" in the design notes.
     - tail_headroom_mv from the function bench at every corner (CI). Rows loop_gain, swing
       and startup at slow_cold (CI).
   * - R4
     - A MIM unit moves +16% and -14% over the capacitance corners while the varactor's window
       rides on a common mode that falls at slow_cold, so adjacent codes could leave a gap.
     - serious
     - Low-threshold varactor with a span of at least 1.6 bank steps at slow_cold.
     - Row tuning_overlap at every corner (CI). The varactor block bench (``varactor``) prints
       span_ff, and the bank block bench (``bank_cap``) prints step_ff. Rows tuning_low and
       tuning_high at slow devices with low MIM capacitance and at fast devices with high MIM
       capacitance, two sign-off corners (see C2 below) (CI).
   * - R5
     - A plain inverter as the first buffer stage trips well below the tank's common mode,
       which skews the divider clock's duty cycle at typical and fast_hot.
     - serious
     - The plan's fix was a replica of one half of the core as the first stage. It was built and
       failed at slow_cold (see "Changes after the review"). The first stage is now AC coupled
       and biased at its own trip point, so its threshold no longer depends on the common mode.
     - duty_pct and row function_corners from the function bench at every corner (CI).
   * - R6
     - The model combined every capacitance except the pair's own, so it would read 4% to 5%
       high against a 1% row.
     - moderate
     - The model will take the pair's complex admittance from the pair block bench at the
       oscillation amplitude and frequency.
     - Row model_agreement, which stays open until the model is written.
   * - R7
     - An off bank unit's switch nodes, pulled to vdd, follow most of the tank swing and pass
       the 1.8 V devices' rating at fast_hot.
     - moderate
     - Weak hold devices from the tank nodes keep an off unit's switch nodes at the tank's
       level. See "Changes after the review" for how they are gated.
     - Project row bank_switch_swing at fast_hot, from the off units in the tuning runs of the
       whole circuit at every code and both vtune ends (CI).
   * - R8
     - A 1 mV .ic held across the coils' DC path drives current into them during the operating
       point, so the tank starts from about 20 mV and start-up reads short.
     - moderate
     - The imbalance is a short differential charge pulse at the en edge, with no .ic.
     - imbalance_mv from the startup bench at every corner, and startup_ns printed only within
       10% of 1 mV (CI).

Ladder figures
--------------

The review quoted the error of L at 2.44 GHz against a 40-section ladder as 15.5%, 6.7%, 2.3%
and 0.95% for N = 1, 2, 5 and 10. Those are the one-port figures, Im(1/Y11) over omega. The
generator's tests extract L from -1/Y12, as the specification asks, and give 12.3%, 5.8%, 2.1%
and 0.90% (tests/test_ladder.py). Both fall monotonically with N.

Changes after the review
------------------------

Three changes to the reviewed plan were made while the first cut was built.

- Buffer. The replica first stage gave 24% clock swing at slow_cold, because its pull-down is
  limited to one tail finger and standard-threshold inverters barely conduct at their trip
  point there (see "Divider clock short of the rails at slow_cold" in the design notes). The
  tank now drives a 40 fF MIM into a self-biased inverter of nfet_01v8_lvt and pfet_01v8_lvt,
  followed by an output inverter of the same devices. en opens the bias feedback and pulls
  the first input low, so the buffers draw no current when the tail is off. The nbias port is
  gone and en is a new buffer port.
- Bank hold devices. Long always-on nfet devices sat near threshold at the tank common mode,
  and their channel capacitance took most of a bank step. They are short devices now, gated
  by the inverted bit from a small inverter for each bit, so they are off in an on unit.
- Pair and tail sizes. The pair is 150 um of pfet_01v8 and 25 um of nfet_01v8_lvt a side and
  the tail 18 fingers on 4, because of the loop gain at slow_cold (see "Loop gain below 2 at
  slow_cold" in the design notes). The fixed MIM pair absorbs the pair's larger capacitance.

These changes were given to a reviewer who had no part in them, with the specification and the
plan. The findings are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At slow_cold the enable switch, with its source on nbias, had 0.94 V of VGS against a
       0.79 V threshold. The macro took 50 uA of its 100 uA reference and the tail ran at half
       its design current.
     - serious
     - The switch is four 4 um nfet_01v8_lvt fingers. See "Reference starved at slow_cold" in
       the design notes.
     - Rows loop_gain, swing and startup at slow_cold (CI). The function bench prints
       iref_ua, the reference current that the macro takes, at every corner.
   * - C2
     - With slow devices and low MIM capacitance, code 111 at vtune = 0 ran at 2.392 GHz,
       above the 2.36 GHz edge. With fast devices and high MIM capacitance the top of the band
       had 21 MHz of margin.
     - serious
     - The C1 fix raised the swing at slow_cold, which added varactor and pair capacitance.
       On commit 4eb76d9 ``make crossings`` gives 2.350 GHz to 2.648 GHz with 50 MHz of
       overlap for the first case and 2.175 GHz to 2.531 GHz with 41 MHz for the second. Both
       edges now have about 10 MHz of margin, which the drawn bank must keep.
     - Rows tuning_low and tuning_high at the corners slow_cold_rclow and fast_hot_rchigh, which
       are sign-off corners now (CI). The varactor grew for this margin, see "Band edges near
       10 MHz at the passive crossings" in the design notes.
   * - C3
     - At slow_cold the swing read in the last 20 cycles of a 40 ns run was 14% above the
       settled swing, because the tail node was still rising.
     - minor
     - The slow rise came from the starved reference of C1. After the C1 fix the swing at code
       111, vtune = 0 is the same at 40 ns and at 150 ns.
     - A 150 ns run on the fixture at slow_cold, on the cells of commit 4eb76d9, not committed.
   * - C4
     - The first buffer stage is self-biased, so its start-up must be shown, and no bench
       printed it. The reviewer's run showed the bias settled within 50 ns of en at slow_cold.
     - minor
     - None in the circuit. A block bench (``bufferstart``) now runs one buffer from its
       clamped state at the en edge with its input held still, and prints the time until its
       input is within 10 mV of its output.
     - Project row buffer_start, at most 50 ns at every corner (CI).

The reviewer also checked and found sound the off bank units' switch nodes in the whole
circuit at every corner (inside the rails), b2 toggled while oscillating, en toggled high,
low and high again, the buffer's gate node range, and the loop gain at five more crossings of
process, supply and temperature. It also found that the buffers need about 0.3 V of tank
amplitude a side for 90% clock swing at slow_cold, so the swing row's 0.6 Vpp floor alone does
not guarantee a divider clock. The function_corners row holds the clock itself. It did not check b0 and b1 toggles, vtune steps, a vdd ramp at
power-up or the buffer's duty cycle under mismatch. After en falls the supply current decays
over tens of nanoseconds, because nbias discharges only through the reference diode. No
requirement bounds this.

Review of the drawn core and the model
--------------------------------------

Once the first cut met every row on the schematic, the plan for the drawn core and the
behavioural model went to one reviewer with the specification, the plan and the first cut's
cells and benches. The reviewer read the typical whole-circuit waveform and ran no
simulation. Its findings are below. L3 is closed by the drawn core, and L1, L2, L4 and L5 by the
behavioural model. The runs named below are ``signoff run signoff/vco.toml`` on commit ab9b8fe.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The top cell puts 30 fF from each tank node to ground that no block run contains. A
       model without it reads 1.4% high at code 111 and 1.8% high at code 000.
     - serious
     - The model reads every element of the top cell from cells/vco.spice rather than a typed
       copy.
     - Closed. lcvco/model.py reads every resistor, capacitor and inductor of the top cell on
       the tank nodes and stops on one it cannot place. test_extra_capacitor_on_both_nodes_moves_f0_down
       and test_leaving_out_the_wire_capacitors_raises_f0 (tests/test_model.py) hold f0 to the
       hand figure. Row model_agreement is met at every corner, worst 0.21% at typical (CI).
   * - L2
     - The block benches hold the tank at an assumed common mode (0.61 vdd), about 0.1 V below
       the whole circuit at typical and 0.24 V below it at fast_hot. The pair then sinks
       current into the drive, and the pair's and varactor's capacitances move by 0.5% to
       0.8% of frequency in opposite directions.
     - serious
     - The model's pair run drives differentially with a floating common mode and reads the
       mean tank voltage, and the other blocks are driven at that level. The bank row now
       comes from the whole circuit.
     - Project row bank_switch_swing from the tuning runs of the whole circuit (CI). The model
       bench prints cm_model and cm_circuit at its six points, within 4.6 mV of each other at
       every corner, and row model_agreement is met (CI).
   * - L3
     - The fault pair_gates_on_drains patched the pair's schematic alone. Once the pair is
       drawn, its rows simulate the unchanged layout, LVS compares it with the patched
       schematic, and the fault is no longer caught.
     - serious
     - The fault now patches layout/core.py and cells/vco_pair.spice together and rebuilds the
       GDS (``build = "make layout"``). The layout fault is a separate entry that patches the
       script alone.
     - The faults check of ``signoff run signoff/vco.toml`` with the pair drawn (CI), and the
       faults check of ``signoff run signoff/vco_tail.toml`` for tail_drains_swapped (CI).
   * - L4
     - A noise factor read at the balanced point counts each pair device at its small-signal
       gm, so F - 1 comes out near gamma times the loop gain, and it misses the tail noise
       that the pair commutates into the tank near 2f0.
     - moderate
     - The estimate counts the pair at the averaged conductance that cancels the tank loss and
       adds the tail's noise near 2f0. Q is the loaded one-port differential Q.
     - Closed. test_noise_factor_known_answer, test_leeson_known_answer and
       test_phase_noise_takes_the_tank_power (tests/test_model.py) check F, its two parts and
       Leeson's formula against values worked by hand. pn_1mhz_dbc is -121.1 dBc/Hz at typical,
       printed as an estimate, with F = 6.48 (gamma 1.64, tail 3.84) and Q = 18.4.
   * - L5
     - Fundamental admittances from sine drives miss the pull-down of frequency by the tank's
       harmonic currents, about 0.2% at typical.
     - moderate
     - The model corrects f0 with the pair's harmonic currents at 3f0, 5f0 and 7f0 and prints
       the correction.
     - Closed, with another method than the plan's. The reactive-power sum behind the 0.2%
       figure counts each harmonic once where it must count n times, and on this pair no sum
       holds, because most of its capacitance is nonlinear. The model drives the pair and blocks
       again with the harmonics that its first balance predicts (see "Harmonic pull a third of
       its size" in the design notes). The pull is -0.31% to -0.76% at typical and -0.06% to
       -0.80% over the corners, printed as harmonic_*_pct.
       test_driven_pass_is_pulled_as_the_van_der_pol_oscillator holds the method to a
       step-by-step integration within 5% of the pull. Row model_agreement at every corner (CI).

Review of the drawn core changes
--------------------------------

The drawn core brought its own changes to the plan: the pair, tail and bank drawn and simulated
as extracted, the varactor widened to twelve fingers a side, the fixed pair trimmed to 1.9 um,
a low-threshold bank switch with a loss-conductance row, the code and vtune held from the
operating point in the fixture, and the two passive crossings as sign-off corners. A reviewer
who had no part in them had the specification, the plan and a clone of commit 14fff57, and
ran its own benches in a scratch folder. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The sign-off extraction holds capacitance only, and the pair's drain and source strips
       were li alone with the NMOS gates tied at one end. With resistance extracted as well
       (the drawn cells set to ``parasitics = "rc"`` in a copy of signoff/vco.toml), the loop
       gain at slow_cold over 40 samples fell from 2.93 to 3.18 to 2.19 to 2.42, and at
       fast_hot_rchigh the swing at code 000, vtune = vdd fell from 2.36 Vpp to 1.78 Vpp.
       Magic puts each device terminal at one point, so these figures are pessimistic.
     - moderate
     - Every source and drain strip of the pair has met1 along it, and every NMOS gate is tied
       at both ends. With "rc" the loop gain at slow_cold is 2.27 to 2.50, still above 2. The
       sign-off stays capacitance only, because Magic lumps each gate finger's poly at one point
       (about 400 ohm against 100 ohm distributed for a PMOS finger tied at both ends) and the
       tuning bench on an "rc" netlist runs past signoff's 30 minutes. See "Pair's strips and
       gates in series with every finger" in the design notes.
     - Row loop_gain on the capacitance-only extraction (CI). The "rc" runs were made on a copy
       of the configuration that is not committed.
   * - D2
     - When a bit turns off while the oscillator runs, the switch nodes of its units dip to
       -0.50 V for about 100 ps at fast_hot before the hold devices catch them. The
       bank_switch_swing row sees only the settled window.
     - minor
     - None at the time, because the bank code was taken as static in use. A band calibration
       steps it while the macro runs (T4 below), and the running bench shows dips to -0.72 V
       for up to 1 ns at slow_cold, so the case is open again.
     - The running bench, which prints switch_excursion_mv at slow_cold and fast_hot (CI); the
       item bank_switch_steps in signoff/pending.
   * - D3
     - The bit lines and their inverted copies run beside the axis, b2 nearer tankp and b0 nearer
       tankn, so each couples unequally into the two tank nodes (0.27 fF against 0.02 fF). A code
       set at the en edge left a 3.7 mV differential kick at slow_cold.
     - minor
     - None. A line that couples equally into both nodes would have to sit on the axis or be
       split in two. The code is set before en in use, and start-up from that kick took 16.1 ns
       against 15.9 ns from the 1 mV kick.
     - Row startup at every corner (CI), with the code held from the operating point.
   * - D4
     - At ss, 1.98 V, -40 C with high capacitance, a corner that no row runs, the tank peaks at
       2.013 V at code 000, above the 1.95 V rating of the 1.8 V devices. The varactor's oxide
       then sees the whole peak with vtune at 0 V.
     - minor
     - None yet. The excess is 63 mV, at the highest supply and only at the peaks. A tail
       current that falls with the supply would remove it, and none has been designed.
     - Row tank_peak bounds the excursion at the five sign-off corners (T3 below). This corner
       itself is not among them and is not run.

The reviewer also found sound the common centroid of the pair and the tail, the dummies and
device counts in the extracted netlists, the equal wiring of tankp and tankn in the pair and
the bank, the band at three more crossings (fast devices at 1.62 V and 85 C with low and with
high capacitance, slow devices at 1.98 V and -40 C with high capacitance, where the worst edge
margin was 37 MHz), the off units' switch nodes in steady state, and start-up with the code
still settling at the en edge (16.1 ns). It did not check the model, phase noise, start-up with
mismatch, tuning over every corner with resistance extracted, the varactor's and buffers'
layout (they are not drawn), electromigration, antennas or substrate coupling.

Review of the specification built
---------------------------------

Once every row was met with the pair, tail and bank extracted and the model written, one reader
reviewed the landed design as at a tape-out review: the cells, benches, configurations, layout
script, measurements, model and datasheet. Some of its cases were simulated outside the
project's benches on the landed commit, and those decks are not part of the project. A second
reader then checked the plan for the drawn macro against the benches, the model and the
configurations. Both sets of findings are below, in our words, with what now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The band edges kept 36 MHz (top, fast_hot_rchigh) and 49 MHz (bottom, slow_cold_rclow)
       with the fixed MIM pair already at the kit's smallest, while the varactor, the buffers
       and the wiring between the cells were still schematics and a 30 fF estimate a node.
     - serious
     - The varactor, the buffers and the macro are drawn, the top cell carries only what the
       macro's lines add and a coil feed estimate, and the fixed pair grew to 1.15 um to centre
       the band. See "Band edges on the extracted macro" in the design notes.
     - Rows tuning_low and tuning_high at every corner on the extracted leaves (CI); the band
       margin table in the README.
   * - T2
     - The datasheet did not say what the macro assumes of its coils. A coil B placed as a
       translated copy instead of a mirror image adds the mutual inductance instead of
       subtracting it and moves the band down by about 3.8%, past the top edge.
     - serious
     - The model bench prints both edges with the coils as drawn and translated, and the
       sensitivity of both edges to coil inductance, port capacitance, wiring capacitance and a
       series feed, with the largest feed that keeps the band.
     - The model bench at every corner (CI); the datasheet's integration table.
   * - T3
     - The tank peaked at 2.02 V at fast_hot, and the varactor's gate oxide holds that peak
       against vtune = 0 every cycle, past the 1.95 V to which the kit's models hold. No row
       bounded it.
     - serious
     - A project row bounds how far either tank node passes beyond the rails, and the tuning
       bench prints the largest voltage between a tank node and either rail.
     - Row tank_peak at every corner, and device_peak_v from the tuning bench (CI).
   * - T4
     - No bench stepped the bank code or en while the macro ran, as a PLL's band calibration
       and a duty-cycled radio do.
     - serious
     - The running bench steps the code 011 to 100, 100 to 000, 000 to 111 and 111 to 000 while
       running, then takes en low for 50 ns and high again with a 1 mV kick. It found the switch
       nodes of a unit turning off going up to 0.72 V below ground, which is open.
     - Rows code_settle and restart at slow_cold and fast_hot (CI); the item bank_switch_steps
       in signoff/pending.
   * - T5
     - Over 20 mismatch samples at slow_cold the start-up bench printed no figure in 5, because
       the en edge adds a differential step of its own and the first peak left the 10% window.
     - serious
     - The bench records the en edge's part in a probe with no kick, sizes the kick on its own
       part, and the measurement reads the kick apart from the edge.
     - Row startup_mismatch over 20 samples at slow_cold, code 111 (CI).
   * - T6
     - Sign-off extracts capacitance only, and the pair's gate and strip resistance took the
       slow_cold loop gain from about 2.9 to 2.3.
     - moderate
     - A second configuration extracts every drawn leaf with resistance.
     - Row loop_gain_rc over 40 samples at slow_cold in signoff/vco_rc.toml (CI).
   * - P1
     - A flat extraction of the macro in the whole-circuit benches would hide the pair from the
       loop-gain meters and count the bank's and varactor's loss as active.
     - serious
     - The leaves join by abutment and stay the cells that the benches place. vco_core is signed
       off in its own configuration only.
     - signoff/vco_core.toml (drc, lvs, pex, row tank_symmetry) (CI).
   * - P2
     - A flat macro would break the model's block runs, dropping the wire estimates without
       replacing them moves the model by 1.4% to 1.8%, and a series feed inductance in the top
       cell stops the model.
     - serious
     - Each leaf's extraction holds its share of the rails. The top cell keeps the macro's line
       loads and the feed as capacitances to ground, and the feed's inductance enters only the
       integration table.
     - Row model_agreement at every corner (CI).
   * - P3
     - Two planted faults patch the layout script that was split into one file a cell, and a
       patch that no longer applies is an error, not a catch.
     - serious
     - tail_drains_swapped and pair_gates_on_drains were regenerated against the split files.
     - The faults check of signoff/vco.toml and signoff/vco_tail.toml (CI).
   * - P4
     - With the pair's resistance extracted, code 000 at fast_hot_rchigh rose by 40 MHz, and
       nothing checked the band on that extraction.
     - serious
     - The band edges are run on the resistance extraction as a design run, with at least
       20 MHz kept at each edge.
     - ``signoff sim benches/rc_edges.toml band_edges`` at both crossings, recorded in the
       datasheet (not in CI).
   * - P5
     - The new rows, samples and configurations could take CI past 120 CPU minutes, too long
       for a 2-core machine.
     - serious
     - The sampled start-up row runs code 111 alone at slow_cold, the running rows run at two
       corners, and the new fault targets a short LVS.
     - The CPU time of .ci/run, given in the README.

The reader also found sound the measurements, which corner is which, mismatch drawn per
device, the model not fitted to the circuit that judges it, and the common-centroid and mirrored
layouts. Its own runs on the landed commit passed with the reference at -10% and +10%, at ss,
1.62 V and 85 C, at ff, 1.98 V and -40 C, with a 1 us supply ramp and en tied high, and over
a nine-point vtune sweep that was monotonic at typical and slow_cold.

Review of the drawn macro
-------------------------

After every row was met on the drawn leaves, one reader reviewed the drawn macro as at a
tape-out review, with the records of a clean-clone run, and simulated the flat macro extracted
with resistance once. Two more readers then checked the plans for the integration work and for
this sign-off, by arithmetic on the project's records. Their findings are below in our words.
S2 to S4 concern the tail-current setting and the second phase-noise method, which are not
built yet, so nothing covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The macro's lines from the buffers to the pin edge were in no bench. They hold about
       14 fF on outp and 16 fF on outn, part of it to b2, en and vtune, and with them the
       slow_cold clock swing fell to 86% to 89%. The spines' resistance between the leaves was
       missing for the same reason.
     - serious
     - lcvco/lines.py writes cells/vco_lines.spice from the flat extraction of vco_core less its
       leaves' own, every load above 0.5 fF, in place of the old estimates. The flat macro with
       resistance runs in signoff/vco_flat.toml. The buffer grew, and the clock lines moved off
       b2 and vtune.
     - Row function_corners at every corner with the generated loads, and the ``[[rebuilt]]``
       check of cells/vco_lines.spice after ``make layout`` (CI). Rows flat_clock_swing,
       flat_function_typical, flat_startup and the four flat_band rows in signoff/vco_flat.toml
       (CI).
   * - M2
     - The band held only with vtune at the rails, which no charge pump reaches. At
       slow_cold_rclow code 111 ran at 2.3506 GHz with vtune at 0.3 V.
     - serious
     - The bank's units grew from 4.0 um by 4.0 um to 4.0 um by 4.5 um, with the switches
       widened to keep the bank's loss.
     - Rows window_low and window_high at every corner and window_overlap at slow_cold in
       signoff/vco.toml, and flat_band_bottom_window and flat_band_top_window on the flat
       macro (CI).
   * - M3
     - The pair's own row ran on an ideal 450 uA tail, which pulled ntail below ground at
       slow_cold and made slow_cold read as the strongest corner.
     - moderate
     - The pair bench is biased by the drawn tail from the bench reference, with the coils on
       its nodes. slow_cold is now the weakest corner.
     - Row pair_conductance in signoff/vco_pair.toml, with vco_tail extracted there (CI).
   * - M4
     - The kit's MOS models are quasi-static, so the varactor's channel had no loss and its
       bench read a Q of 600 to 2850. The datasheet gave the tank Q at code 000 alone.
     - moderate
     - 19.5 kOhm between tankp and tankn in both top cells and the loop-gain deck, from one
       finger's triode conductance at VDS = 0 (design note "Varactor channel loss"). The model
       prints the tank Q at every point.
     - Rows loop_gain and loop_gain_rc over 40 samples at slow_cold (CI). The model bench's
       q_CODE_VTUNE figures at every corner (CI).
   * - M5
     - The circuit fault meant to move the model moved none of its frequencies.
     - minor
     - The planted fault bank_units_missing leaves two of bit 2's four units out of the bank's
       schematic and layout, which the model reads through its bank runs.
     - The faults check of signoff/vco.toml, by row window_low (CI).
   * - M6
     - On the flat macro with resistance the slow_cold clock swing was 59% to 61%, although the
       output inverter's supply and gate drive matched the leaves' run.
     - serious
     - The output inverter was slew limited, and the lines' capacitance took it off both rails
       (design note "Clock swing on the flat macro with resistance"). Both buffer stages were
       widened.
     - Row flat_clock_swing at typical, slow_cold and fast_hot (CI).
   * - S1
     - A switch that opens in 100 ps freezes its MIMs' charge at the phase of the step, so
       sequencing alone cannot keep the switch nodes inside the rails, and a step at one fixed
       time samples one phase.
     - serious
     - Each bit's switch gates ramp through a poly resistor into a MOS load, and the pull-downs
       share the ramp with a higher threshold.
     - Row switch_steps (code_step bench) at slow_cold, slow_cold_rclow and fast_hot. Rows
       code_settle and restart at slow_cold and fast_hot (CI).
   * - S2
     - At a low tail-current setting the slow_cold loop gain falls to about 1.0 with
       resistance, and a radio cannot tell its corner.
     - serious
     - Not built yet. Every setting must meet every binding row at every corner.
     - None yet.
   * - S3
     - The lowest setting's swing is too small for a 90% clock at slow_cold.
     - serious
     - Not built yet. The lowest setting must keep at least 0.28 mA of tail.
     - None yet.
   * - S4
     - The impulse-sensitivity phase noise at five corners would add about 70% to CI's time.
     - moderate
     - Not built yet. It will run at typical and the nominal setting only.
     - None yet.
   * - W1
     - The new runs cost about 43 CPU minutes on top of 83.
     - serious
     - The budget is 150 CPU minutes, each new row runs only at the corners that bound it, and
       the window points and the new fault share one short deck.
     - The CPU time of each configuration, printed at the end of .ci/run.
   * - W2
     - The top cell could not hold the flat-less-leaves loads as planned: the model's reader
       stopped on a tank-node coupling to another net, loads beside the old estimates counted
       twice, and a staleness test in ``make test`` would run before any GDS exists.
     - serious
     - The generated file replaces the old estimates, and tank-node couplings to other nets go
       to vss in it. The model's reader follows its include. The varactor's loss is one
       resistor across the tank. The check is a ``[[rebuilt]]`` entry after ``make layout``
       and ``make lines``.
     - The model's reader tests, row model_agreement and the ``[[rebuilt]]`` check (CI).
   * - W3
     - Pull-downs that follow the bit while the switch gate still ramps drag the switch nodes
       below ground at turn-on, and a row on turn-offs alone would miss it.
     - moderate
     - The pull-downs' threshold sits above the switch's on the same ramp. The code_step bench
       reads the units just turned on as well as those just turned off.
     - Row switch_steps, and the measurement's test with a dip just after a 0-to-1 step.
   * - W4
     - The window's 20 MHz target was set on the leaves with capacitance, which run about
       19 MHz below the flat macro with resistance at the bottom edge.
     - moderate
     - The bank grew for 20 MHz on the flat macro with resistance.
     - Rows flat_band_bottom_window and flat_band_top_window (CI). The README's margin table
       on three extractions.
   * - W5
     - A poly-resistor ramp is fastest at res low, a corner that the planned row did not run.
     - moderate
     - The ramp is specified by its slope through the switch threshold at slow_cold_rclow.
     - Row switch_steps at slow_cold_rclow (CI).
