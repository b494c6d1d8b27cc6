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
A Python behavioural model predicts the frequency, swing and phase noise from block runs at
each corner, and is held to the transistors by row model_agreement.

Each figure is marked with its source:

- extracted: the whole circuit on transistors with every drawn leaf and the flip-flops
  extracted, from ``signoff run`` on the configurations in signoff/, as .ci/run calls it on a
  clean clone of commit cc1257a, unless the row names another run;
- extracted with resistance: the same leaves extracted with resistance as well
  (signoff/vco_rc.toml, or the design run named);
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
  regimes that the paper analyses, and the macro draws 0.87 mA from 1.8 V (1.6 mW) at
  typical.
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
     - 2.446 GHz
     - typical
     - extracted
   * - Lowest frequency over every code and vtune end, before trim
     - at most 2.36 GHz
     - 2.319 GHz
     - slow_cold_rclow
     - extracted
   * - Highest frequency over every code and vtune end, before trim
     - at least 2.52 GHz
     - 2.564 GHz
     - fast_hot_rchigh
     - extracted
   * - Smallest overlap of adjacent codes
     - at least 0
     - 59.5 MHz
     - slow_cold
     - extracted
   * - Divider clock swing at code 011
     - at least 90% of vdd
     - 100.8%
     - fast_hot
     - extracted
   * - Smallest differential tank swing
     - at least 0.6 Vpp
     - 2.08 Vpp
     - fast_hot_rchigh
     - extracted
   * - Start-up to 90% swing from a 1 mV imbalance
     - at most 50 ns
     - 15.9 ns
     - slow_cold
     - extracted
   * - Total current, worst code
     - at most 4 mA at typical
     - 0.89 mA
     - typical
     - extracted
   * - Small-signal loop gain, code 111, vtune = 0, 40 mismatch samples
     - at least 2
     - 2.91
     - slow_cold
     - extracted
   * - Model frequency against the transistors, codes 000 and 111
     - at most 1%
     - 0.21%
     - typical
     - model and extracted
   * - Phase noise at 1 MHz (stretch, estimate)
     - at most -110 dBc/Hz at typical
     - -121.0 dBc/Hz
     - typical
     - model
   * - Start-up at code 111 over 20 mismatch samples (project row)
     - at most 50 ns
     - 16.2 ns
     - slow_cold
     - extracted
   * - Tank node beyond the rails, every code and vtune end (project row)
     - at most 100 mV
     - 46.7 mV
     - fast_hot
     - extracted
   * - Settling after a code step while running (project row)
     - at most 20 ns
     - 5.8 ns
     - slow_cold
     - extracted
   * - Restart after 50 ns with en low (project row)
     - at most 50 ns
     - 7.3 ns
     - slow_cold
     - extracted
   * - Loop gain with resistance, 40 mismatch samples (project row)
     - at least 2
     - 2.36
     - slow_cold
     - extracted with resistance
   * - Off bank unit's switch node beyond the rails, code held (project row)
     - at most 100 mV at fast_hot
     - -191 mV
     - fast_hot
     - extracted
   * - Buffer bias settling after en (project row)
     - at most 50 ns
     - 25.9 ns
     - slow_cold
     - extracted

Every row is met. signoff prints each whole-circuit row as "met", because every cell of the
benches is extracted. signoff/pending holds one item of the project's own, bank_switch_steps,
which "Changes while running" below describes.

Each drawn leaf and the macro has a configuration of its own with one row on that cell alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - Limit
     - Worst, corner
   * - vco_pair
     - negative conductance at 0.3 V peak and 2.44 GHz
     - at least 600 uS
     - 1728 uS, fast_hot
   * - vco_tail
     - tail over 4.5 times the reference at 0.35 V drain
     - at most 10% off
     - 7.3%, slow_cold
   * - vco_bank
     - differential loss conductance at code 111
     - at most 100 uS
     - 83.0 uS, slow_cold
   * - vco_varactor
     - capacitance span from vtune = 0 to vdd
     - at least 28.3 fF
     - 43.5 fF, slow_cold
   * - vco_buffer
     - bias settling after en
     - at most 50 ns
     - 25.9 ns, slow_cold
   * - vco_core
     - tankp and tankn capacitance difference over their mean
     - at most 1%
     - 0.18%, slow_cold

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
     - 2.446
     - 2.471
     - 2.421
     - 2.522
     - 2.372
   * - Lowest frequency (GHz)
     - every code and vtune end
     - 2.239
     - 2.239
     - 2.249
     - 2.318
     - 2.174
   * - Highest frequency (GHz)
     - every code and vtune end
     - 2.593
     - 2.621
     - 2.580
     - 2.638
     - 2.564
   * - Smallest overlap of adjacent codes (MHz)
     - vtune 0 V to vdd
     - 75.6
     - 59.5
     - 86.0
     - 75.1
     - 68.0
   * - Differential tank swing (Vpp)
     - code 011, vtune = vdd/2
     - 2.50
     - 2.62
     - 2.26
     - 2.68
     - 2.22
   * - Smallest differential tank swing (Vpp)
     - every code and vtune end
     - 2.36
     - 2.44
     - 2.16
     - 2.55
     - 2.08
   * - Clock swing (% of vdd)
     - code 011, vtune = vdd/2
     - 103.3
     - 105.8
     - 100.8
     - 105.3
     - 101.3
   * - Clock duty cycle (%)
     - code 011, vtune = vdd/2, worse output
     - 52.2
     - 55.4
     - 51.0
     - 55.6
     - 51.0
   * - Start-up time (ns)
     - en edge to 90% swing from a 1 mV imbalance, worse of codes 000 and 111
     - 13.4
     - 15.9
     - 12.5
     - 14.7
     - 13.2
   * - Buffer bias settling (ns)
     - en edge until the first stage's input is within 10 mV of its output
     - 7.4
     - 25.9
     - 4.5
     - 19.2
     - 5.4
   * - Total current (mA)
     - vdd and iref, buffers included, worst code
     - 0.89
     - 0.76
     - 1.08
     - 0.75
     - 1.07
   * - Reference current taken (uA)
     - code 011, vtune = vdd/2
     - 98.8
     - 97.9
     - 99.5
     - 97.9
     - 99.5
   * - Tail headroom (mV)
     - mean tail node above the tail's knee, code 011
     - 439
     - 167
     - 738
     - 154
     - 749
   * - Tank node beyond the rails (mV)
     - every code and both vtune ends
     - 39.7
     - 23.1
     - 46.7
     - 23.8
     - 46.6
   * - Largest tank node to rail voltage (V)
     - every code and both vtune ends
     - 1.840
     - 1.643
     - 2.027
     - 1.644
     - 2.027
   * - Off unit's switch node beyond the rails (mV)
     - every code with an off unit and both vtune ends
     - -208
     - -223
     - -191
     - -278
     - -141

The loop gain at code 111 and vtune = 0 lies between 2.91 and 3.16 over 40 mismatch samples at
slow_cold, and between 2.36 and 2.57 with every drawn leaf extracted with resistance
(signoff/vco_rc.toml). Over 20 mismatch samples at slow_cold and code 111 the start-up takes
14.0 ns to 16.2 ns from a kick of 0.999 mV to 1.003 mV, while the en edge alone leaves 0.05 mV
to 0.56 mV across the tank. The supply current with en low comes from a run on the schematics,
before the core was drawn. It is 0.014 uA at typical, 0.0001 uA at slow_cold and 2.1 uA at
fast_hot (``signoff sim signoff/vco.toml powerdown --corner CORNER`` on commit
82f87ab). The input capacitance of one buffer is 10.3 fF at typical and 2.44 GHz on its
extraction (``buffer`` block bench, cin_ff, on commit 0e4589a with the buffer's layout key in a
scratch copy of the configuration), against 7.5 fF on the schematic. The other crossings of
process, supply and temperature were run once outside CI on the schematics, and their figures
are in the note "Corner crossings".

Peak voltage on the devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every device on a tank node has its other terminal at a rail or between them, so the largest
voltage across any device of the macro is the largest tank node to rail voltage above. It is
2.027 V at fast_hot and fast_hot_rchigh, between a tank node at its peak and the varactor's
channel at vtune = 0, against the 1.95 V to which the kit's models hold. The excess is 77 mV,
reached only at the peaks at the highest supply and temperature. At slow_cold the largest is
1.643 V. The row on the tank nodes allows them 100 mV beyond the rails, and they pass vdd by at
most 46.7 mV. The one case outside these corners is open: when the code steps while the macro
runs, an off unit's switch nodes dip up to 0.72 V below ground (see "Changes while running").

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
     - 5.83
     - 4.16
   * - Settling, 011 to 100 (ns)
     -
     - 5.22
     - 3.91
   * - Settling, 100 to 000 (ns)
     -
     - 1.01
     - 2.26
   * - Settling, 000 to 111 (ns)
     -
     - 5.83
     - 4.16
   * - Settling, 111 to 000 (ns)
     -
     - 1.68
     - 2.73
   * - Smallest cycle swing after a step (% of the code's final swing)
     -
     - 85.2
     - 99.9
   * - Restart to 90% swing after 50 ns with en low (ns)
     - at most 50
     - 7.29
     - 7.03
   * - Kick's own first peak at the restart (mV)
     - 1 mV within 10%
     - 1.02
     - 1.00
   * - Off unit's switch node beyond the rails while the code steps (mV)
     -
     - 687
     - 572

The restart takes about half the start-up time from the operating point, because 50 ns with en
low is too short for the tank's common mode to climb back. On commit e6eb035 it was 0.91 V at the restart against
1.35 V at the operating point at slow_cold, and 1.70 V against 1.98 V at fast_hot, so the pair
has gain as soon as the tail conducts.

A unit that turns off starts with its switch nodes at ground, and its capacitors carry the
tank's swing onto them at once, so the first troughs after the step go 0.54 V (fast_hot) to
0.72 V (slow_cold) below ground on the running bench's first run (commit e6eb035), and 572 mV
and 687 mV in the run above. The nodes stay below -0.1 V for up to 1 ns, until the devices on
them have conducted enough charge to lift them to their off level (0.28 V to 1.40 V at
slow_cold). The hold devices' gates are at vdd meanwhile, so their gate oxide sees up to about
2.5 V at fast_hot for that time. This is far beyond the 100 mV that row bank_switch_swing
allows an off unit with the code held, and it causes the swing's dip at slow_cold. It is listed
in signoff/pending as bank_switch_steps, and no row judges it yet. Until a delayed switch drive
is built, a code step while running costs that stress once a step, and a band calibration that
steps the code a few times at power-up keeps it rare.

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
     - -0.21
     - -0.31 to -0.76
     - 0.49
     - 4.3
   * - slow_cold
     - -0.18
     - -0.06 to -0.57
     - 0.64
     - 5.1
   * - fast_hot
     - -0.14
     - -0.49 to -0.79
     - 0.75
     - 1.9
   * - slow_cold_rclow
     - -0.18
     - -0.20 to -0.58
     - 0.65
     - 5.2
   * - fast_hot_rchigh
     - -0.14
     - -0.36 to -0.78
     - 0.74
     - 1.9

At typical the six points agree as follows (model, then transistors).

.. list-table::
   :header-rows: 1

   * - Code, vtune
     - Frequency (GHz)
     - Error (%)
     - Swing (Vpp)
     - Common mode (V)
   * - 000, 0
     - 2.4532, 2.4574
     - -0.17
     - 2.558, 2.571
     - 1.191, 1.194
   * - 000, vdd/2
     - 2.5532, 2.5586
     - -0.21
     - 2.586, 2.598
     - 1.187, 1.190
   * - 000, vdd
     - 2.5892, 2.5933
     - -0.16
     - 2.610, 2.620
     - 1.183, 1.187
   * - 111, 0
     - 2.2371, 2.2389
     - -0.08
     - 2.357, 2.361
     - 1.221, 1.222
   * - 111, vdd/2
     - 2.3119, 2.3143
     - -0.10
     - 2.379, 2.384
     - 1.217, 1.219
   * - 111, vdd
     - 2.3397, 2.3420
     - -0.10
     - 2.400, 2.404
     - 1.214, 1.216

The model's tank Q is 18.3 to 18.4, the loaded one-port differential Q of the coils, wires,
bank, varactor, buffers and the pair's capacitance.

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
     - -121.0
     - 6.48
     - 1.64
     - 3.84
     - 18.4
     - 338
   * - slow_cold
     - -123.7
     - 4.95
     - 1.29
     - 2.66
     - 18.4
     - 376
   * - fast_hot
     - -119.1
     - 6.82
     - 1.97
     - 3.85
     - 18.3
     - 272
   * - slow_cold_rclow
     - -123.6
     - 4.97
     - 1.29
     - 2.69
     - 18.4
     - 374
   * - fast_hot_rchigh
     - -119.2
     - 6.79
     - 1.97
     - 3.81
     - 18.3
     - 273

The stretch row asks for -110 dBc/Hz at typical, and the estimate is 11 dB better. The tail's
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
     - 1666.0
     - 170.1
     - tankp and tankn MIM columns mirrored about the axis, the switches between them, the bit
       lines along the axis, the fixed pair (1.15 um) at the top
   * - vco_varactor
     - 152.6
     - 20.3
     - one row of 24 fingers, tankp's twelve and their mirror image for tankn, every source and
       drain strip on vtune, gates contacted at both ends
   * - vco_buffer
     - 77.8
     - 18.4
     - the input MIM against the spine, its bottom plate straight onto the first inverter's
       gate, the devices in two rows with one poly line for each gate
   * - vco_core
     - 4887.4
     - 552.1
     - the leaves above and vco_wiring, 46.6 um by 104.9 um

Pins of vco_core:

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Position (um)
   * - tankp, tankn
     - met4
     - (-11.2, 93.2) and (11.2, 93.2), the spines' upper ends
   * - outp, b2, en, b1, b0, vtune, outn
     - met4
     - x = -2.8, -2.0, -1.2, -0.4, 1.2, 2.0 and 2.8, on the bottom edge (y = -11.0)
   * - iref
     - met3
     - (23.9, -11.0)
   * - vdd, vss
     - met4
     - (-21.5, -10.7) and (21.5, -10.7)

The areas and wiring come from ``signoff run`` on each cell's configuration in the clean-clone
run named at the top. Each passes DRC in KLayout and Magic, LVS and extraction. vco_core's
extraction is flat, and its row holds tankp and tankn within 0.16% to 0.18% of each other
(447.7 fF and 446.9 fF at typical with en low and both nodes at 1.1 V). The macro's lines add
2.1 fF to tankp, 1.7 fF to tankn and 1.5 fF to ntail beyond what the leaves' own extractions
hold, which the top cell carries as cline_tankp, cline_tankn (2.1 fF each) and cline_ntail. The
drawings below are redrawn from the built GDS by ``make layout-plots``, and each prints the
commit of the layout scripts that made it.

.. image:: plots/vco_core.png

.. image:: plots/vco_pair.png

.. image:: plots/vco_tail.png

.. image:: plots/vco_bank.png

.. image:: plots/vco_varactor.png

.. image:: plots/vco_buffer.png

.. image:: plots/vco_wiring.png

Tuning curves and gain
----------------------

The curves below are from the model at every code and nine vtune points, with the whole
circuit at six points a corner as a check (``make sweeps`` on commit ab9b8fe, see the note
"Tuning sweeps of the behavioural model"). They are model figures, and the spot checks are
extracted. They predate the drawn varactor, buffers and macro and were not run again on them,
so the band they show sits up to 14 MHz from the one above.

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
     - 140 at 0.56 V
     - 142 at 0.30 V
     - 144 at 0.87 V
     - model
   * - Lowest Kvco (MHz/V)
     - code 111, top vtune step
     - 3
     - 1
     - 7
     - model
   * - Smallest overlap of adjacent codes (MHz)
     - vtune 0 V to vdd
     - 74.8
     - 58.7
     - 85.1
     - model
   * - Worst spot-check error (%)
     - codes 000, 011, 111 at vdd/4 and 3 vdd/4
     - -0.18
     - -0.17
     - -0.12
     - model against extracted

Supply pushing at typical, code 011 and vtune held at 0.9 V, is -101.2 MHz/V from the model and
-99.2 MHz/V from the transistors over 1.71 V to 1.89 V. With vtune at vdd/2 the model gives
-47.8 MHz/V, because the varactor then takes back about half of it.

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
  leaves the top edge at fast_hot_rchigh 56 MHz short of 2.52 GHz.
- The feed is the pair of lines from the tank pins to the coil ports. The top cell carries
  only their capacitance (cfeed_tankp and cfeed_tankn, 5 fF a node for 50 um of 2 um met5),
  because the model reads only elements to ground from it. The model bench adds their series
  inductance itself.
- Every quantity in the table lowers both edges as it grows. The top edge at fast_hot_rchigh
  keeps 42 MHz on the model, and any excess between the tank pins and the coils is
  paid from it. Alone, 28 fF more on each tank node, 3.1% more coil inductance,
  13% more port capacitance or 0.26 nH of feed a side uses it up.
- The bottom edge at slow_cold_rclow keeps 42 MHz on the model, and coils that come out
  lighter than assumed spend it. Alone, 3.4% less coil inductance or 19% less port
  capacitance uses it up.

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
     - 2.5618
     - 2.1723
     - 2.6331
     - 2.3179
   * - Band edge with coil B translated (GHz)
     - edge_EDGE_translated_ghz
     - 2.4645
     - 2.0898
     - 2.5292
     - 2.2271
   * - Coil inductance L, +1% (MHz)
     - d_coil_l_EDGE_mhz_pct
     - -13.32
     - -11.30
     - -14.26
     - -12.44
   * - Coil port capacitance Cp, +1 fF at every port of 310 fF (MHz)
     - d_coil_cp_EDGE_mhz_ff
     - -1.04
     - -0.63
     - -1.02
     - -0.71
   * - Wiring to ground, +1 fF on each tank node (MHz)
     - d_wire_c_EDGE_mhz_ff
     - -1.48
     - -0.90
     - -1.56
     - -1.06
   * - Feed inductance, +0.1 nH a side (MHz)
     - d_feed_l_EDGE_mhz_100ph
     - -15.97
     - -16.34
     - -17.17
     - -17.31
   * - Largest feed a side with the top edge at 2.52 GHz or above (nH)
     - feed_max_nh
     - 0.264
     -
     - at least 0.50
     -

The bottom edge only falls with the feed, so the top edge alone sets the largest feed. The
search for it stops at 0.5 nH a side, because a larger feed raises the amplitude past the pair
records of the model's harmonic pass, and at slow_cold_rclow the top edge is still above
2.52 GHz there. A negative figure would mean that the top edge is below 2.52 GHz with no feed
at all. The model's top edge at fast_hot_rchigh is 2.1 MHz below the transistors', so its
largest feed errs low.

Band edges with resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~

Sign-off extracts capacitance only. With every drawn leaf extracted with resistance as well,
the band rises, most at the top edge, because the gate and strip resistance puts part of the
pair's capacitance behind a resistor. Magic puts each device terminal at one point, so the rise
is pessimistic. The figures are from ``signoff sim benches/rc_edges.toml band_edges`` at the two
crossings, a design run outside CI on the working tree that became commit 30bcb56, against the
capacitance extraction of the clean-clone run.

.. list-table::
   :header-rows: 1

   * - Edge
     - Corner
     - Capacitance (GHz)
     - Resistance and capacitance (GHz)
     - Margin with resistance (MHz)
   * - Top, code 000 at vtune = vdd
     - fast_hot_rchigh
     - 2.5639
     - 2.5879
     - 67.9
   * - Bottom, code 111 at vtune = 0
     - slow_cold_rclow
     - 2.3185
     - 2.3386
     - 21.4

The bottom edge keeps 21.4 MHz with resistance against the 20 MHz target, and the top edge at
the same corner rises to 2.6835 GHz. At fast_hot_rchigh the bottom edge rises from 2.1737 GHz
to 2.1870 GHz.

Use
---

- Drive b2, b1 and b0 with full-swing logic. One code step is about 15 fF differential at
  typical on the extracted bank. A code step while the macro runs settles within 6 ns, but
  each step that turns a unit off stresses its hold devices for up to 1 ns (see "Changes while
  running"), so a band calibration should step the code as few times as it can.
- Place coil B as the mirror image of coil A, and keep the feed from the tank pins to the coil
  ports within the integration table's figures.
- vtune should be held inside 0 V to vdd. The varactor gain peaks below vdd/2 at typical
  (near 0.56 V) and slow_cold (near 0.3 V), and near 0.87 V at fast_hot, because it follows
  the tank common mode. Above about 1.35 V at typical it adds little tuning.
- Each output is sized for one flip-flop clock pin and a short wire. A larger load slows the
  edges and moves the duty cycle.
- With en low the reference path opens, the tail stops and both outputs rest at vss. The
  supply current in that state is in the table above.
- After en rises the outputs reach full swing together with the tank, within the start-up
  time above. The buffers need about 0.3 V of tank amplitude a side for 90% clock swing at
  slow_cold (review run, not committed), well below the swing the tank reaches.
