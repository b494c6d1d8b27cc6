Design notes
============

Each note below is a failure that a bench, a table or a sign-off check showed during the first
cut or the drawn core, with its cause and the fix that is now in the cells, the layout script or
the benches.

Tail mirror ratio lost to DIBL
------------------------------

- Seen: with the tail and reference devices at L = 0.15 um, the tail delivered 35% less
  than 4.5 times the reference at VDS = 0.3 V (gm/ID sweep of nfet_01v8 at typical).
- Cause: the reference diode sits at VDS = VGS, about 0.7 V, while the tail sits near 0.3 V.
  At the shortest length the drain-induced barrier lowering between those two drain
  voltages is large.
- Fix: both devices moved to L = 0.5 um, which loses 7% at the same point and keeps
  vdsat near 96 mV.

Loop gain below 2 at slow_cold
------------------------------

- Seen: with 60 um of pfet_01v8 and 10 um of nfet_01v8_lvt a side, the loop-gain bench gave
  1.94 at slow_cold with a lossless 250 fF stand-in for the bank, and 35 of 40 mismatch
  samples fell below 2. The tail node sat at 12 mV and the pair drew 74 uA instead of 450 uA.
- Cause: at ss and -40 C, VSG of the pfet plus VGS of the nfet take the whole 1.62 V supply
  at the balanced point, so the stack's own width sets the current and the tail is deep in
  triode. The tables give about 1.02 V plus 0.68 V even at 100 uA a side.
- First fix: both widths doubled (120 um and 20 um a side). The balanced current at slow_cold
  rose to 129 uA and the loop gain to 3.1 with the same lossless load. With the real bank,
  varactor, buffers and bench reference in place of the stand-in it fell back to 1.93, and
  40 mismatch samples gave 1.77 to 2.10.
- Second cause: the tail is in triode at slow_cold, so its on-resistance (41 mV at the
  balanced point) takes headroom from the stack.
- Fix: the tail and its reference doubled in area at the same density (18 and 4 fingers),
  and the pair widened to 150 um and 25 um a side. The nominal loop gain at slow_cold is 2.55,
  and 40 mismatch samples give 2.36 to 2.68. The pair's large-signal differential capacitance
  at typical rose from 71 fF to 182 fF, which the fixed MIM pair of the bank gives back.

Start-up kick read during its own pulse
---------------------------------------

- Seen: a 100 ps kick current left a first differential peak of 1.34 mV while the ringing
  that followed was 1.6 mV, so imbalance_mv did not describe the tank's state.
- Cause: the pulse lasted a quarter of the tank period, so the peak fell inside the pulse.
- Fix: the kick is now a 10 ps pulse with 5 ps edges, much shorter than the period, and the
  first peak is searched after the en edge's midpoint (1.05 ns), after the pulse has ended.

Divider clock short of the rails at slow_cold
---------------------------------------------

- Seen: with the replica first stage of the plan (pfet_01v8 over nfet_01v8_lvt over a copy of
  one tail finger) and an AC-coupled standard inverter after it, clock_swing_pct was 95.5% at
  typical and 90.3% at fast_hot but 24.4% at slow_cold. The replica's output swung only
  0.47 V there, and the output inverter's gate 0.40 V around 0.73 V.
- Cause: the replica's pull-down is held to its 50 uA tail, which charges its own output by
  only about 0.3 V in half a period. Behind it, VT of nfet_01v8 and pfet_01v8 add up to
  1.71 V at ss and -40 C (0.79 V and 0.92 V), more than the 1.62 V supply, so a standard
  inverter is nearly off at its own trip point and cannot regenerate a small swing.
- Fix: the replica is gone. The tank drives a 40 fF MIM into a self-biased inverter, held at
  its trip point by a long transmission gate, and a second inverter drives the clock pin.
  Both inverters use nfet_01v8_lvt and pfet_01v8_lvt (VT 0.65 V and 0.60 V at slow_cold),
  and the first one's pfet width centres the duty cycle. On commit 5598b92 the function
  bench gave 104.0%, 103.1% and 101.6% at typical, slow_cold and fast_hot, with duty_pct
  51.3%, 48.5% and 50.3%. Those figures predate the enable gating and the enable-switch fix
  of the later notes, and the README has the latest run. The buffer no longer needs nbias,
  so that port is dropped.
- The poly resistor that biased the earlier AC-coupled stage (res_xhigh_po, which can give a
  false operating point in ngspice) went with it.

Buffers drawing current with en low
-----------------------------------

- Seen: with en low and the tail off, the operating point of the whole circuit drew 0.37 mA
  at typical and 0.70 mA at fast_hot, and outp sat at 1.15 V. This was the operating point
  that benches/powerdown.spice now runs, taken on the buffer before this fix.
- Cause: a self-biased inverter sits at its own trip point whenever its input carries no
  signal, and its output holds the output inverter at the trip point too.
- Fix: en now opens the feedback transmission gate and a small nfet pulls the first
  inverter's input to vss, so out rests low. The powerdown bench now prints idd_off_ua of
  0.014 at typical and 2.1 at fast_hot, with both outputs within 1 mV of vss
  (``signoff sim signoff/vco.toml powerdown --corner CORNER``). In the function bench the clocks reach full swing as soon
  as the tank does (about 20 ns after en at slow_cold), so the bias of the first inverter
  does not hold them back.

Reference starved at slow_cold
------------------------------

- Seen: a review run of the reference pin at slow_cold found that the macro took only 50 uA
  of its 100 uA reference, and that the bench's pfet source sat in triode with the pin at
  1.48 V of 1.62 V. The tail ran at about half its design current, and the swing at slow_cold
  was still settling at 40 ns because nbias charged slowly.
- Cause: the enable switch sits in the reference's drain path with its source on nbias
  (0.68 V at slow_cold), so a 4 um nfet_01v8 (VTH 0.79 V there) had 0.94 V of VGS and was
  barely on. The 18-finger tail had been sized at slow_cold without looking at the pin.
- Fix: four 4 um nfet_01v8_lvt fingers (VTH 0.68 V at slow_cold). The pin now sits at 0.76 V
  at slow_cold, 0.67 V at typical and 0.62 V at fast_hot with 96 uA to 99 uA flowing 29 ns
  after en. At slow_cold the function bench now gives 2.61 Vpp and 0.74 mA (from 1.81 Vpp and
  0.46 mA), and the swing at code 111, vtune = 0 is the same at 40 ns and at 150 ns.
  The pin voltages and the settling come from a deck on the fixture that was not committed,
  and the function figures from ``signoff sim signoff/vco.toml function --corner slow_cold``
  on commit 4eb76d9.

Start-up bench driving the bit lines past vdd
---------------------------------------------

- Seen: the start-up bench set every bit parameter to the code itself, 0 and then 7, and the
  fixture drives a bit line to its parameter times vdd. At code 111 each bit line was driven
  to 7 vdd (12.6 V at typical) through its 1 kOhm resistor. The settled oscillation of that
  record was 2.24 Vpp at 2.330 GHz at typical, against 2.40 Vpp at 2.311 GHz with the bits
  at vdd.
- Cause: the deck's loop counter was used both as the code and as the value of each bit.
- Fix: the loop now counts a bit value of 0 and 1, sets all three bits to it and names the
  record by the code (0 or 7), so every bit line is driven to 0 or vdd. Code 111 sets
  startup_ns at both corners. It fell from 12.73 ns to 12.38 ns at typical and from
  16.38 ns to 15.93 ns at slow_cold (``signoff sim signoff/vco.toml startup --corner
  typical`` and ``--corner slow_cold``, on commit 91a8757 before and ca00f4b after).

Bank rail excursion judged at an assumed common mode
----------------------------------------------------

- Seen: the row bank_switch_swing was judged on a block bench that drove the bank from ideal
  sources at a common mode of 0.61 vdd and 0.45 vdd peak a side. In the tuning runs of the
  whole circuit the tank common mode lies between 0.726 vdd and 0.739 vdd at fast_hot.
- Cause: the block bench's drive was chosen before the whole circuit ran and was never
  compared with it.
- Fix: the tuning bench now saves vdd and the six switch nodes of the bank, and its
  measurement prints switch_excursion_mv, the largest excursion of an off unit's switch
  nodes past either rail over the settled window of every code at both vtune ends. The row
  takes that figure. The block bench is removed because nothing else used it, and every
  code that it ran is among the tuning runs.
- Result: at fast_hot the whole circuit gives -116.3 mV, with its peak at code 001 and
  vtune = 0 on sp2 and sn2 (1.864 V). The block bench gave -116.3 mV as well. At typical the
  whole circuit gives -133.5 mV, with its peak at code 000 and vtune = 0 on sp2 and sn2.
  At fast_hot the off units' switch nodes peak between 1.861 V and 1.864 V at every code and
  on the block bench alike, while their lowest level rises from 0.35 V on the block bench
  to between 0.84 V and 0.92 V in the whole circuit. The row figures come from ``signoff sim
  signoff/vco.toml tuning --corner fast_hot`` and ``--corner typical`` on commit ef44b94,
  and ``signoff sim signoff/vco.toml bank --corner fast_hot`` on commit ca00f4b. The peak
  nodes, levels and common modes were read from the same runs' records.

Band pulled down by the drawn pair's wiring
-------------------------------------------

- Seen: with the first drawing of the pair in the whole circuit, the function bench gave
  f_mid_ghz of 2.219 at typical against 2.442 on the schematic, below the 2.36 GHz limit.
  The pair_conductance bench read 248.5 fF of differential capacitance on the extracted pair
  against 147.9 fF on the schematic.
- Cause: Magic extracted 80.4 fF between tankp and tankn and about 66 fF from each to the
  other nets. The mutual part counts in full across the tank. Most of it came from met2 busses
  and gate rails 0.25 um apart along the 40 um PMOS row, and from 2 um met4 straps 0.5 um apart
  that lay over the other net's busses and met3 straps.
- First fix: the busses and rails were parted to 0.55 um to 0.95 um, the met4 straps made
  1.5 um wide and 2.25 um apart, and the met3 straps 0.5 um wide. On commit 02e74af the pair
  still held 62.1 fF between tankp and tankn, 50.5 fF from each to vdd, 7.7 fF to vss and
  6.3 fF to 6.8 fF to ntail, and read 229.6 fF differential. The function bench gave
  2.256 GHz at typical.
- Second cause: every wire still ran the full row. Each net had a bus and two gate rails
  along the PMOS row, met3 straps crossed the other net's rails, met4 tank straps ran over
  both rows, and met1 covered every source and drain strip beside the gates and the vdd strips.
  The tank's circulating current does not pass through the pair, so none of those widths were
  needed.
- Fix: each half of a row now has one 0.34 um met2 bus per net over its diffusion, and the
  two nets' busses change sides at the axis in one small met2 and met3 crossing per row.
  A gate pad at the end beside its net's bus is tied to it by a 0.14 um stub, and the far
  pad of a PMOS gate by a 0.14 um met2 jumper to the neighbouring drain of its net. In the
  PMOS row the stubs and jumpers climb over source strips, and no strip carries two nets.
  Only the top stub of the group next to the axis in each half drops straight to its bus on
  met3. The NMOS gates now have a bar at both ends and are tied only at the end beside their
  bus, so they are still contacted at one end. The strips are li except under the busses and
  at the sources' rail end. A 2 um met4 landing at each end of the cell is the only wide tank
  metal. The pair now holds 23.5 fF between tankp and tankn, 22.7 fF
  from each to vdd, 3.7 fF to vss and 3.4 fF to ntail (53.3 fF and 53.2 fF in all on tankp
  and tankn). It reads 173.1 fF differential at typical and takes 599.5 um2.

The figures after the fix come from commit 3069741:

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``signoff run signoff/vco_pair.toml``
     - SIGNOFF PASS, 122.0 fF of wiring, c_diff_ff 173.1 at typical
   * - ``signoff sim signoff/vco.toml function --corner typical``
     - f_mid_ghz 2.378
   * - ``signoff sim signoff/vco.toml loopgain --corner slow_cold``
     - loop_gain 2.86 to 3.10 over 40 mismatch samples

The band now meets the 2.36 GHz limit at typical with 18 MHz to spare, and its centre still
sits 64 MHz below the schematic's. An extraction of the two rows with no wiring and every
gate pad labelled by its net (a deck that was not committed) gave 9.4 fF between tankp and
tankn, so most of what remains is the devices' own gate to drain fringe and the jumpers at
the far gate ends.

Bank Q under 40 at slow_cold
----------------------------

- Seen: with the fixed MIM pair at 3.6 um, the bank_cap bench gave q111 of 39.5 at slow_cold on
  the schematic with its bottom-plate estimates, below the 40 of bank_q111 (``signoff sim
  signoff/vco_bank.toml bank_cap --corner slow_cold --schematic`` on commit 0d41c06). The first
  drawn bank gave 37.9 at slow_cold and 43.4 at typical on its extracted netlist (the same
  command without ``--schematic`` on commit 6936497).
- Cause: with less fixed capacitance, more of the bank's capacitance at code 111 sits behind
  the switches. The extraction adds 2.2 fF to 2.7 fF from the tank node to the bottom plate of
  every unit, of which 1.5 fF is the fringe between the plates that Magic gives a lone 4 um
  MIM. That capacitance is in parallel with the MIM, so its current also flows in the switch.
  At slow_cold the switch's gate has 1.62 V against a VTH of 0.79 V for nfet_01v8.
- Fix: the switch is now nfet_01v8_lvt of the same size (VTH 0.68 V at slow_cold). The
  extracted bank gives q111 of 41.7 at slow_cold, 45.6 at typical and 52.7 at fast_hot on
  commit 59c7cc1. Its code-000 capacitance falls by 0.7 fF to 1.2 fF and its step changes by
  under 0.2 fF.

Band pulled further down by the drawn bank
------------------------------------------

- Seen: with the bank drawn as well as the rewired pair, the function bench gives f_mid_ghz of
  2.347 at typical, against 2.393 with the bank's schematic (the same configuration without the
  bank's cell entry), so function_typical fails by 13 MHz. The tuning bench covers 2.163 GHz to
  2.476 GHz at typical, so tuning_high fails too (``signoff sim signoff/vco.toml function
  --corner typical`` and ``signoff sim signoff/vco.toml tuning --corner typical`` on commit
  08481d6).
- Cause: the bank_cap bench reads 93.4 fF at code 000 and 196.0 fF at code 111 on the extracted
  bank at typical, against 71.1 fF and 177.7 fF on its schematic. Each tank node has 10.8 fF of
  wiring to ground and 3.7 fF to the other, Magic gives a 4 um MIM 1.5 fF between its plates,
  and each switch node has 2.7 fF to 3.0 fF to ground for every unit, against the 0.93 fF a
  plate that the schematic used to estimate.
- Fix: the fixed pair is trimmed on the extracted whole circuit, in the schematic and in
  layout/core.py (FIXED_MIM) together. On commit 4d1d74f, with the pair, tail and bank drawn,
  the function bench gave 2.347 GHz at typical with the pair at 3.6 um, 2.411 GHz at 2.6 um and
  2.422 GHz at 2.4 um. The band edges at the passive crossings decide the size, so the tuning
  bench ran at slow_cold_rclow and fast_hot_rchigh on copies of that commit with the pair
  changed:

  ===========  ====================================  ====================================
  Fixed pair   Lowest frequency, slow_cold_rclow     Highest frequency, fast_hot_rchigh
  ===========  ====================================  ====================================
  2.4 um       2.3046 GHz                            2.5272 GHz
  1.9 um       2.3226 GHz                            2.5598 GHz
  1.8 um       2.3257 GHz                            2.5656 GHz
  ===========  ====================================  ====================================

  1.9 um leaves 37 MHz and 40 MHz at the two edges and is committed in 4b867cd.

Band edges near 10 MHz at the passive crossings
-----------------------------------------------

- Seen: the crossing runs on commit fd3f1cb left 10.4 MHz between the lowest frequency and
  2.36 GHz with slow devices and low MIM capacitance, and 11.4 MHz above 2.52 GHz with fast
  devices and high MIM capacitance (see "Corner crossings"). The drawn core adds fixed wiring
  capacitance, which the fixed pair can give back but which cannot widen the band.
- Cause: the varactor's span sets the band's margin at both ends at once, because the bank
  step is fixed by the overlap of adjacent codes.
- Fix: the varactor has twelve 4 um fingers a side instead of nine, and the fixed pair shrank
  from 4 um to 3.6 um to hold the centre. On the schematics of commit 8cb5744 the tuning bench
  gave 2.3379 GHz at slow devices with low MIM capacitance and 2.5581 GHz at fast devices with
  high MIM capacitance (22 MHz and 38 MHz of margin), with 57.9 MHz of overlap at slow_cold and
  a loop gain of 3.20 at slow_cold on the nominal devices.

Bank Q row counting the fixed pair
----------------------------------

- Seen: after the trim to 1.9 um the bank's own configuration gave q111 of 33.0 at slow_cold
  against its first row of at least 40, although the bank had not changed.
- Cause: the fixed pair is a lossless capacitance in parallel with the switched units, so the
  bank's Q falls when the band trim takes capacitance out of it. Its loss conductance at code
  111 is 83.0 uS at slow_cold with the pair at 3.6 um and at 1.9 um alike.
- Fix: the bank's row bounds its loss conductance at code 111 (g111_us, at most 100 uS, about
  a sixth of the 588 uS that the pair cancels at code 111). The Q row had not landed. q111 is
  still printed by the bank_cap bench.

Fixed pair's met4 stub narrower than the rule
---------------------------------------------

- Seen: with the fixed pair at 1.9 um, KLayout and Magic found met4 narrower than 0.3 um where
  the stub that joins the other bottom plate meets a top plate (``signoff run
  signoff/vco_bank.toml`` on the trim's working tree).
- Cause: the stub ended at the top plate's edge, and a small plate meets the stub's band over
  only 0.26 um.
- Fix: the stub runs to the plate's centre, so the two overlap over the band's full height.

Start-up imbalance from the bank's bit edges
--------------------------------------------

- Seen: with the drawn bank, the startup bench printed imbalance_mv of 3.5 at code 111 and no
  startup_ns, because the first peak after the kick was not within 10% of 1 mV (``signoff run
  signoff/vco.toml`` on commit 4b867cd).
- Cause: the fixture raised the bit lines at 0.1 ns, 0.9 ns before en. The drawn bank couples
  the bit lines and their inverted copies slightly unequally into tankp and tankn (0.27 fF
  against 0.03 fF for b0_inv), so the switching left the tank ringing at about 5 mV when en
  rose. The schematic had no such coupling.
- Fix: the fixture holds the code and vtune at their levels from the operating point, as they
  are set before en in use. The same bench then gave imbalance_mv of 1.000 and 13.36 ns at
  typical (``signoff sim signoff/vco.toml startup --corner typical`` on commit 34a40ec).

Pair's strips and gates in series with every finger
---------------------------------------------------

- Seen: the sign-off extraction is capacitance only. With ``parasitics = "rc"`` on the three
  drawn cells, each tank-side finger terminal of the pair had about 100 ohm from its drain and
  about 500 ohm from its gate to the port (first table below). Against the capacitance-only
  extraction the loop gain at slow_cold fell by about 0.75, and at fast_hot_rchigh, code 000
  and vtune = vdd, the swing fell by 0.57 Vpp and the frequency rose by 1.6% (second table).
- Cause: the source and drain strips were li alone except under the busses and at the
  sources' rail end, so up to 3 um of li lay between a finger and its bus. Each NMOS gate was
  tied at the end beside its bus only. Magic lumps each terminal at one point, so the figures
  overstate the distributed resistance, but the li was real.
- Fix: every source and drain strip of both rows now has met1 and mcons along its whole
  width. The NMOS busses moved 0.58 um in from the diffusion's ends as in the PMOS row, so the
  far NMOS gate pads are tied by met2 jumpers to a neighbouring drain of their net, and every
  NMOS gate is contacted at both ends.

The resistance from a finger terminal to its port, from ``signoff extract`` on the copy with
"rc":

==============  ==============  ==============
Terminal        Before          After
==============  ==============  ==============
NMOS drain      93 to 101 ohm   49 to 57 ohm
NMOS gate       539 to 547 ohm  352 to 362 ohm
NMOS source     36 to 73 ohm    16 to 31 ohm
PMOS drain      114 to 135 ohm  76 to 97 ohm
PMOS gate       429 to 450 ohm  396 to 416 ohm
PMOS source     64 to 129 ohm   33 to 66 ohm
==============  ==============  ==============

Magic's rules count 585 ohm for each p+ licon, 185 ohm for each n+ licon and 152 ohm for each
poly licon, and they lump the poly of each gate finger at one point. Those account for much of
what remains. The PMOS gate figure hardly changed, because those gates already had both ends
tied.

The metal costs capacitance. The extracted pair now holds 29.0 fF between tankp and tankn
(23.4 fF before), 38.5 fF from each tank node to vdd (22.7 fF), 3.7 fF and 3.8 fF to vss
(unchanged) and 6.3 fF to ntail (3.4 fF). That is 77.3 fF and 77.5 fF in all on tankn and
tankp (53.2 fF and 53.3 fF), and wiring_fF rises from 122.0 to 165.0. Most of the increase is
met1 beside met1 between the drain strips and the vdd source strips. Leaving the sources in li
saved capacitance to vdd but added about as much between tankp and tankn, because the source
met1 screens each drain strip from the next drain of the other net. The differential
capacitance of the pair at typical rose from 173.1 fF to 187.9 fF.

========================================  ============  ============  ============  ============
Figure                                    c, before     rc, before    c, after      rc, after
========================================  ============  ============  ============  ============
loop_gain at slow_cold, 40 samples        2.93 to 3.18  2.19 to 2.42  2.89 to 3.14  2.27 to 2.50
Code 000, vtune = vdd, fast_hot_rchigh    2.5598 GHz    2.6017 GHz    2.5167 GHz    2.5570 GHz
Swing there                               2.356 Vpp     1.785 Vpp     2.339 Vpp     1.819 Vpp
========================================  ============  ============  ============  ============

The "c" figures come from ``signoff sim signoff/vco.toml loopgain --corner slow_cold -j 1``
and ``signoff sim signoff/vco.toml tuning --corner fast_hot_rchigh -j 1``, and the "rc"
figures from the same commands on a copy of signoff/vco.toml with ``parasitics = "rc"`` on the
pair, tail and bank, which is not committed. Before is commit 14fff57 and after is 17da803,
both with the fixed pair at 1.9 um. The "rc" tuning run after the change ran past the 30
minutes that signoff allows, so its code 000 figures were read from that run's finished record
with the tuning measurement of lcvco.measure. The capacitances come from ``signoff run
signoff/vco_pair.toml`` and from the pair_conductance bench at typical on the same commits.

The loop gain with "rc" rose by only 0.07, and the fall from "c" to "rc" is still about 0.6.
The swing with "rc" at fast_hot_rchigh rose by only 34 mV.
A resistance R in series with a capacitance C is a conductance of about (2 pi f C)^2 R across
the tank. With about 6 fF of gate a finger, that estimate puts most of the loss in the PMOS
gates (80 fingers a side at about 400 ohm) and a few percent in the NMOS gates. A PMOS finger
tied at both ends has about 100 ohm of distributed gate resistance, so the "rc" figures are
pessimistic. Shorter PMOS fingers would cut that loss but lengthen the row, and were not
tried.

The added capacitance pulled the band down by 43 MHz at fast_hot_rchigh, where the highest
frequency fell below the 2.52 GHz limit. The fixed pair of the bank was trimmed again with
``signoff sim signoff/vco.toml tuning --corner slow_cold_rclow -j 1`` and ``--corner
fast_hot_rchigh``:

===========  ====================================  ====================================
Fixed pair   Lowest frequency, slow_cold_rclow     Highest frequency, fast_hot_rchigh
===========  ====================================  ====================================
1.9 um       2.2907 GHz                            2.5167 GHz
1.4 um       2.3045 GHz                            2.5422 GHz
===========  ====================================  ====================================

Below 1.4 um the bank's drawing no longer joins each fixed cap's bottom plate to its met3
band, and ``signoff extract signoff/vco_bank.toml`` reported the plates as nets of their own
at 1.1 um, 1.2 um, 1.3 um and 1.35 um. The pair is therefore at 1.4 um (commit a1b0fb7), which
leaves 55.5 MHz below 2.36 GHz and 22.2 MHz above 2.52 GHz. The margins are not balanced.
From 1.9 um to 1.4 um the lowest frequency rose by only 13.8 MHz against 25.5 MHz for the
highest, so balancing them with the fixed pair alone would take a pair well under 1.4 um,
which the bank's drawing does not join.

Fixed pair's plates not joined below 1.4 um
-------------------------------------------

- Seen: at a fixed pair under 1.4 um, LVS of the bank found each fixed cap's bottom plate as a
  net of its own, so the band could not be balanced after the pair's strip metal (see the note
  above).
- Cause: each bottom plate crosses the axis in a met3 band 0.5 um to 1.3 um from the pair's
  middle. Below 1.4 um the band no longer overlaps the cap's own met3 plate.
- Fix: the bands run 0.15 um to 0.75 um from the middle, so the kit's smallest MIM (1.0 um)
  still joins. The drawing passes DRC, LVS and extraction at 1.0 um, 1.2 um and 1.4 um
  (``signoff run signoff/vco_bank.toml --only drc,lvs,pex`` on copies of commit 0749890 with
  the pair changed). The tuning bench at the two passive crossings gave:

  ===========  ====================================  ====================================
  Fixed pair   Lowest frequency, slow_cold_rclow     Highest frequency, fast_hot_rchigh
  ===========  ====================================  ====================================
  1.2 um       2.3075 GHz                            2.5488 GHz
  1.0 um       2.3113 GHz                            2.5562 GHz
  ===========  ====================================  ====================================

  The pair is at 1.0 um (commit c003ca3), which leaves 48.7 MHz and 36.2 MHz at the two edges.
  No trim is left in the fixed pair, so a later change that adds capacitance to the tank must
  take it from the varactor or the bank units.

Harmonic pull a third of its size
---------------------------------

- Seen: the first model corrected f0 for the tank's harmonics with the sum of the harmonics'
  reactive powers, which gave -0.16% to -0.42% over the corners and a worst agreement of 0.66%
  at fast_hot (``signoff sim signoff/vco.toml model`` at every corner on commit 9f18432). A
  model test then solved a van der Pol oscillator (a cubic conductance across an ideal LC) and
  integrated the same circuit step by step. The integration was pulled by -eps^2/16 (-0.249%
  at eps = 0.2), the model by a third of that.
- Cause: for a conductance that depends only on the voltage, the average of i dv/dt is zero,
  so each harmonic's reactive power counts n times. The review's estimate of about 0.2% at
  typical used the unweighted sum. Recomputed from the same runs' records with each term
  weighted by n, the pull grew to about 0.8% and the model read up to 1.5% low at fast_hot,
  because the pair is not a pure conductance. About 220 fF of its capacitance is nonlinear,
  and the sum has no term for that.
- Fix: the model balances the fundamental only, and runs the pair and the blocks a second time
  with the harmonics that the first balance predicts in the drive (V_n = -I_n / Y(n f0), the
  pair's harmonic current into the model's own tank). The pair's fundamental current under that
  drive carries the pull, whatever the mix of conductance and capacitance. The van der Pol
  test holds this method to the integration.

Pair's capacitance read with a floating common mode
---------------------------------------------------

- Seen: with the harmonic drive of the note above, the model read 1.13% low at fast_hot
  (working copy after commit 7a30eee, not committed). A whole-circuit run with a 0 V meter
  between the tank and each block, at code 000 and vtune = vdd (a scratch deck, not committed),
  gave the coils, bank, varactor and buffers within 0.05 fF of the model's own figures. Only
  the pair differed: 215.7 fF at typical and 224.0 fF at fast_hot in the circuit, 219.7 fF and
  232.6 fF in the model's pair run.
- Cause: the pair run drove a floating source across the pair alone, so nothing but the
  pair's own capacitance held the tank's common mode at 2 f0. The common mode swung 0.7% of
  the fundamental at typical and 2.9% at fast_hot, against 0.4% and 1.0% in the circuit, and
  the pair's capacitance follows it.
- Fix: the pair run puts the coils and the top cell's wire loads on the driven nodes and reads
  the pair through meters on its own pins. With a sine drive it then gave 213.5 fF and 220.2 fF.
  The model's worst error fell to 0.21% at typical, 0.14% at fast_hot and 0.17% at slow_cold,
  with the swings within 0.8% and the common modes within 5 mV of the circuit's
  (``signoff sim signoff/vco.toml model --corner typical,fast_hot,slow_cold`` on commit
  2fe1848).

Model flipping between two frequencies
--------------------------------------

- Seen: ``make sweeps`` on commit ec41bf3 stopped at fast_hot, code 001 and vtune = vdd/8, with
  "frequency and amplitude did not settle in 40 iterations". The iterations alternated between
  2.4207 GHz at 1.1511 V and 2.4185 GHz at 1.1500 V.
- Cause: the pair curve was a quadratic through the three records nearest the amplitude. At
  1.15 V, halfway between the records at 1.0 V and 1.3 V, the nearest three change, and the
  pair's capacitance jumped there by about 1 fF. Each amplitude on one side gave a frequency
  whose balance lay on the other side.
- Fix: the curve is the polynomial through every record of the run (four in the survey and the
  refined pass, three in the harmonic pass), which is smooth between them. The same point then
  settles at 2.4196 GHz and 1.1505 V, and test_pair_curve_is_continuous_between_records holds
  the curve to it.

Start-up kick sized on the sum with the en edge
-----------------------------------------------

- Seen: the start-up bench over 20 mismatch samples at slow_cold (``signoff sim
  signoff/vco.toml startup_sampled --corner slow_cold`` on the working tree that became
  7621adc) printed no start-up time in 3 samples. Their first peaks read 0.39 to 0.43 mV
  against the 1 mV target, although every probe run had been brought to 1 mV.
- Cause: under mismatch the en edge couples a differential step of its own into the tank, up
  to 0.34 mV. The first attempt sized the kick by three secant steps on the largest value of the
  sum of both parts, but the measurement takes the first local extremum after en, and the en
  edge's own ring put a kink of 0.43 mV on the rising flank before the kick's peak.
- Fix: a probe with no kick records the en edge's part, and a probe with a 160 uA kick is
  linearized onto the same time grid and the edge's part subtracted, so the kick is sized on its
  own part. The measurement subtracts the recorded edge part from the main run in the same way
  before it reads the first peak, and prints the edge's part as edge_mv. All 20 samples then
  left from 0.9995 to 1.001 mV and started in 14.0 to 16.4 ns.

Buffer input capacitance from the drawn gate node
-------------------------------------------------

- Seen: the first drawing of the buffer read cin_ff = 10.64 fF at typical on the buffer bench,
  against 7.48 fF on the schematic. Magic gave the gate node 0.48 fF to en and 0.71 fF to enb.
- Cause: the gate node ran on a met2 track beside the en and enb tracks, all under the MIM's
  bottom plate, and Magic's fringe from met2 up to met3 is about three times that from li.
- Fix: en and enb moved onto li, and the plate drops straight onto the shared strip of the
  clamp and the pass gates just below the capm, with a met3 tab to the first inverter. On
  commit 0e4589a the bench reads 10.31 fF. The rest is the 4.7 um plate's own fringe, the spine
  and the first inverter's gate line, 2.8 fF a tank node above the schematic. The schematic's
  estimated bottom plate (1.0 fF) was removed, because LVS refuses an ideal capacitor and the
  extraction now carries the plate.

Band edges on the extracted macro
---------------------------------

- Seen: with the varactor and the buffers drawn and extracted, and the top cell still holding
  30 fF a tank node for the wiring between the cells, the tuning bench left 17.8 MHz above
  2.52 GHz at fast_hot_rchigh and 61.7 MHz below 2.36 GHz at slow_cold_rclow (``signoff sim
  signoff/vco.toml tuning`` at both crossings on commit c3c1c64). The drawn varactor added
  4.9 fF and the drawn buffers 2.8 fF a tank node of wiring that the schematics lacked.
- Cause: the band's position was set with the wiring estimate, and every femtofarad a tank
  node costs about 0.1% of frequency. With resistance extracted the band rises by 15 to
  66 MHz, most at the top edge, so the bottom edge needs the most room on that extraction.
- First attempt: the assembled macro (commit 3714f66) measured what its lines add beside the
  leaves' own extractions, 2.1 fF on tankp, 1.7 fF on tankn and 1.5 fF on ntail, which replaced
  the 30 fF and 5 fF estimates. A feed of 5 fF a side to the coil ports was added. The edges
  kept 49.5 MHz at the top and 38.7 MHz at the bottom (commit ab746b5), short of 40 MHz at the
  bottom.
- Second attempt: the fixed MIM pair grew from 1.0 um to 1.15 um, 2 x 0.7 fF more across the
  tank, which moves the band down by about 4 MHz. The edges keep 43.9 MHz at the top and
  41.5 MHz at the bottom on the capacitance extraction, and 67.9 MHz and 21.4 MHz with
  resistance extracted (``signoff sim benches/rc_edges.toml band_edges`` at both crossings),
  on the working tree that became commit 30bcb56.

Tank spine split at the bank's top
----------------------------------

- Seen: the first LVS of vco_core found tankp and tankn each split into two nets, and both DRC
  decks reported met4 spacing at y = 81.3 um.
- Cause: the bank's spines stopped at the fixed pair's plate, 0.05 um below the bank's bounding
  box, which ends at the upper band's met4 stub. The varactor placed on that box left a gap.
- Fix: the bank's spines run from the bottom to the top of its bounding box. That also closes
  the 4.1 um that the spines lacked over the bit inverters, where the pair's spines now meet
  them.

Macro's lines below the met3 area rule
--------------------------------------

- Seen: both DRC decks reported met3 minimum area (0.24 um2) at the via stacks of the macro's
  lines to the pin edge.
- Fix: the stacks are 0.7 um long (0.36 um wide at the buffer outputs), and the landing on the
  buffers' 0.28 um en bus reaches past the bus.

Outermost line taking the tank's fringe field
---------------------------------------------

- Seen: the outermost of the macro's lines on each side coupled about 2 fF to the tank node
  on its side (2.08 fF from outp to tankp at x = -2.8 um, 2.44 fF at x = -3.5 um). With en
  moved outside it, en took the coupling instead.
- Cause: the lines sit between the tank spines and the axis, and the outermost one ends the
  spine's fringe field that would otherwise reach vss.
- Fix: none beyond keeping the lines straight. Moving the four through-lines within 1.4 um of
  the axis over the bank halved the outermost coupling but lowered the total on tankp by only
  0.16 fF, so the simpler straight tracks were kept and the top cell carries what they add.

Switch nodes below ground when a unit turns off
-----------------------------------------------

- Seen: on the running bench (commit e6eb035), every unit that turns off while the macro runs
  takes its switch nodes below ground. At slow_cold sp1 reaches -0.72 V 0.2 ns after the step
  from 011 to 100, and at fast_hot sp2 reaches -0.54 V after 111 to 000. They stay below
  -0.1 V for up to 1.0 ns and 0.4 ns, and the swing dips to 85% of its final value at
  slow_cold. With the code held, the same nodes stay more than 190 mV inside the rails.
- Cause: an on unit holds its switch nodes at ground through the switch and the pull-downs,
  which open within about 100 ps when the bit falls. The MIMs then carry the tank's swing onto
  nodes whose mean is still 0 V. The holds need several cycles to lift each node by about
  0.9 V (about 30 fC), so the first troughs are stopped only by the junctions on the nodes.
  The tuning bench sets the code before the operating point, so it never sees the step.
- Fix: not built yet, and listed in signoff/pending. The plan is to drive the pull-downs from
  the bit as now and the switch from a copy delayed by about 1 ns, so that the closed switch
  shunts the differential swing while the holds lift both nodes together. Turn-on is delayed
  by the same amount, far inside the 20 ns of row code_settle.

Model's harmonic records too narrow for a changed tank
------------------------------------------------------

- Seen: with the integration figures added to the model bench, a translated coil B or more
  than about 0.4 nH of feed a side stopped the re-solved balance, because the amplitude left
  the range of the pair records (development runs of ``signoff sim signoff/vco.toml model`` at
  every corner, on working trees before commit 184c90b that were not committed as run).
- Cause: the harmonic pass recorded the pair at 0.94, 1.0 and 1.06 of the refined amplitude,
  but its own balance lands 2.6% to 3.3% above the middle, which left 1.0% to 1.4% of headroom
  above it.
- Fix: the harmonic pass records the pair at 0.97, 1.03 and 1.09 of the refined amplitude,
  centred where the balance lands, and the feed search runs to 0.5 nH a side. On commit cc1257a
  model_agreement stayed at 0.21% or better at every corner, and every changed tank solved.

Clock swing on the flat macro with resistance
---------------------------------------------

- Seen: on vco_core extracted whole with resistance (``signoff sim signoff/vco_flat.toml
  flat_function --corner slow_cold``, the bench of commit 4f08eee on the layout of 5338d74)
  the clock swing was 60.5% on outp and 58.6% on outn, with a duty cycle of 67.6%. The output
  inverter's drains stopped at 0.54 V and 1.52 V, while its supply moved by under 40 mV and
  mid swung from about 0.27 V to 1.28 V, as on the leaves.
- Cause: between the output devices' drains and the pin the flat extraction holds 216 Ohm to
  221 Ohm from each drain to one node that carries the line's whole capacitance, then 20.8 Ohm
  of met4 to the pin. That resistance is not the cause. With those resistors shorted the drains
  still stopped at 0.53 V and 1.52 V, while with the line's capacitance on outp and outn taken
  out they reached 0.02 V and 1.67 V (development runs of that deck, 30 ns, not committed). The
  output inverter was slew limited. With mid swinging only about 1 V, neither output device saw
  full drive, and the output was a triangle that turned round before either rail. Each
  femtofarad then cost several percent of swing. One buffer extracted with resistance, on a
  2.5 GHz sine from 0.41 V to 1.55 V like the slow_cold tank node and loaded by the divider pin
  and 10 fF, swung 100.5%, 77.5% and 66.7% with 0, 10 fF and 15 fF more (a development deck,
  not committed). The flat macro's lines added about 15 fF to outp (4.1 fF of it to b2, 4.0 fF
  to en) and 17 fF to outn (9.4 fF to vtune).
- Fix: the first inverter is twice as wide (2 um and 4.5 um, the same ratio and trip point), so
  mid swings from 0.24 V to 1.44 V at slow_cold in the same deck. The output inverter is
  2.5 um and 7.5 um. The clock lines moved to the outer tracks at 3.4 um from the axis and
  vtune to 0.4 um, between b1 and b0, which cut outn to vtune from 9.4 fF to 2.2 fF, outp to b2
  from 4.1 fF to 2.2 fF and outp to en from 4.0 fF to 3.0 fF (cells/vco_lines.spice). The
  same deck then swings 102.8% and 99.9% with 10 fF and 15 fF more.
- Result: on the flat macro with resistance the clock swing is 98.4% at typical, 99.5% at
  slow_cold and 94.3% at fast_hot, and on the leaves joined by name with the macro's lines in
  the top cell 100.9% to 106.1% at the five corners of signoff/vco.toml (commit 7a929b2).
- Cost: the wider first inverter takes 14.2 fF from each tank node against 10.3 fF before
  (buffer bench cin_ff at typical), which lowers the band by about 0.2%, and the two buffers
  draw 0.48 mA against 0.31 mA at typical. outn still couples 2.2 fF to vtune and 1.2 fF to b0.

Varactor channel loss
---------------------

The kit's MOS cards are quasi-static, so the varactor's channel carries no resistance in any
run, and the varactor bench reads a Q of 600 to 2850. An inversion-mode varactor at
L = 0.35 um has tens to about a hundred. The top cell therefore carries an estimate of the
channel's loss, ``rloss_varactor``, 19.5 kOhm between tankp and tankn. A resistor from each
node to vss would draw DC through the PMOS pair, so it sits across the tank. The loop-gain
deck repeats it, and the model reads it with the other elements of the top cell.

The estimate comes from one finger of the varactor (nfet_01v8_lvt, 4 um by 0.35 um) with its
source and drain tied at vtune, swept in gate voltage at every vtune from 0 to vdd in 20 mV
steps (benches/varactor_loss.spice, run with ``signoff sim benches/varactor_loss.toml
varactor_loss`` on the kit's models at each corner):

- At each point the kit gives the channel conductance gds at VDS = 0 and the gate-to-channel
  capacitance C = -(cgs + cgd), which holds no overlap.
- A channel fed from both source and drain acts as R/12 in series with C, with R = 1/gds.
  At 2.44 GHz that is a parallel conductance of w^2 C^2 (R/12) / (1 + (w C R/12)^2).
- Twelve fingers a side in parallel, and the two sides in series through vtune, give six
  fingers' worth across the tank.
- The channel dissipates (R/12) C^2 (dv/dt)^2, so over a cosine swing about the tank's
  common mode each gate voltage's conductance is weighted by 2 sin^2 of the phase.
- The swing is 0.52 V a side, the smallest that the model bench's circuit runs give with the
  loss in (2.09 Vpp across the tank at fast_hot, code 111), because the loss grows as the
  swing falls. The common mode is a line in vdd through the circuit's 1.19 V at typical and
  0.95 V at slow_cold. The worst vtune follows the common mode, but the worst figure hardly
  depends on it.

On commit 06121b8 the worst vtune of each corner gives:

===========  ===========  ===========  =====================  ======================
Corner       Common mode  Worst vtune  Over a cycle           At the common mode
===========  ===========  ===========  =====================  ======================
typical      1.19 V       0.58 V       44.9 uS (22.3 kOhm)    225 uS at vtune 0.66 V
slow_cold    0.95 V       0.30 V       39.3 uS (25.4 kOhm)    236 uS at vtune 0.38 V
fast_hot     1.43 V       0.86 V       50.1 uS (20.0 kOhm)    218 uS at vtune 0.94 V
===========  ===========  ===========  =====================  ======================

The top cell takes the fast_hot figure at every corner and vtune, rounded down to 19.5 kOhm to
cover the swing that the loss itself takes. With the gate held at the common mode, the
conductance peaks where w C R/12 = 1, a varactor Q of 2. The gate passes through that narrow
band twice a cycle and spends most of the cycle in strong inversion or depletion, where the
loss is a few uS, so we took the cycle's figure. Held at the common-mode peak instead
(4.24 kOhm across the tank), loop_gain_rc would fall to 1.68 (the run below on 6a6c7b7 with
only that value changed, a tree that was not committed). The estimate leaves out the loss of
the body in depletion and of the gate poly.

The loss lowers the tank's Q by 11% to 12% at code 000 and by 9% to 10% at code 111, and the
swing by 3.4% to 4.5%. It raises the frequency by 7 to 11 MHz at code 111 and 8 to 20 MHz at
code 000. Part of that rise is the smaller harmonic pull-down at the smaller swing (the
model's harmonic correction shrinks by 0.06 to 0.19 points), and the rest is the blocks'
swing-dependent capacitance. The model follows the circuit within 0.17%. The figures are on
the leaves joined by name with capacitance only (signoff/vco.toml), from ``signoff sim
signoff/vco.toml model --corner typical,slow_cold -j 2`` and ``--corner fast_hot``, before
(5338d74, with the Q print of 063d6a4) and with the loss (08691d0):

===========  ===========  ===========  ===========  ===========
Corner       Q, code 000  Q, code 000  Q, code 111  Q, code 111
             before       with loss    before       with loss
===========  ===========  ===========  ===========  ===========
typical      18.0 - 18.4  15.9 - 16.1  15.3 - 15.5  13.8 - 14.0
slow_cold    17.9 - 18.4  15.9 - 16.1  14.9 - 15.0  13.5 - 13.6
fast_hot     17.8 - 18.3  15.7 - 16.1  15.7 - 16.0  14.2 - 14.4
===========  ===========  ===========  ===========  ===========

Each range runs over vtune = 0, vdd/2 and vdd. At typical, ``signoff sim signoff/vco.toml
function tuning --corner typical`` on the same two commits moved the mid-band frequency from
2.4455 to 2.4569 GHz, the band from 2.2389 - 2.5933 GHz to 2.2476 - 2.6082 GHz, the tank swing
at code 011 from 2.50 to 2.41 Vpp and the clock swing from 103.3% to 103.0%. The supply
current stayed at 0.878 mA to 0.879 mA.

The worst of 40 samples at slow_cold (``signoff sim CONFIG loopgain --corner slow_cold
--samples 40 -j 2`` on the same two commits) fell from 2.910 to 2.647 for loop_gain
(signoff/vco.toml) and from 2.355 to 2.166 for loop_gain_rc (signoff/vco_rc.toml, every leaf
with resistance), both on sample 36, so no design change was needed.

Pair row on an ideal tail
-------------------------

- Seen: the pair's own row (signoff/vco_pair.toml) was biased by an ideal 450 uA source,
  which at slow_cold pulled ntail to -71 mV and the tank's common mode to 0.67 V. The row then
  read slow_cold as the strongest corner (2042 uS), where the model's records put it weakest.
- Cause: an ideal source holds its current at any voltage, so the pair's sources were pulled
  below ground instead of the tail running out of headroom.
- Fix: the bench drives the pair through the drawn vco_tail, fed from the bench reference's
  pfet_01v8 copy as in the fixture, with the coils on the tank nodes as in the model's pair
  deck. vco_tail is listed in the configuration, so both cells are simulated extracted and
  pass DRC and LVS there too. ``signoff run signoff/vco_pair.toml`` on a66b776 gives:

===========  ==============  ===============  ===================
Corner       Conductance     ntail (mean)     Common mode (mean)
===========  ==============  ===============  ===================
typical      1926.5 uS       442 mV           1.098 V
slow_cold    1621.1 uS       60 mV            0.744 V
fast_hot     1879.2 uS       865 mV           1.460 V
===========  ==============  ===============  ===================

Slow_cold is now the weakest corner, 2.7 times the 600 uS limit. At the row's 0.3 V peak its
tail sits 60 mV above ground on average (19 mV at the operating point), in triode, because the
common mode of a nearly still tank is 0.2 V below the 0.95 V of the running oscillator.

Switch nodes outside the rails on code steps
--------------------------------------------

- Seen: the code_step bench steps the code from 011 to 100 while the macro runs, once in each
  of eight runs, with the step placed at phases spread over one period, so that three units
  turn off and four turn on at each phase. With each bit driving its switches and pull-downs
  directly (commit 5338d74), the units that turned off took their switch nodes 706 mV below
  ground at slow_cold_rclow, worst at 50 degrees after a rising zero crossing of the tank
  (``signoff sim signoff/vco.toml code_step --corner slow_cold_rclow`` on a working tree with
  the bench and that bank).
- Cause: a switch that opens in about 100 ps freezes each MIM's charge at the instant of the
  step. Once open, each switch node follows its tank node by about 0.86 of the swing around the
  frozen level (kA, about 0.56 V at slow_cold), so a unit that opens near a tank peak swings one
  node down to about 2kA below the tied level. The offset is differential, so turning the pull-downs off
  first does not remove it, and the held-code figures never see it.
- Fix: each bit's switch gates ramp through one 14 um strip of res_high_po_0p35 (16.8 kOhm
  typical) into a MOS load of three nfet_01v8_lvt fingers at L = 1 um, which brings every bit's
  gate node to about 100 fF. While the switch's conductance passes the MIMs' reactance the unit
  bleeds its differential charge over several cycles instead of freezing it. Design runs on the
  schematics with an ideal resistor into 200 fF gave 168 mV, 36 mV and 29 mV at slow_cold_rclow
  for time constants of 0.32 ns, 0.85 ns and 2.1 ns (``signoff sim ... --schematic`` on
  uncommitted working trees), which set the ramp.
- The pull-downs take the ramped gate too. Their threshold (nfet_01v8) sits about 0.15 V above
  the lvt switch's, so they come on only after the switch has closed and go off before it
  opens. The holds still follow the bit through the inverter, ahead of the ramp, so at
  turn-off they start lifting the tied nodes while the switch still shunts the swing, and at
  turn-on they are off before the pull-downs pull the nodes to ground.
- The ramp is fastest where the resistor is lowest. At slow_cold_rclow its slope through the
  switch threshold (0.68 V, tables/gmid_nfet_01v8_lvt_slow_cold.csv) is 0.73 V/ns rising
  (bit 2) and 0.45 V/ns and 0.63 V/ns falling (bits 1 and 0), from the code_step deck of
  commit 550cd78 run by hand with the gate nodes saved, step at the first phase.
- Result on commit cf541cf (``signoff sim signoff/vco.toml code_step --corner
  slow_cold_rclow,slow_cold,fast_hot``): row switch_steps reads 43.9 mV, 42.3 mV and 29.6 mV,
  about what an on unit's nodes show with the code held (35 mV below ground at slow_cold).
  The figure was 706 mV before. Each corner costs about 90 s to 100 s of CPU.
- The devices sit on the bit side, so the held-code figures moved only through the 12.1 um of
  tank spine that the taller cell adds (an estimated 1 fF a tank node of met4). On commit 550cd78
  against the clean-clone run of cc1257a: the lowest frequency at slow_cold_rclow went from
  2.319 GHz to 2.3173 GHz and the highest at fast_hot_rchigh from 2.564 GHz to 2.5622 GHz
  (``signoff sim signoff/vco.toml tuning``), bank_loss stayed at 83.0 uS (``signoff run
  signoff/vco_bank.toml``), and tuning's switch_excursion_mv at fast_hot from -191 mV to
  -190.8 mV. code_settle stayed at 5.9 ns (slow_cold) and 6.1 ns (fast_hot), against 5.8 ns and
  4.2 ns before, and the oscillation kept running through every step. With the larger units of
  the next note (commit cf541cf) it reads 5.9 ns and 6.2 ns.

Band edges inside the tuning window
-----------------------------------

- Seen: with vtune held 0.3 V inside either rail, as a PLL's charge pump leaves it, code 111 at
  slow_cold_rclow ran at 2.3506 GHz on the leaves with capacitance, 9.4 MHz below 2.36 GHz (the
  review's run, M2), and the flat macro with resistance runs about 19 MHz above that extraction
  at this edge.
- Cause: the varactor's capacitance changes fastest near vtune = 0, so the bottom 0.3 V of vtune
  held 32 of the 41.5 MHz that the band had below 2.36 GHz at this corner. The band had been
  placed for vtune at the rails.
- First attempt: the bank's units grew from 4.0 x 4.0 um to 4.0 x 4.4 um, taller rather than
  wider so that the tank spines stay on the pair's centre lines. The window's bottom edge kept
  33.4 MHz at slow_cold_rclow (``signoff sim signoff/vco.toml window`` on a working tree), short
  of the 39 MHz that leaves about 20 MHz on the flat macro with resistance.
- Fix: the units are 4.0 x 4.5 um, 12.6 fF more at code 111 at the low capacitance corner. A
  unit's loss grows with the square of its MIM, so the switch widened from 6.0 um to 6.6 um, and
  bank_loss reads 93.4 uS at slow_cold against the row's 100 uS. The fixed pair and the
  varactor are unchanged. Margins inside the window on the leaves with capacitance, commit
  cf541cf (``signoff sim signoff/vco.toml window`` at every corner):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Code 111, vtune = 0.3 V (GHz)
       - Below 2.36 GHz (MHz)
       - Code 000, vtune = vdd - 0.3 V (GHz)
       - Above 2.52 GHz (MHz)
     * - typical
       - 2.2216
       - 138.4
       - 2.5836
       - 63.6
     * - slow_cold
       - 2.2340
       - 126.0
       - 2.6112
       - 91.2
     * - fast_hot
       - 2.2265
       - 133.5
       - 2.5688
       - 48.8
     * - slow_cold_rclow
       - 2.3212
       - 38.8
       - 2.6282
       - 108.2
     * - fast_hot_rchigh
       - 2.1467
       - 213.3
       - 2.5531
       - 33.1

- With every leaf extracted with resistance (``signoff sim benches/rc_edges.toml window``),
  code 111 at 0.3 V runs at 2.3406 GHz at slow_cold_rclow, 19.4 MHz inside. The flat macro with
  resistance ran about 19 MHz above the leaves with capacitance at this edge in the review's run,
  which would leave about 20 MHz there. The flat macro was not run here. At fast_hot_rchigh the
  same extraction puts code 000 at vdd - 0.3 V at 2.5765 GHz, 56.5 MHz inside.
- At slow_cold adjacent codes overlap by 23.7 MHz inside the window, and each code's mean Kvco
  across it runs from 58.8 MHz/V to 79.1 MHz/V, a ratio of 1.34 (``signoff sim
  signoff/vco.toml window_codes --corner slow_cold``).
- Result with the varactor's loss and the wider buffers merged in (clean-clone run of commit
  991d763): code 111 at 0.3 V runs at 2.3247 GHz at slow_cold_rclow on the leaves with
  capacitance (35.3 MHz inside), and at 2.3378 GHz on the flat macro with resistance
  (signoff/vco_flat.toml, 22.2 MHz inside), against the 20 MHz target. The loss raised this edge
  by about 8 MHz and the wider buffers lowered it by about 5 MHz. The leaves with resistance
  give 2.3392 GHz (``signoff sim benches/rc_edges.toml window`` on the same commit). At the top,
  code 000 at vdd - 0.3 V keeps 34.2 MHz at fast_hot_rchigh on the leaves with capacitance and
  48.5 MHz on the flat macro.
