Datasheet: 2.4 GHz LC VCO
=========================

The vco macro is a complementary cross-coupled LC oscillator for SKY130 that covers 2.36 GHz
to 2.52 GHz at every corner, before trim. Coarse tuning is a 3-bit binary MIM bank and fine
tuning is a pair of inversion-mode NMOS varactors on vtune. Each tank node drives one divider
input through an AC-coupled inverter pair, so the outputs are rail-to-rail clocks.

Every part but the coils is drawn: the pair, the tail mirror, the bank, the varactors and the
two buffers are leaf cells, one gdstk script a cell, and vco_core places them by abutment as
one macro. The whole-circuit benches simulate the leaves as Magic extracts them, with
capacitance only, and the divider flip-flops of the benches on the kit's own layout extracted.
The macro's own lines between the leaves and to the pin edge are in the top cell as the flat
extraction gives them, and the macro extracted whole with resistance is run as well.
A Python behavioural model predicts the frequency, swing and phase noise from block runs at
each corner, and is held to the transistors by row model_agreement.

Each figure is marked with its source:

- extracted: the whole circuit on transistors with every drawn leaf and the flip-flops
  extracted, joined by name, with the macro's lines (cells/vco_lines.spice), from ``signoff
  run`` on the configurations in signoff/, as .ci/run calls it on a clean clone of commit
  991d763, unless the row names another run;
- extracted with resistance: the same leaves extracted with resistance as well
  (signoff/vco_rc.toml, or the design run named);
- flat with resistance: the drawn macro vco_core extracted whole with resistance, with the
  coils and the divider flip-flops (signoff/vco_flat.toml), in the same run;
- schematic: the same benches on the schematics of every cell, with the run named;
- model: the behavioural model, whose block runs use the same extracted cells.

Changes from the Hajimiri and Lee oscillator
--------------------------------------------

The core is the complementary cross-coupled oscillator of "Design Issues in CMOS Differential
LC Oscillators" (A. Hajimiri and T. H. Lee). Both pairs commutate the tank current, so the
differential swing for a given current is twice that of a single pair. We do not hold the
paper itself, only the figures its abstract reports (a 1.8 GHz oscillator with spiral
inductors, -121 dBc/Hz at 600 kHz and 6 mW), so the comparison below is with the topology and
those figures.

- The band is 2.36 GHz to 2.52 GHz at every corner before trim, so coarse tuning is a 3-bit
  MIM bank and fine tuning an inversion-mode NMOS varactor on a pin.
- The supply falls to 1.62 V at -40 C on SKY130 devices, where the thresholds of pfet_01v8
  and nfet_01v8_lvt take most of the supply. The NMOS pair is therefore low-threshold and in
  moderate inversion, and the tail mirror sits at the bottom with a short, wide device.
  The tank's common mode then sits near vdd - VSG of the pfet, which puts the varactor's
  inversion edge inside 0 V to vdd.
- The tail current is set near the edge between the current-limited and the voltage-limited
  regimes that the paper analyses, and the macro draws 1.15 mA from 1.8 V (2.1 mW) at
  typical, 0.48 mA of it in the two buffers.
- The coils are patterned-ground-shield spirals, each modelled as a 10-section ladder with
  the coupling between the two coils.
- Each tank node drives an AC-coupled, self-biased inverter pair, so the outputs are
  rail-to-rail clocks for a divider and stop low when en is low.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - slow_cold_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_hot_rchigh
     - ff
     - 1.98 V
     - 85 C
     - high

The last two corners cross the MIM capacitance against the devices, and they set the band
edges. The reference current is 100 uA, sourced into iref by a pfet_01v8 mirror outside the
macro.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, ground
   * - en
     - input
     - high enables the tail, low stops the oscillator
   * - iref
     - input
     - 100 uA reference current into the pin
   * - b2, b1, b0
     - input
     - bank code, b2 the most significant, a set bit lowers the frequency
   * - vtune
     - input
     - 0 V to vdd, a higher voltage raises the frequency
   * - outp, outn
     - output
     - clocks for the divider inputs, each rated for one sky130_fd_sc_hd__dfxtp_1 clock pin
       plus 10 fF

Results against the specification
---------------------------------

Each row holds at every corner that it names. The worst figure and its corner are given. The
project rows follow the specification's rows.

.. list-table::
   :header-rows: 1
   :widths: 34 18 14 18 16

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - Frequency at code 011, vtune = vdd/2
     - 2.36 GHz to 2.52 GHz at typical
     - 2.429 GHz
     - typical
     - extracted
   * - Lowest frequency over every code and vtune end, before trim
     - at most 2.36 GHz
     - 2.294 GHz
     - slow_cold_rclow
     - extracted
   * - Highest frequency over every code and vtune end, before trim
     - at least 2.52 GHz
     - 2.557 GHz
     - fast_hot_rchigh
     - extracted
   * - Smallest overlap of adjacent codes
     - at least 0
     - 54.7 MHz
     - slow_cold
     - extracted
   * - Divider clock swing at code 011
     - at least 90% of vdd
     - 100.4%
     - fast_hot
     - extracted
   * - Smallest differential tank swing
     - at least 0.6 Vpp
     - 1.98 Vpp
     - fast_hot_rchigh
     - extracted
   * - Start-up to 90% swing from a 1 mV imbalance
     - at most 50 ns
     - 17.2 ns
     - slow_cold
     - extracted
   * - Total current, worst code
     - at most 4 mA at typical
     - 1.18 mA
     - typical
     - extracted
   * - Small-signal loop gain, code 111, vtune = 0, 40 mismatch samples
     - at least 2
     - 2.55
     - slow_cold
     - extracted
   * - Model frequency against the transistors, codes 000 and 111
     - at most 1%
     - 0.14%
     - typical
     - model and extracted
   * - Phase noise at 1 MHz (stretch, estimate)
     - at most -110 dBc/Hz at typical
     - -120.4 dBc/Hz
     - typical
     - model
   * - Start-up at code 111 over 20 mismatch samples (project row)
     - at most 50 ns
     - 18.5 ns
     - slow_cold
     - extracted
   * - Tank node beyond the rails, every code and vtune end (project row)
     - at most 100 mV
     - 40.1 mV
     - fast_hot
     - extracted
   * - Settling after a code step while running (project row)
     - at most 20 ns
     - 6.6 ns
     - slow_cold
     - extracted
   * - Restart after 50 ns with en low (project row)
     - at most 50 ns
     - 7.7 ns
     - slow_cold
     - extracted
   * - Switch nodes beyond the rails on a code step, worst of eight phases (project row)
     - at most 100 mV
     - 44.0 mV
     - slow_cold_rclow
     - extracted
   * - Code 111 at vtune = 0.3 V (project row)
     - at most 2.36 GHz
     - 2.325 GHz
     - slow_cold_rclow
     - extracted
   * - Code 000 at vtune = vdd - 0.3 V (project row)
     - at least 2.52 GHz
     - 2.554 GHz
     - fast_hot_rchigh
     - extracted
   * - Smallest overlap of adjacent codes, vtune 0.3 V to vdd - 0.3 V (project row)
     - at least 0 at slow_cold
     - 25.1 MHz
     - slow_cold
     - extracted
   * - Loop gain with resistance, 40 mismatch samples (project row)
     - at least 2
     - 2.09
     - slow_cold
     - extracted with resistance
   * - Off bank unit's switch node beyond the rails, code held (project row)
     - at most 100 mV at fast_hot
     - -183 mV
     - fast_hot
     - extracted
   * - Buffer bias settling after en (project row)
     - at most 50 ns
     - 24.8 ns
     - slow_cold
     - extracted

Every row is met, and signoff/pending is empty. signoff prints each whole-circuit row as "met",
because every cell of the benches is extracted.

The flat macro with resistance holds the rows of signoff/vco_flat.toml. Each is a project row
that runs at the corners named, because a 40 ns run of the flat macro takes 3 to 8 CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 14 26

   * - Row (flat with resistance)
     - Limit
     - Worst
     - Corner
   * - Frequency at code 011, vtune = vdd/2
     - 2.36 GHz to 2.52 GHz
     - 2.447 GHz
     - typical
   * - Divider clock swing at code 011
     - at least 90% of vdd
     - 93.5%
     - typical, slow_cold, fast_hot
   * - Start-up to 90% swing from a 1 mV imbalance, code 111
     - at most 50 ns
     - 22.6 ns
     - slow_cold
   * - Code 111 at vtune = 0
     - at most 2.36 GHz
     - 2.3041 GHz
     - slow_cold_rclow
   * - Code 111 at vtune = 0.3 V
     - at most 2.36 GHz
     - 2.3378 GHz
     - slow_cold_rclow
   * - Code 000 at vtune = vdd
     - at least 2.52 GHz
     - 2.5716 GHz
     - fast_hot_rchigh
   * - Code 000 at vtune = vdd - 0.3 V
     - at least 2.52 GHz
     - 2.5685 GHz
     - fast_hot_rchigh
   * - Differential tank swing at those four points
     - at least 0.6 Vpp
     - 2.03 Vpp
     - slow_cold_rclow, fast_hot_rchigh

Each drawn leaf and the macro has a configuration of its own with one row on that cell alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - Limit
     - Worst, corner
   * - vco_pair
     - negative conductance at 0.3 V peak and 2.44 GHz, biased by the drawn tail
     - at least 600 uS
     - 1621 uS, slow_cold
   * - vco_tail
     - tail over 4.5 times the reference at 0.35 V drain
     - at most 10% off
     - 7.3%, slow_cold
   * - vco_bank
     - differential loss conductance at code 111
     - at most 100 uS
     - 93.3 uS, slow_cold
   * - vco_varactor
     - capacitance span from vtune = 0 to vdd
     - at least 28.3 fF
     - 43.5 fF, slow_cold
   * - vco_buffer
     - bias settling after en
     - at most 50 ns
     - 24.8 ns, slow_cold
   * - vco_core
     - tankp and tankn capacitance difference over their mean
     - at most 1%
     - 0.08%, slow_cold

Electrical characteristics
--------------------------

Every figure in this table is extracted, from the run named at the top.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - slow_cold_rclow
     - fast_hot_rchigh
   * - Frequency (GHz)
     - code 011, vtune = vdd/2
     - 2.429
     - 2.455
     - 2.403
     - 2.511
     - 2.351
   * - Lowest frequency (GHz)
     - every code and vtune end
     - 2.213
     - 2.208
     - 2.224
     - 2.294
     - 2.144
   * - Highest frequency (GHz)
     - every code and vtune end
     - 2.591
     - 2.622
     - 2.574
     - 2.639
     - 2.557
   * - Smallest overlap of adjacent codes (MHz)
     - vtune 0 V to vdd
     - 69.9
     - 54.7
     - 79.8
     - 71.9
     - 61.4
   * - Lowest frequency in the window (GHz)
     - code 111, vtune = 0.3 V
     - 2.223
     - 2.236
     - 2.228
     - 2.325
     - 2.147
   * - Highest frequency in the window (GHz)
     - code 000, vtune = vdd - 0.3 V
     - 2.589
     - 2.621
     - 2.571
     - 2.639
     - 2.554
   * - Differential tank swing (Vpp)
     - code 011, vtune = vdd/2
     - 2.38
     - 2.48
     - 2.17
     - 2.55
     - 2.12
   * - Smallest differential tank swing (Vpp)
     - every code and vtune end
     - 2.23
     - 2.28
     - 2.06
     - 2.41
     - 1.98
   * - Clock swing (% of vdd)
     - code 011, vtune = vdd/2
     - 103.1
     - 105.0
     - 100.4
     - 103.9
     - 101.1
   * - Clock duty cycle (%)
     - code 011, vtune = vdd/2, worse output
     - 46.8
     - 47.0
     - 47.6
     - 46.6
     - 47.6
   * - Start-up time (ns)
     - en edge to 90% swing from a 1 mV imbalance, worse of codes 000 and 111
     - 13.9
     - 17.2
     - 13.0
     - 15.8
     - 13.8
   * - Buffer bias settling (ns)
     - en edge until the first stage's input is within 10 mV of its output
     - 7.6
     - 24.8
     - 4.6
     - 20.0
     - 5.0
   * - Total current (mA)
     - vdd and iref, buffers included, worst code
     - 1.18
     - 0.98
     - 1.51
     - 0.97
     - 1.49
   * - Reference current taken (uA)
     - code 011, vtune = vdd/2
     - 98.8
     - 97.9
     - 99.5
     - 97.9
     - 99.5
   * - Tail headroom (mV)
     - mean tail node above the tail's knee, code 011
     - 467
     - 195
     - 761
     - 183
     - 772
   * - Tank node beyond the rails (mV)
     - every code and both vtune ends
     - 30.3
     - 8.3
     - 40.1
     - 9.4
     - 39.9
   * - Largest tank node to rail voltage (V)
     - every code and both vtune ends
     - 1.830
     - 1.628
     - 2.020
     - 1.629
     - 2.020
   * - Off unit's switch node beyond the rails (mV)
     - every code with an off unit and both vtune ends
     - -201
     - -220
     - -183
     - -279
     - -136


The loop gain at code 111 and vtune = 0 lies between 2.55 and 2.77 over 40 mismatch samples at
slow_cold, and between 2.09 and 2.28 with every drawn leaf extracted with resistance
(signoff/vco_rc.toml). Both include the varactor's channel loss (see "Tank Q" below). Over 20
mismatch samples at slow_cold and code 111 the start-up takes 14.8 ns to 18.5 ns from a kick of
0.999 mV to 1.005 mV, while the en edge alone leaves 0.04 mV to 0.43 mV across the tank.

Two block figures are not in any row, and were run again on the drawn macro's leaves with
``signoff sim signoff/vco.toml BENCH --corner typical,slow_cold,fast_hot`` on commit ef578c6,
which has the circuits of the run above. The supply current with en low (powerdown bench) is
0.038 uA at typical, 0.0002 uA at slow_cold and 4.3 uA at fast_hot. The input capacitance of
one buffer at 2.44 GHz (buffer bench, cin_ff) is 14.2 fF at typical, 13.6 fF at slow_cold and
14.1 fF at fast_hot, on its extraction with capacitance only. The other crossings of process,
supply and temperature were run once outside CI on the schematics, before the core was drawn,
and their figures are in the note "Corner crossings".

Peak voltage on the devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every device on a tank node has its other terminal at a rail or between them, so the largest
voltage across any device of the macro is the largest tank node to rail voltage above. It is
2.020 V at fast_hot and fast_hot_rchigh, between a tank node at its peak and the varactor's
channel at vtune = 0, against the 1.95 V to which the kit's models hold. The excess is 70 mV,
reached only at the peaks at the highest supply and temperature. At slow_cold the largest is
1.628 V. The row on the tank nodes allows them 100 mV beyond the rails, and they pass vdd by at
most 40.1 mV. When the code steps while the macro runs, the switch nodes of the units that
change stay within 44.0 mV of the rails (row switch_steps, see "Changes while running").

Changes while running
---------------------

A PLL's band calibration steps the bank code while the macro runs, and a duty-cycled radio
takes en low and high again. The running bench (benches/running.spice) holds vtune at vdd/2
and steps the code 011 to 100, where every bit changes at once, then 100 to 000, 000 to 111 and
111 to 000, each code held for 35 ns. It then takes en low for 50 ns and high again, with a
1 mV differential kick sized as in the start-up bench. Every pin is driven through 1 kOhm with
100 ps edges.

A step has settled when every later cycle is within 0.1% of the new code's frequency and 5% of
its swing, both taken as the mean of the code's last 20 cycles. Over those cycles the frequency
of single cycles spread by at most 39 ppm on commit e6eb035, so the crossing interpolation is far inside the
0.1% band. The figures below are from the clean-clone run named at the top.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
   * - Settling after a code step, worst step (ns)
     - at most 20
     - 6.58
     - 6.30
   * - Settling, 011 to 100 (ns)
     -
     - 4.21
     - 5.48
   * - Settling, 100 to 000 (ns)
     -
     - 4.61
     - 5.71
   * - Settling, 000 to 111 (ns)
     -
     - 6.58
     - 4.89
   * - Settling, 111 to 000 (ns)
     -
     - 3.99
     - 6.30
   * - Smallest cycle swing after a step (% of the code's final swing)
     -
     - 75.6
     - 95.5
   * - Restart to 90% swing after 50 ns with en low (ns)
     - at most 50
     - 7.69
     - 7.09
   * - Kick's own first peak at the restart (mV)
     - 1 mV within 10%
     - 1.01
     - 0.99
   * - Switch nodes beyond the rails while the code steps (mV)
     -
     - 41.6
     - 27.4

The restart takes about half the start-up time from the operating point, because 50 ns with en
low is too short for the tank's common mode to climb back. On commit e6eb035 it was 0.91 V at the restart against
1.35 V at the operating point at slow_cold, and 1.70 V against 1.98 V at fast_hot, so the pair
has gain as soon as the tail conducts.

Each bit's switch gates ramp through a poly resistor (res_high_po_0p35, 14 um) into a MOS load
of about 100 fF, so a switch that opens bleeds its capacitors' charge over several cycles
instead of freezing it at the phase of the step. The pull-downs share the ramp but have a
higher threshold, so they come on after the switch has closed and go off before it opens. The
ramp's slope through the switch threshold (0.68 V) at its fastest corner, slow_cold_rclow, is
0.73 V/ns rising and 0.45 V/ns to 0.63 V/ns falling (design run on commit 550cd78, see the note
"Switch nodes outside the rails on code steps").

The code_step bench steps the code from 011 to 100, which turns three units off and four on, in
eight runs whose steps land at phases spread over one period of the tank, 45 to 50 degrees
apart. It reads the switch nodes of the units that turn off and of those that turn on.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - slow_cold_rclow
     - fast_hot
   * - Switch nodes beyond the rails, worst of eight phases (mV)
     - at most 100
     - 42.2
     - 44.0
     - 28.0
   * - Units turning off (mV, phase)
     -
     - 42.2 at 110 deg
     - 44.0 at 83 deg
     - 28.0 at 166 deg
   * - Units turning on (mV, phase)
     -
     - 29.6 at 201 deg
     - 23.8 at 119 deg
     - 25.4 at 122 deg
   * - Largest gap between the eight phases (deg)
     - at most 90
     - 45.3
     - 46.3
     - 49.7

Before the ramp a unit that turned off took its switch nodes 706 mV below ground at
slow_cold_rclow in the same bench. The ramp costs code_settle about 1 ns against the clean-clone
run of cc1257a (5.8 ns and 4.2 ns then), because a unit is lossy while its switch passes
through its threshold, and the oscillation keeps running through every step.

Behavioural model
-----------------

The model (lcvco/model.py) solves the oscillator's two conditions at one corner and one tuning
point. The total differential admittance across the tank is real at f0, and the pair's
large-signal conductance cancels the tank's loss at the amplitude A. Its parts are:

- the coil ladder's differential admittance, from the generator's own element values, and every
  resistor, capacitor and inductor of the top cell on the tank nodes, read from
  cells/vco.spice;
- the pair and tail driven across the tank by a floating source at several amplitudes, with the
  coils and wire loads holding the common mode, which gives the pair's conductance,
  capacitance, harmonic currents and mean tank voltage;
- the bank at the point's code, the varactor at its vtune and the two buffers with their divider
  loads, driven at the pair's amplitude and common mode;
- the harmonics. The first balance predicts V_n = -I_n / Y(n f0) at 3, 5 and 7 times f0, from
  the pair's harmonic currents and the model's own tank. The pair and blocks are then driven
  again with those harmonics in the waveform and the fundamental is balanced once more. The
  difference is printed as the harmonic correction.

The model bench (``model`` in signoff/vco.toml) runs these block decks and the whole circuit
at codes 000 and 111 and vtune = 0, vdd/2 and vdd, at every corner. It runs on the
drawn leaves as extracted. The worst of the six points at each corner is below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst frequency error (%)
     - Harmonic correction (%)
     - Worst swing error (%)
     - Worst common-mode error (mV)
   * - typical
     - -0.14
     - -0.17 to -0.59
     - -0.39
     - -3.4
   * - slow_cold
     - -0.11
     - 0.01 to -0.35
     - -0.41
     - -3.3
   * - fast_hot
     - -0.11
     - -0.35 to -0.66
     - -0.62
     - -1.8
   * - slow_cold_rclow
     - -0.11
     - -0.06 to -0.37
     - -0.43
     - -3.4
   * - fast_hot_rchigh
     - -0.10
     - -0.23 to -0.65
     - -0.61
     - -1.7

At typical the six points agree as follows (model, then transistors).

.. list-table::
   :header-rows: 1

   * - Code, vtune
     - Frequency (GHz)
     - Error (%)
     - Swing (Vpp)
     - Common mode (V)
     - Tank Q
   * - 000, 0
     - 2.4516, 2.4546
     - -0.12
     - 2.452, 2.461
     - 1.207, 1.209
     - 15.8
   * - 000, vdd/2
     - 2.5510, 2.5546
     - -0.14
     - 2.478, 2.488
     - 1.203, 1.205
     - 15.7
   * - 000, vdd
     - 2.5877, 2.5909
     - -0.12
     - 2.501, 2.508
     - 1.200, 1.203
     - 16.0
   * - 111, 0
     - 2.2121, 2.2128
     - -0.03
     - 2.230, 2.231
     - 1.236, 1.237
     - 13.7
   * - 111, vdd/2
     - 2.2842, 2.2849
     - -0.03
     - 2.252, 2.254
     - 1.234, 1.234
     - 13.6
   * - 111, vdd
     - 2.3117, 2.3128
     - -0.05
     - 2.272, 2.273
     - 1.231, 1.232
     - 13.7

The tank Q is the model's loaded one-port differential Q of the coils, wires, bank,
varactor, buffers and the pair's capacitance, with the varactor's channel loss in. The model
bench prints it at every point it solves (q_CODE_VTUNE), and the range below runs over
vtune = 0, vdd/2 and vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q, code 000
     - Q, code 111
   * - typical
     - 15.7 to 16.0
     - 13.6 to 13.7
   * - slow_cold
     - 15.8 to 16.0
     - 13.3 to 13.4
   * - fast_hot
     - 15.6 to 15.9
     - 13.9 to 14.1
   * - slow_cold_rclow
     - 15.9 to 16.1
     - 14.2 to 14.3
   * - fast_hot_rchigh
     - 15.5 to 15.9
     - 13.0 to 13.1

Tank Q
~~~~~~

The kit's MOS models are quasi-static, so the varactor's channel has no resistance in any
simulation, and the varactor bench reads a Q of 600 to 2850. Both top cells and the loop-gain
deck therefore carry an estimate of the channel's loss, 19.5 kOhm between tankp and tankn. It
is one finger's triode channel at VDS = 0 (the kit's conductance and gate-to-channel
capacitance, R/12 for a channel fed from both ends, in series with that capacitance), turned
into a parallel conductance at 2.44 GHz, averaged over a 0.52 V swing a side about the tank's
common mode, taken as six fingers across the tank at the worst vtune and corner (fast_hot,
50.1 uS) and rounded down. The note "Varactor channel loss" has the derivation. It lowers the
tank Q by 9% to 12%, and the loop gain stays at least 2 with it.

Phase noise estimate
--------------------

ngspice has no periodic noise analysis, so the phase noise is an estimate. The model bench
applies Leeson's formula, L(df) = 10 log10[(2 F k T / Ps) (1 + (f0 / (2 Q df))^2)], from
"A Simple Model of Feedback Oscillator Noise Spectrum" (D. B. Leeson), with each term from its
own tank and a .noise run of the pair and tail at their balanced point:

- Ps = A^2 G / 2, with A the model's differential amplitude and G the tank loss that the pair
  cancels;
- Q is the model tank's loaded one-port differential Q, (f0 / 2G) dB/df;
- F = 1 + gamma + S_tail / (pi^2 4kTG). gamma = S_pair / (4kTg) is the pair's excess-noise
  factor at the balanced point, counted at the averaged conductance that cancels the tank loss
  rather than at its small-signal g. The tail's noise near 2 f0 reaches f0 through the pair,
  which steers the tail current as a square wave (fundamental 4/pi), with half of the steered
  current across the tank.

The .noise run uses the default solver, and every device of the pair and tail must make noise
at its port unless it is a shorted dummy. The worst of the six points at each corner is below.

.. list-table::
   :header-rows: 1

   * - Corner
     - L(1 MHz) (dBc/Hz)
     - F
     - gamma
     - Tail term
     - Q
     - Ps (uW)
   * - typical
     - -120.4
     - 5.98
     - 1.64
     - 3.34
     - 16.0
     - 354
   * - slow_cold
     - -122.9
     - 4.62
     - 1.29
     - 2.33
     - 16.0
     - 388
   * - fast_hot
     - -118.5
     - 6.32
     - 1.97
     - 3.34
     - 15.9
     - 288
   * - slow_cold_rclow
     - -122.8
     - 4.64
     - 1.29
     - 2.35
     - 16.1
     - 387
   * - fast_hot_rchigh
     - -118.6
     - 6.28
     - 1.97
     - 3.31
     - 15.9
     - 289

The stretch row asks for -110 dBc/Hz at typical, and the estimate is 10 dB better. The tail's
noise at 2 f0 is most of F. A capacitor on the tail node or a tail filter would take most of
it away, and none has been designed because the row is met. The estimate leaves out flicker
noise, so it does not hold at offsets near the flicker corner.

Drawn macro
-----------

The macro, vco_core, is a column of leaves on the tank axis. From the pin edge up it holds the
tail (turned upside down, so that its ntail tab meets the pair's), the pair, the bank, the
varactor (upside down) and the two buffers side by side, the right one a mirror image of the
left. The tank rails are met4 spines 2 um wide at 10.2 um to 12.2 um either side of the axis,
and each leaf from the pair up carries its own segment of them, so each leaf's own extraction
holds its share. The coils attach to the spines' upper ends at the top edge. Every other pin is
on the bottom edge, and the lines that reach it run on met4 near the axis, in vco_wiring, the
one cell that holds the macro's own metal. vco_core itself adds only labels.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Extracted wiring (fF)
     - Drawing
   * - vco_pair
     - 524.6
     - 161.7
     - one NMOS row and one PMOS row, fingers in ABBA and BAAB order with a shorted dummy at each
       end, tank nodes mirrored about the axis and joined to the spines over the PMOS row
   * - vco_tail
     - 537.6
     - 99.7
     - one row of 10 um fingers, four reference units among eighteen tail units symmetric about
       the centre, the enable switch beside the row
   * - vco_bank
     - 1961.3
     - 202.1
     - tankp and tankn MIM columns (4.0 um by 4.5 um units) mirrored about the axis, the
       switches between them, each bit's ramp resistor and MOS load, the bit lines along the
       axis, the fixed pair (1.15 um) at the top
   * - vco_varactor
     - 152.6
     - 20.3
     - one row of 24 fingers, tankp's twelve and their mirror image for tankn, every source and
       drain strip on vtune, gates contacted at both ends
   * - vco_buffer
     - 117.4
     - 23.1
     - the input MIM against the spine, its bottom plate straight onto the first inverter's
       gate, the devices in two rows with one poly line for each gate
   * - vco_core
     - 5602.1
     - 595.0
     - the leaves above and vco_wiring, 46.6 um by 120.3 um

Pins of vco_core:

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Position (um)
   * - tankp, tankn
     - met4
     - (-11.2, 108.6) and (11.2, 108.6), the spines' upper ends
   * - outp, b2, en, b1, vtune, b0, outn
     - met4
     - x = -3.4, -2.0, -1.2, -0.4, 0.4, 1.2 and 3.4, on the bottom edge (y = -11.0)
   * - iref
     - met3
     - (23.9, -11.0)
   * - vdd, vss
     - met4
     - (-21.5, -10.7) and (21.5, -10.7)

The areas and wiring come from ``signoff run`` on each cell's configuration in the clean-clone
run named at the top. Each passes DRC in KLayout and Magic, LVS and extraction. vco_core's
extraction is flat, and its row holds tankp and tankn within 0.06% to 0.08% of each other. Beyond what
the leaves' own extractions hold, the macro's lines add 4.8 fF to tankp, 4.7 fF to tankn and
7.0 fF and 7.5 fF to outp and outn, and couple outp to en (3.5 fF) and b2 (1.6 fF) and outn to
vtune (2.6 fF) and b0 (1.0 fF). ``make lines`` writes these, every load above 0.5 fF, into
cells/vco_lines.spice from ``signoff extract`` of the macro and of each leaf, and the top cell
includes it. The flat macro with resistance (signoff/vco_flat.toml) holds them and the spines'
resistance as drawn. The drawings below are redrawn from the built GDS by ``make
layout-plots``, and each prints the commit of the layout scripts that made it.

.. image:: plots/vco_core.png

.. image:: plots/vco_pair.png

.. image:: plots/vco_tail.png

.. image:: plots/vco_bank.png

.. image:: plots/vco_varactor.png

.. image:: plots/vco_buffer.png

.. image:: plots/vco_wiring.png

Tuning window
-------------

A PLL's charge pump holds vtune about 0.3 V inside either rail, so the band must hold with
vtune from 0.3 V to vdd - 0.3 V, before trim. Rows window_low and window_high hold the
window's two ends at every corner, and window_overlap holds the overlap of adjacent codes
inside it at slow_cold, where the bank's step is largest against the varactor's span. The band
edges below are from the clean-clone run named at the top (window bench). The overlap and the
Kvco come from the window_codes bench, which runs every code at both ends of the window: at
slow_cold in that run, and at the other four corners in a design run outside CI on commit
991d763 (``signoff sim signoff/vco.toml window_codes --corner CORNER``). Kvco is each code's
mean slope across the window, (f at vdd - 0.3 V less f at 0.3 V) over vdd - 0.6 V, all on the
leaves with capacitance.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_cold_rclow
     - fast_hot_rchigh
   * - Lowest frequency, code 111 at 0.3 V (GHz)
     - 2.223
     - 2.236
     - 2.228
     - 2.325
     - 2.147
   * - Highest frequency, code 000 at vdd - 0.3 V (GHz)
     - 2.589
     - 2.621
     - 2.571
     - 2.639
     - 2.554
   * - Smallest overlap of adjacent codes (MHz)
     - 57.7
     - 25.1
     - 73.6
     - 39.2
     - 55.9
   * - Smallest mean Kvco over the codes (MHz/V)
     - 73.7
     - 60.7
     - 72.5
     - 66.6
     - 64.9
   * - Largest mean Kvco over the codes (MHz/V)
     - 97.5
     - 83.2
     - 95.7
     - 84.9
     - 94.0
   * - Largest over smallest
     - 1.32
     - 1.37
     - 1.32
     - 1.27
     - 1.45

Over the five corners the mean Kvco runs from 60.7 MHz/V to 97.5 MHz/V, a ratio of 1.61. The
slope inside one code is not constant: the varactor's gain peaks below vdd/2 and falls to a
few MHz/V near vdd, which the model's sweep below shows.

The margins of the window's ends on the three extractions are in the README's band-margin
table.

Tuning curves and gain
----------------------

The curves below are from the model at every code and nine vtune points, with the whole
circuit at six points a corner as a check (``make sweeps`` on commit bdbbee1, whose circuits
are those of the clean-clone run, see doc/sweeps.rst). They are model figures, and the spot
checks are extracted. The supply pushing below comes from the same run.

.. image:: plots/tuning_curves.png

.. image:: plots/kvco.png

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - Highest Kvco (MHz/V)
     - code 000
     - 144 at 0.56 V
     - 149 at 0.30 V
     - 147 at 0.87 V
     - model
   * - Lowest Kvco (MHz/V)
     - code 111, top vtune step
     - 3
     - 1
     - 7
     - model
   * - Kvco inside the window (MHz/V)
     - every code, steps inside 0.3 V to vdd - 0.3 V
     - 10 to 144
     - 2.5 to 149
     - 25 to 147
     - model
   * - Worst spot-check error (%)
     - codes 000, 011, 111 at vdd/4 and 3 vdd/4
     - -0.13
     - -0.11
     - -0.10
     - model against extracted

The local gain inside the window varies far more than each code's mean slope in "Tuning
window", because the varactor's gain peaks near the tank's common mode less a threshold and
falls to a few MHz/V near vdd. A loop designed for the peak gain therefore sees its bandwidth
fall by more than ten times near the top of the window, most at slow_cold.

Supply pushing at typical, code 011 and vtune held at 0.9 V, is -105.8 MHz/V from the model and
-103.9 MHz/V from the transistors over 1.71 V to 1.89 V. With vtune at vdd/2 the model gives
-50.6 MHz/V, because the varactor then takes back about half of it.

Figures
-------

.. image:: plots/tuning_bands.png

Each bar is one bank code from vtune = 0 V (bottom) to vdd (top). The grey band is the
required 2.36 GHz to 2.52 GHz.

.. image:: plots/function_typical.png

.. image:: plots/startup.png

The three figures are redrawn by ``make plots RUN="..."`` from a sign-off run folder, and each
prints the run that made it.

Integration
-----------

The two coils sit outside the macro, one on each tank pin, and join at their centre tap. The
band depends on them and on everything between the tank pins and the coil ports, so we give
here what the macro assumes of them and how far each edge moves when they differ. The
figures are the model's, with the balance solved again on the changed tank while the pair
curve and block loads of the edge's point are held. The top edge is code 000 at vtune = vdd
and the bottom edge is code 111 at vtune = 0.

- Coil B must be the mirror image of coil A about the tank axis. The mutual inductance then
  subtracts, and the tank sees 2L(1 - K) = 9.24 nH across (L = 4.8 nH, K = 0.037). A
  translated copy adds it, 2L(1 + K) = 9.96 nH, which lowers both edges by 3.8% to 3.9% and
  leaves the top edge at fast_hot_rchigh 61 MHz short of 2.52 GHz.
- The feed is the pair of lines from the tank pins to the coil ports. The top cell carries
  only their capacitance (cfeed_tankp and cfeed_tankn, 5 fF a node for 50 um of 2 um met5),
  because the model reads only elements to ground from it. The model bench adds their series
  inductance itself.
- Every quantity in the table lowers both edges as it grows. The top edge at fast_hot_rchigh
  keeps 36 MHz on the model with vtune at vdd, and any excess between the tank pins and the
  coils is paid from it. Alone, 24 fF more on each tank node, 2.7% more coil
  inductance, 11% more port capacitance or 0.22 nH of feed a side uses it up.
- The bottom edge at slow_cold_rclow keeps 65 MHz on the model with vtune at 0, and coils
  that come out lighter than assumed spend it. Alone, 5.4% less coil inductance or
  30% less port capacitance uses it up.
- With vtune held inside the window the edges keep less: on the leaves with capacitance the
  top edge at fast_hot_rchigh falls by 3.1 MHz and the bottom edge at slow_cold_rclow rises by
  31 MHz (see "Tuning window"), and each shift below applies there as well.

Each shift is for one step up from the macro as it stands, and shifts of a few steps can be
added. Each row is one figure that the model bench prints, with top or bottom in place of
EDGE. The figures come from the model bench at fast_hot_rchigh and slow_cold_rclow in the
clean-clone run named at the top.

.. list-table::
   :header-rows: 1
   :widths: 30 26 11 11 11 11

   * - Quantity
     - Printed figure
     - fast_hot_rchigh, top
     - fast_hot_rchigh, bottom
     - slow_cold_rclow, top
     - slow_cold_rclow, bottom
   * - Band edge (GHz)
     - edge_EDGE_ghz
     - 2.5556
     - 2.1433
     - 2.6366
     - 2.2946
   * - Band edge with coil B translated (GHz)
     - edge_EDGE_translated_ghz
     - 2.4585
     - 2.0620
     - 2.5327
     - 2.2054
   * - Coil inductance L, +1% (MHz)
     - d_coil_l_EDGE_mhz_pct
     - -13.28
     - -11.12
     - -14.24
     - -12.20
   * - Coil port capacitance Cp, +1 fF at every port of 310 fF (MHz)
     - d_coil_cp_EDGE_mhz_ff
     - -1.03
     - -0.60
     - -1.03
     - -0.70
   * - Wiring to ground, +1 fF on each tank node (MHz)
     - d_wire_c_EDGE_mhz_ff
     - -1.47
     - -0.86
     - -1.57
     - -1.04
   * - Feed inductance, +0.1 nH a side (MHz)
     - d_feed_l_EDGE_mhz_100ph
     - -15.99
     - -16.26
     - -17.08
     - -17.03
   * - Largest feed a side with the top edge at 2.52 GHz or above (nH)
     - feed_max_nh
     - 0.224
     -
     - at least 0.50
     -

The bottom edge only falls with the feed, so the top edge alone sets the largest feed. The
search for it stops at 0.5 nH a side, because a larger feed raises the amplitude past the pair
records of the model's harmonic pass, and at slow_cold_rclow the top edge is still above
2.52 GHz there. A negative figure would mean that the top edge is below 2.52 GHz with no feed
at all. The model's top edge at fast_hot_rchigh is 1.7 MHz below the transistors', so its
largest feed errs low.

Band edges on three extractions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sign-off judges the band on three netlists: the leaves joined by name with capacitance only
(signoff/vco.toml), the same leaves with resistance, and the flat macro with resistance
(signoff/vco_flat.toml). Resistance puts part of the pair's capacitance behind the gate and
strip resistance, so the band rises, and the flat macro adds the spines' resistance between
the leaves. The leaves with resistance were run outside CI on commit 991d763 (``signoff sim
benches/rc_edges.toml band_edges`` and ``window`` at the two crossings). The other two are from
the clean-clone run named at the top.

.. list-table::
   :header-rows: 1

   * - Edge
     - Corner
     - Leaves, capacitance (GHz)
     - Leaves, resistance (GHz)
     - Flat macro, resistance (GHz)
   * - Bottom, code 111 at vtune = 0
     - slow_cold_rclow
     - 2.2937
     - 2.3063
     - 2.3041
   * - Bottom, code 111 at vtune = 0.3 V
     - slow_cold_rclow
     - 2.3247
     - 2.3392
     - 2.3378
   * - Top, code 000 at vtune = vdd
     - fast_hot_rchigh
     - 2.5573
     - 2.5790
     - 2.5716
   * - Top, code 000 at vtune = vdd - 0.3 V
     - fast_hot_rchigh
     - 2.5542
     - 2.5758
     - 2.5685

The tightest edge on the judged flat macro is the bottom of the window, 22.2 MHz inside
2.36 GHz against the 20 MHz target, and the top of the window keeps 48.5 MHz.

Use
---

- Drive b2, b1 and b0 with full-swing logic. One code step is about 17 fF differential at
  typical on the extracted bank. A code step while the macro runs settles within 7 ns, and the
  switch nodes stay within 44 mV of the rails at any phase of the step (see "Changes while
  running"). Each bit's gate ramp takes a few nanoseconds, so hold a code for at least the
  20 ns that row code_settle allows before measuring the frequency.
- Place coil B as the mirror image of coil A, and keep the feed from the tank pins to the coil
  ports within the integration table's figures.
- The band holds with vtune from 0.3 V to vdd - 0.3 V at every corner, with adjacent codes
  overlapping. The varactor's gain peaks below vdd/2 at typical and slow_cold and nearer vdd/2
  at fast_hot, because it follows the tank's common mode, and above about 1.35 V at typical it
  adds little tuning. The loop filter should allow for the Kvco ratio in "Tuning window".
- vtune is the most sensitive pin. Inside the macro outn couples 2.6 fF to it (cells/
  vco_lines.spice), after the clock lines were moved off it, and the static pins b0, b1 and en
  couple 2.6 fF, 2.6 fF and 4.8 fF. The loop filter's capacitor should sit close to the pin,
  so that the clock's charge through that coupling lands on it.
- Each output is sized for one flip-flop clock pin, 10 fF of wire and the macro's own lines to
  the pin edge. A larger load slows the edges and moves the duty cycle.
- With en low the reference path opens, the tail stops and both outputs rest at vss. The
  supply current in that state is in the text under "Electrical characteristics".
- After en rises the outputs reach full swing together with the tank, within the start-up
  time above.
