Datasheet: 2.4 GHz LC VCO
=========================

The vco macro is a complementary cross-coupled LC oscillator for SKY130 that covers 2.36 GHz
to 2.52 GHz at every corner, before trim. Coarse tuning is a 3-bit binary MIM bank and fine
tuning is a pair of inversion-mode NMOS varactors on vtune. Each tank node drives one divider
input through an AC-coupled inverter pair, so the outputs are rail-to-rail clocks.

The pair, the tail mirror and the bank are drawn by one gdstk script and simulated as Magic
extracts them, with capacitance only. The varactors and buffers are schematics with junction
areas. A Python behavioural model predicts the frequency, swing and phase noise from block
runs at each corner, and is held to the transistors by row model_agreement.

Each figure is marked with its source:

- extracted: the whole circuit on transistors with the pair, tail and bank extracted, from
  ``signoff run signoff/vco.toml`` on commit ab9b8fe, unless the row names another run;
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

Each row holds at every corner that it names. The worst figure and its corner are given.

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
     - 2.438 GHz
     - typical
     - extracted
   * - Lowest frequency over every code and vtune end, before trim
     - at most 2.36 GHz
     - 2.311 GHz
     - slow_cold_rclow
     - extracted
   * - Highest frequency over every code and vtune end, before trim
     - at least 2.52 GHz
     - 2.556 GHz
     - fast_hot_rchigh
     - extracted
   * - Smallest overlap of adjacent codes
     - at least 0
     - 59.0 MHz
     - slow_cold
     - extracted
   * - Divider clock swing at code 011
     - at least 90% of vdd
     - 101.3%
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
     - 0.88 mA
     - typical
     - extracted
   * - Small-signal loop gain, code 111, vtune = 0, 40 mismatch samples
     - at least 2
     - 2.92
     - slow_cold
     - extracted
   * - Model frequency against the transistors, codes 000 and 111
     - at most 1%
     - 0.21%
     - typical
     - model and extracted
   * - Phase noise at 1 MHz (stretch, estimate)
     - at most -110 dBc/Hz at typical
     - -121.1 dBc/Hz
     - typical
     - model
   * - Off bank unit's switch node beyond the rails (project row)
     - at most 100 mV at fast_hot
     - -191 mV
     - fast_hot
     - extracted
   * - Buffer bias settling after en (project row)
     - at most 50 ns
     - 21.5 ns
     - slow_cold
     - extracted

Every row is met, and signoff/pending is empty. signoff prints each whole-circuit row as "met
on the schematic", because the varactors, buffers and the bench's divider flip-flops are SPICE
netlists while the pair, tail and bank are extracted.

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
     - 2.438
     - 2.464
     - 2.413
     - 2.513
     - 2.366
   * - Lowest frequency (GHz)
     - every code and vtune end
     - 2.233
     - 2.233
     - 2.243
     - 2.311
     - 2.169
   * - Highest frequency (GHz)
     - every code and vtune end
     - 2.584
     - 2.612
     - 2.570
     - 2.627
     - 2.556
   * - Smallest overlap of adjacent codes (MHz)
     - vtune 0 V to vdd
     - 74.9
     - 59.0
     - 85.1
     - 74.2
     - 67.5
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
     - 103.8
     - 106.3
     - 101.3
     - 106.0
     - 101.6
   * - Clock duty cycle (%)
     - code 011, vtune = vdd/2, worse output
     - 50.9
     - 52.1
     - 49.9
     - 52.0
     - 50.0
   * - Start-up time (ns)
     - en edge to 90% swing from a 1 mV imbalance, worse of codes 000 and 111
     - 13.4
     - 15.9
     - 12.6
     - 14.7
     - 13.2
   * - Buffer bias settling (ns)
     - en edge until the first stage's input is within 10 mV of its output
     - 6.5
     - 21.5
     - 3.9
     - 14.4
     - 4.8
   * - Total current (mA)
     - vdd and iref, buffers included, worst code
     - 0.88
     - 0.75
     - 1.06
     - 0.75
     - 1.05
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
     - 166
     - 739
     - 153
     - 749
   * - Off unit's switch node beyond the rails (mV)
     - every code with an off unit and both vtune ends
     - -208
     - -223
     - -191
     - -277
     - -141

The loop gain at code 111 and vtune = 0 lies between 2.92 and 3.18 over 40 mismatch samples at
slow_cold. Two figures come from block benches on the schematics, before the core was drawn.
The supply current with en low is 0.014 uA at typical, 0.0001 uA at slow_cold and 2.1 uA at
fast_hot (``signoff sim signoff/vco.toml powerdown --corner CORNER`` on commit 82f87ab). The
input capacitance of one buffer is 7.5 fF at typical and 2.44 GHz (``buffer`` block bench,
cin_ff, same run). The other crossings of process, supply and temperature were run once outside
CI on the schematics, and their figures are in the note "Corner crossings".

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
of single cycles spread by at most 39 ppm, so the crossing interpolation is far inside the
0.1% band. The figures below are from ``signoff sim signoff/vco.toml running --corner
slow_cold`` and ``--corner fast_hot`` on commit e6eb035, with the pair, tail and bank extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
   * - Settling after a code step, worst step (ns)
     - at most 20
     - 6.18
     - 4.11
   * - Settling, 011 to 100 (ns)
     -
     - 4.92
     - 3.61
   * - Settling, 100 to 000 (ns)
     -
     - 0.82
     - 2.08
   * - Settling, 000 to 111 (ns)
     -
     - 6.18
     - 4.11
   * - Settling, 111 to 000 (ns)
     -
     - 1.68
     - 2.37
   * - Smallest cycle swing after a step (% of the code's final swing)
     -
     - 85.2
     - 98.9
   * - Restart to 90% swing after 50 ns with en low (ns)
     - at most 50
     - 7.31
     - 7.03
   * - Kick's own first peak at the restart (mV)
     - 1 mV within 10%
     - 1.02
     - 1.00
   * - Off unit's switch node beyond the rails while the code steps (mV)
     -
     - 723
     - 537

The restart takes about half the start-up time from the operating point, because 50 ns with en
low is too short for the tank's common mode to climb back. It is 0.91 V at the restart against
1.35 V at the operating point at slow_cold, and 1.70 V against 1.98 V at fast_hot, so the pair
has gain as soon as the tail conducts.

A unit that turns off starts with its switch nodes at ground, and its capacitors carry the
tank's swing onto them at once, so the first troughs after the step go 0.54 V (fast_hot) to
0.72 V (slow_cold) below ground. The nodes stay below -0.1 V for up to 1 ns, until the devices
on them have conducted enough charge to lift them to their off level (0.28 V to 1.40 V at
slow_cold). This is far beyond the 100 mV that row bank_switch_swing allows an off unit with
the code held, and it causes the swing's dip. No row judges it yet.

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
at codes 000 and 111 and vtune = 0, vdd/2 and vdd, at every corner. It runs on the extracted
pair, tail and bank. The worst of the six points at each corner is below.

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
     - 4.1
   * - slow_cold
     - -0.17
     - -0.06 to -0.56
     - 0.65
     - 4.5
   * - fast_hot
     - -0.14
     - -0.49 to -0.80
     - 0.74
     - 1.9
   * - slow_cold_rclow
     - -0.17
     - -0.19 to -0.57
     - 0.66
     - 4.6
   * - fast_hot_rchigh
     - -0.14
     - -0.36 to -0.79
     - 0.73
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
     - 2.4457, 2.4498
     - -0.17
     - 2.558, 2.570
     - 1.191, 1.194
   * - 000, vdd/2
     - 2.5447, 2.5500
     - -0.21
     - 2.586, 2.599
     - 1.187, 1.190
   * - 000, vdd
     - 2.5802, 2.5842
     - -0.16
     - 2.609, 2.620
     - 1.183, 1.187
   * - 111, 0
     - 2.2315, 2.2333
     - -0.08
     - 2.357, 2.361
     - 1.221, 1.222
   * - 111, vdd/2
     - 2.3057, 2.3081
     - -0.10
     - 2.379, 2.384
     - 1.218, 1.219
   * - 111, vdd
     - 2.3332, 2.3354
     - -0.10
     - 2.400, 2.404
     - 1.215, 1.216

The model's tank Q is 18.3 to 18.5, the loaded one-port differential Q of the coils, wires,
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
     - -121.1
     - 6.48
     - 1.64
     - 3.84
     - 18.4
     - 338
   * - slow_cold
     - -123.7
     - 4.96
     - 1.29
     - 2.67
     - 18.5
     - 375
   * - fast_hot
     - -119.2
     - 6.82
     - 1.97
     - 3.85
     - 18.4
     - 272
   * - slow_cold_rclow
     - -123.7
     - 4.98
     - 1.29
     - 2.69
     - 18.5
     - 373
   * - fast_hot_rchigh
     - -119.2
     - 6.79
     - 1.97
     - 3.82
     - 18.3
     - 273

The stretch row asks for -110 dBc/Hz at typical, and the estimate is 11 dB better. The tail's
noise at 2 f0 is most of F. A capacitor on the tail node or a tail filter would take most of
it away, and none has been designed because the row is met. The estimate leaves out flicker
noise, so it does not hold at offsets near the flicker corner.

Drawn core
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Extracted wiring (fF)
     - Drawing
   * - vco_pair
     - 599.5
     - 165.0
     - one NMOS row and one PMOS row, fingers in ABBA and BAAB order with a shorted dummy at each
       end, tank nodes mirrored about the vertical axis
   * - vco_tail
     - 537.6
     - 99.0
     - one row of 10 um fingers, four reference units among eighteen tail units symmetric about
       the centre, the enable switch beside the row
   * - vco_bank
     - 1665.4
     - 169.2
     - tankp and tankn MIM columns mirrored about the axis, the switches between them, the bit
       lines along the axis, the fixed pair at the top

The areas and wiring come from ``signoff run`` on signoff/vco_pair.toml, vco_tail.toml and
vco_bank.toml on commit c003ca3. Each passes DRC in KLayout and Magic, LVS and extraction.
The drawings below are redrawn from the built GDS by ``make layout-plots``, and each prints the
commit of the layout scripts that made it.

.. image:: plots/vco_pair.png

.. image:: plots/vco_tail.png

.. image:: plots/vco_bank.png

Tuning curves and gain
----------------------

The curves below are from the model at every code and nine vtune points, with the whole
circuit at six points a corner as a check (``make sweeps`` on commit ab9b8fe, see the note
"Tuning sweeps of the behavioural model"). They are model figures, and the spot checks are
extracted.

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
  leaves the top edge at fast_hot_rchigh 63 MHz short of 2.52 GHz.
- The feed is the pair of lines from the tank pins to the coil ports. The top cell carries
  only their capacitance (cwire_tankp and cwire_tankn, 30 fF a node), because the model
  reads only elements to ground from it. The model bench adds their series inductance itself.
- Every quantity in the table lowers both edges as it grows. The top edge at fast_hot_rchigh
  keeps 34 MHz on the model, and any excess between the tank pins and the coils is paid from
  it. Alone, 23 fF more on each tank node, 2.6% more coil inductance, 11% more port
  capacitance or 0.21 nH of feed a side uses it up.
- The bottom edge at slow_cold_rclow keeps 49 MHz, and coils that come out lighter than
  assumed spend it. Alone, 4.0% less coil inductance or 23% less port capacitance uses it up.

Each shift is for one step up from the macro as it stands, and shifts of a few steps can be
added. Each row is one figure that the model bench prints, with top or bottom in place of
EDGE. The figures come from ``signoff sim signoff/vco.toml model --corner fast_hot_rchigh``
and ``--corner slow_cold_rclow`` on commit 184c90b, after ``make layout``.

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
     - 2.5541
     - 2.1679
     - 2.6226
     - 2.3107
   * - Band edge with coil B translated (GHz)
     - edge_EDGE_translated_ghz
     - 2.4571
     - 2.0855
     - 2.5191
     - 2.2202
   * - Coil inductance L, +1% (MHz)
     - d_coil_l_EDGE_mhz_pct
     - -13.28
     - -11.27
     - -14.20
     - -12.40
   * - Coil port capacitance Cp, +1 fF at every port of 310 fF (MHz)
     - d_coil_cp_EDGE_mhz_ff
     - -1.03
     - -0.62
     - -1.00
     - -0.70
   * - Wiring to ground, +1 fF on each tank node (MHz)
     - d_wire_c_EDGE_mhz_ff
     - -1.46
     - -0.89
     - -1.54
     - -1.05
   * - Feed inductance, +0.1 nH a side (MHz)
     - d_feed_l_EDGE_mhz_100ph
     - -16.00
     - -16.34
     - -17.20
     - -17.30
   * - Largest feed a side with the top edge at 2.52 GHz or above (nH)
     - feed_max_nh
     - 0.214
     -
     - at least 0.30
     -

The bottom edge only falls with the feed, so the top edge alone sets the largest feed. The
search for it stops at 0.3 nH a side, because a larger feed raises the amplitude past the pair
records of the model's harmonic pass, and at slow_cold_rclow the top edge is still above
2.52 GHz there. A negative figure means that the top edge is below 2.52 GHz with no feed at
all. The model's top edge at fast_hot_rchigh is 2.1 MHz below the transistors', so its
largest feed errs low.

The varactor and buffers are still schematics, and their drawn wiring will replace the top
cell's 30 fF estimate on each tank node. These figures will be rerun then, and the two
commands above refill the table row by row.

Use
---

- Drive b2, b1 and b0 with full-swing logic, and set the code before en rises. One code step
  is about 15 fF differential at typical on the extracted bank.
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
