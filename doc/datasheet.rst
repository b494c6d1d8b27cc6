Datasheet: 2.4 GHz LC VCO
=========================

The vco macro is a complementary cross-coupled LC oscillator for SKY130 that covers 2.36 GHz
to 2.52 GHz at every corner, before trim. Coarse tuning is a 3-bit binary MIM bank and fine
tuning is a pair of inversion-mode NMOS varactors on vtune. Each tank node drives one divider
input through an AC-coupled inverter pair, so the outputs are rail-to-rail clocks.

The pair, the tail mirror and the bank are drawn by one gdstk script and simulated as Magic
extracts them, with capacitance only. The varactors and buffers are schematics with junction
areas. Unless a row says otherwise, every figure here is from ``signoff run signoff/vco.toml``
on commit c003ca3, on that extracted core.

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

The reference current is 100 uA, sourced into iref by a pfet_01v8 mirror outside the macro.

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

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Frequency (GHz)
     - code 011, vtune = vdd/2
     - 2.438
     - 2.464
     - 2.413
     - 2.36 to 2.52 at typical
   * - Lowest frequency (GHz)
     - every code and vtune end
     - 2.233
     - 2.233
     - 2.243
     - at most 2.36
   * - Highest frequency (GHz)
     - every code and vtune end
     - 2.584
     - 2.612
     - 2.570
     - at least 2.52
   * - Smallest overlap of adjacent codes (MHz)
     - vtune 0 V to vdd
     - 74.9
     - 59.0
     - 85.1
     - at least 0
   * - Differential tank swing (Vpp)
     - code 011, vtune = vdd/2
     - 2.50
     - 2.62
     - 2.26
     -
   * - Smallest differential tank swing (Vpp)
     - every code and vtune end
     - 2.36
     - 2.44
     - 2.16
     - at least 0.6
   * - Clock swing (% of vdd)
     - code 011, vtune = vdd/2
     - 103.8
     - 106.3
     - 101.3
     - at least 90
   * - Clock duty cycle (%)
     - code 011, vtune = vdd/2, worse output
     - 50.9
     - 52.1
     - 49.9
     -
   * - Start-up time (ns)
     - en edge to 90% swing from a 1 mV imbalance, worse of codes 000 and 111
     - 13.4
     - 15.9
     - 12.6
     - at most 50
   * - Buffer bias settling (ns)
     - en edge until the first stage's input is within 10 mV of its output
     - 6.5
     - 21.5
     - 3.9
     - at most 50
   * - Total current (mA)
     - vdd and iref, buffers included, worst code
     - 0.88
     - 0.75
     - 1.06
     - at most 4 at typical
   * - Reference current taken (uA)
     - code 011, vtune = vdd/2
     - 98.8
     - 97.9
     - 99.5
     -
   * - Loop gain
     - code 111, vtune = 0, 40 mismatch samples
     -
     - 2.92 to 3.18
     -
     - at least 2
   * - Tail headroom (mV)
     - mean tail node above the tail's knee, code 011
     - 439
     - 166
     - 739
     -
   * - Supply current with en low (uA)
     - operating point, powerdown bench, schematic on commit 82f87ab
     - 0.014
     - 0.0001
     - 2.1
     -

The two passive crossings, slow devices with low R and C and fast devices with high R and C,
are sign-off corners too, and they set the band edges: 2.311 GHz lowest and 2.556 GHz highest,
with 48.7 MHz and 36.2 MHz of margin. The README lists every row at all five corners.

The supply current with en low comes from ``signoff sim signoff/vco.toml powerdown --corner
CORNER`` on commit 82f87ab, before the core was drawn. The input capacitance of one buffer is 7.5 fF at typical and
2.44 GHz (``buffer`` block bench, cin_ff).

Phase noise and the agreement of the behavioural model are not measured yet, because the
model is not written. The other crossings of process, supply and temperature were run once
outside CI on the schematics, and their figures are in the note "Corner crossings".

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
commit of layout/core.py that made it.

.. image:: plots/vco_pair.png

.. image:: plots/vco_tail.png

.. image:: plots/vco_bank.png

Figures
-------

.. image:: plots/tuning_bands.png

Each bar is one bank code from vtune = 0 V (bottom) to vdd (top). The grey band is the
required 2.36 GHz to 2.52 GHz.

.. image:: plots/function_typical.png

.. image:: plots/startup.png

The three figures are redrawn by ``make plots RUN="..."`` from a sign-off run folder, and each
prints the run that made it.

Use
---

- Drive b2, b1 and b0 with full-swing logic, and set the code before en rises. One code step
  is about 15 fF differential at typical on the extracted bank.
- vtune should be held inside 0 V to vdd. The varactor gain is highest near vdd/2.
- Each output is sized for one flip-flop clock pin and a short wire. A larger load slows the
  edges and moves the duty cycle.
- With en low the reference path opens, the tail stops and both outputs rest at vss. The
  supply current in that state is in the table above.
- After en rises the outputs reach full swing together with the tank, within the start-up
  time above. The buffers need about 0.3 V of tank amplitude a side for 90% clock swing at
  slow_cold (review run, not committed), well below the swing the tank reaches.
