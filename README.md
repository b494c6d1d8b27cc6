# 2.4 GHz LC VCO on SKY130

This is a voltage-controlled oscillator macro for the 2.4 GHz radio link of a wireless sensor chip,
built on the SKY130 process. A complementary cross-coupled pair drives a tank of two coils with a
patterned ground shield, a 3-bit MIM capacitor bank for coarse tuning and two NMOS varactors for
fine tuning. An inverter buffer on each tank node drives one divider input. The band must cover
2.36 GHz to 2.52 GHz at every corner, before trim, from less than 4 mA.

The coils have no model in the kit, so each is a distributed ladder of 10 sections written by a
Python generator. Every other part is drawn: the cross-coupled pair, the tail mirror, the
capacitor bank, the varactors and the two buffers are leaf cells, one gdstk script a cell
(`make layout`), and vco_core places them by abutment as one macro with its tank pins at the top
and every other pin on the bottom edge. The macro is signed off twice. The leaf-joined
whole-circuit benches place the leaves one by one as Magic extracts them, with capacitance only
(and with resistance in a second configuration), plus the macro's own lines as the flat
extraction gives them. The post-layout configuration runs vco_core extracted whole with
resistance, spines, lines and couplings included. The divider flip-flops of the benches are the
kit's standard cells, simulated on the kit's own layout extracted, so every whole-circuit row is
judged on extracted netlists.

```
                 tankp pin                      tankn pin
                     |                              |
     +===============+==============================+===============+
     |  vco_buffer --> outp                outn <-- vco_buffer     |
     |  vco_varactor (vtune)                                       |
     |  vco_bank (b2 b1 b0), each bit's switch gates on a ramp      |
     |  vco_pair (pfet and nfet, cross-coupled)                    |
     |  vco_tail (en, iref), ntail to the pair                     |
     |  vco_wiring: the lines to the pin edge, beside the spines   |
     |  pins: outp b2 en b1 vtune b0 outn, iref, vdd, vss          |
     +=============================================================+
                     |                              |
         coil A ---- +---------- centre ----------- + ---- coil B    vco_tank, ladder model

     === drawn, extracted; the coils are models outside the macro
```

The tank rails are met4 spines, 2 um wide at 10.2 um to 12.2 um either side of the axis, and
each leaf carries its own segment of them, so each leaf's extraction holds its share and the
leaf-joined benches can place the leaves one by one. The loop-gain bench reads the pair through
0 V meters between it and the tank, and the model drives each block alone, so both stay on the
leaf-joined top cell (cells/vco.spice). `make lines` writes cells/vco_lines.spice, every
capacitance above 0.5 fF that vco_core's flat extraction holds beyond its leaves' own, and that
top cell includes it. The second top cell (cells/vco_macro.spice) places vco_core whole with the
coils, for signoff/vco_flat.toml. Both top cells carry the varactor's channel loss, which the
kit's quasi-static models leave out, as 19.5 kOhm across the tank.

| Drawn cell | Area (um2) | Wiring (fF) | Own row, worst corner | Figure |
|---|---|---|---|---|
| vco_pair | 524.6 | 161.7 | negative conductance at 0.3 V peak, biased by the drawn tail, at least 600 uS | 1621 uS, slow_cold |
| vco_tail | 537.6 | 99.7 | tail over 4.5 times the reference at 0.35 V drain, at most 10% off | 7.3%, slow_cold |
| vco_bank | 1961.3 | 202.1 | loss conductance at code 111, at most 100 uS | 93.3 uS, slow_cold |
| vco_varactor | 152.6 | 20.3 | capacitance span from vtune = 0 to vdd, at least 28.3 fF | 43.5 fF, slow_cold |
| vco_buffer | 117.4 | 23.1 | bias settling after en, at most 50 ns | 24.8 ns, slow_cold |
| vco_core | 5602.1 | 595.0 | tankp and tankn capacitance equal within 1% | 0.08%, slow_cold |

vco_wiring holds only the macro's lines to the pin edge and is signed off inside vco_core. The
macro is 46.6 um by 120.3 um. These figures come from `signoff run` on each configuration, as
.ci/run calls it on a clean clone of commit 991d763. Each passes DRC in KLayout and Magic, LVS
and extraction. The layouts are drawn in doc/plots/, one PNG a cell.

## Results

Every figure below is from `signoff run signoff/vco.toml`, as .ci/run calls it on a clean
clone of commit 991d763, on the leaves joined by name with every drawn leaf and the divider
flip-flops extracted (capacitance only) and the macro's lines in the top cell, so signoff prints
every row as "met". The model rows come from the behavioural model, whose block runs use the
same extracted cells. The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C), and the two passive crossings
slow_cold_rclow (ss, 1.62 V, -40 C, low R and C) and fast_hot_rchigh (ff, 1.98 V, 85 C, high R
and C), which set the band edges.

| Figure | Limit | typical | slow_cold | fast_hot | slow_cold_rclow | fast_hot_rchigh |
|---|---|---|---|---|---|---|
| Frequency at code 011, vtune = vdd/2 (GHz) | 2.36 to 2.52 at typical | 2.429 | | | | |
| Divider clock swing (% of vdd) | at least 90 | 103.1 | 105.0 | 100.4 | 103.9 | 101.1 |
| Lowest frequency over codes and vtune (GHz) | at most 2.36 | 2.213 | 2.208 | 2.224 | 2.294 | 2.144 |
| Highest frequency over codes and vtune (GHz) | at least 2.52 | 2.591 | 2.622 | 2.574 | 2.639 | 2.557 |
| Smallest overlap of adjacent codes (MHz) | at least 0 | 69.9 | 54.7 | 79.8 | 71.9 | 61.4 |
| Code 111 at vtune = 0.3 V (GHz) | at most 2.36 | 2.223 | 2.236 | 2.228 | 2.325 | 2.147 |
| Code 000 at vtune = vdd - 0.3 V (GHz) | at least 2.52 | 2.589 | 2.621 | 2.571 | 2.639 | 2.554 |
| Smallest overlap of adjacent codes, vtune 0.3 V to vdd - 0.3 V (MHz) | at least 0 at slow_cold | | 25.1 | | | |
| Smallest differential tank swing (Vpp) | at least 0.6 | 2.23 | 2.28 | 2.06 | 2.41 | 1.98 |
| Start-up to 90% swing from 1 mV (ns) | at most 50 | 13.9 | 17.2 | 13.0 | 15.8 | 13.8 |
| Start-up at code 111, 20 mismatch samples (ns) | at most 50 | | 14.8 to 18.5 | | | |
| Total current, worst code (mA) | at most 4 at typical | 1.18 | | | | |
| Loop gain at code 111, vtune = 0, 40 mismatch samples | at least 2 | | 2.55 to 2.77 | | | |
| The same with every drawn leaf extracted with resistance | at least 2 | | 2.09 and 2.28 | | | |
| Tank node beyond the rails, every code and vtune end (mV) | at most 100 | 30.3 | 8.3 | 40.1 | 9.4 | 39.9 |
| Settling after a code step while running, worst step (ns) | at most 20 | | 6.6 | 6.3 | | |
| Restart after 50 ns with en low (ns) | at most 50 | | 7.7 | 7.1 | | |
| Switch nodes beyond the rails on a code step, worst of eight phases (mV) | at most 100 | | 42.2 | 28.0 | 44.0 | |
| Buffer bias settling after en (ns) | at most 50 | 7.6 | 24.8 | 4.6 | 20.0 | 5.0 |
| Off bank unit switch node beyond the rails, code held (mV) | at most 100 at fast_hot | | | -183 | | |
| Model frequency against the transistors, worst of six points (%) | at most 1 | 0.14 | 0.11 | 0.11 | 0.11 | 0.10 |
| Phase noise at 1 MHz, Leeson estimate (dBc/Hz) | at most -110 at typical (stretch) | -120.4 | | | | |

On the flat macro with resistance (signoff/vco_flat.toml, same run) the rows read:

| Figure | Limit | typical | slow_cold | fast_hot | slow_cold_rclow | fast_hot_rchigh |
|---|---|---|---|---|---|---|
| Frequency at code 011, vtune = vdd/2 (GHz) | 2.36 to 2.52 at typical | 2.447 | | | | |
| Divider clock swing at code 011 (% of vdd) | at least 90 | 97.5 | 97.7 | 93.5 | | |
| Start-up at code 111 from 1 mV (ns) | at most 50 | | 22.6 ns | | | |
| Code 111 at vtune = 0 and 0.3 V (GHz) | at most 2.36 | | | | 2.3041 and 2.3378 | |
| Code 000 at vtune = vdd and vdd - 0.3 V (GHz) | at least 2.52 | | | | | 2.5716 and 2.5685 |
| Smallest tank swing at those points (Vpp) | at least 0.6 | | | | 2.03 | 2.04 |
| Divider clock swing at those points (% of vdd) | | | | | 95.6 | 94.0 |

Every row is met, and signoff/pending is empty. The loop gain with resistance comes from
signoff/vco_rc.toml, in which Magic's resistance extraction ran on every drawn leaf. Both loop
gains include the varactor's channel loss. The phase noise is an estimate from Leeson's formula
with the noise factor from .noise, because ngspice has no periodic noise analysis.
doc/datasheet.rst has every figure with its source.

### Band margin

A PLL's charge pump holds vtune 0.3 V inside either rail, so the band is held at the rails
(the specification's rows) and at the window's ends (project rows). The target is 20 MHz at
each window edge on the flat macro with resistance, the netlist closest to the drawn macro. The
leaves with capacitance and the flat macro with resistance are from the clean-clone run above.
The leaves with resistance are a design run outside CI, `signoff sim benches/rc_edges.toml
band_edges` and `window` at the two crossings on commit 991d763.

| Edge, corner | Leaves, capacitance | Leaves, resistance | Flat macro, resistance |
|---|---|---|---|
| Below 2.36 GHz, code 111 at vtune = 0, slow_cold_rclow (MHz) | 66.3 | 53.7 | 55.9 |
| Below 2.36 GHz, code 111 at vtune = 0.3 V, slow_cold_rclow (MHz) | 35.3 | 20.8 | 22.2 |
| Above 2.52 GHz, code 000 at vtune = vdd, fast_hot_rchigh (MHz) | 37.3 | 59.0 | 51.6 |
| Above 2.52 GHz, code 000 at vtune = vdd - 0.3 V, fast_hot_rchigh (MHz) | 34.2 | 55.8 | 48.5 |

At the other three corners the window's ends keep at least 124.4 MHz at the bottom and
50.6 MHz at the top on the leaves with capacitance. Adjacent codes overlap by at least 54.7 MHz
(slow_cold) over the full vtune range and 25.1 MHz inside the window. The attempts that reached
these margins are in "Band edges on the extracted macro" and "Band edges inside the tuning
window" in doc/design_notes.rst.

## Getting started

The benches need ngspice, Magic, netgen and KLayout on the PATH, the sky130A PDK under
$PDK_ROOT and the `signoff` command. The Python packages (numpy, pytest, gdstk, matplotlib) are
listed in requirements.txt, and `make setup` installs them for the Python that the Makefile
uses:

    make setup

The GDS of the drawn cells is built into build/gds and never committed, so `make layout` must
run before any sign-off command. Run the whole circuit at typical, which builds the GDS first
and prints the frequency (f_mid_ghz), the differential tank swing (tank_swing_vpp) and the
total current (total_ma):

    make typical

Run the tests:

    make test

`signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Each
configuration in signoff/ is run whole with `signoff run signoff/NAME.toml`:

| Configuration | Kind | What it signs off |
|---|---|---|
| vco.toml | models | every row of the specification and the project's rows on the whole circuit, the drawn leaves extracted with capacitance, the planted faults and the lock |
| vco_rc.toml | models | loop_gain_rc, the loop gain over 40 samples with every drawn leaf extracted with resistance |
| vco_flat.toml | models | the post-layout run: vco_core extracted whole with resistance in the second top cell, with the function, start-up, band-edge and swing rows at the corners that bound them |
| vco_pair.toml, vco_tail.toml, vco_bank.toml, vco_varactor.toml, vco_buffer.toml | analog | each leaf's DRC, LVS, extraction and one row on that leaf alone (vco_pair.toml also extracts the tail that biases the pair) |
| vco_core.toml | analog | the macro's DRC, LVS against a schematic of leaves, extraction, and the row tank_symmetry |

.ci/run on a clean clone of commit 991d763, with an empty HOME and 8 cores, took 46
minutes (188 CPU minutes), and prints each configuration's wall and CPU minutes at its end:

| Configuration | Wall (min) | CPU (min) |
|---|---|---|
| vco | 33.5 | 133.8 |
| vco_flat | 10.2 | 45.3 |
| vco_rc | 1.1 | 7.3 |
| vco_pair | 0.2 | 0.6 |
| vco_bank, vco_buffer, vco_core, vco_tail, vco_varactor | 0.5 | 1.4 |
| total | 45.7 | 188.4 |

That is over the 150 CPU minutes that we budgeted for this macro's sign-off. The flat macro took
45 CPU minutes against about 32 planned, and the leaf-joined benches run about 30% longer than
before the switch ramps, the macro's lines and the wider buffers (35 s against 27 s for the
function bench at typical on one core). Of signoff/vco.toml's 134 CPU minutes, its planted
faults took about 29, and 24 of those were the grounded-varactor fault rerunning the model at
every corner. The next commit, bdbbee1, catches that fault by row window_high instead, whose
deck reruns in about 40 s a corner, which should bring CI to about 167 CPU minutes. That
figure is an estimate from the run above, not a measurement, and 150 is still not met. Other
processes of ours ran beside this CI run, so its wall times are longer than on an idle machine.

`make sweeps` runs the model over every code and nine vtune points at typical, slow_cold and
fast_hot with transistor spot checks, and the supply pushing, and redraws the figures in
doc/sweeps.rst. It is too long for CI. Its last run (commit ab9b8fe) predates the drawn
varactor, buffers and macro and every change since, and was not repeated on them.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| en | input | high enables the tail current, low stops the oscillator |
| iref | input | 100 uA reference current, sourced into the pin |
| b2, b1, b0 | input | bank code, b2 the most significant. A set bit adds capacitance and lowers the frequency |
| vtune | input | varactor control from 0 V to vdd, the band held from 0.3 V to vdd - 0.3 V. A higher voltage raises the frequency |
| outp, outn | output | rail-to-rail clocks, each for one divider input |

## Repository

| Folder | Content |
|---|---|
| cells | one SPICE subcircuit a file, the leaf-joined top cell vco, the flat top cell vco_macro, the generated coil ladder vco_tank and the generated line loads vco_lines |
| benches | ngspice decks, the fixtures that load and drive the two top cells, their held control pins, rc_edges.toml for the band-edge design runs with resistance, and varactor_loss.toml for the varactor's loss estimate |
| lcvco | ladder generator, gm/ID sweep and lookup, measurements read from the benches' waveforms, the behavioural model and its bench |
| layout | one gdstk script a drawn cell beside common.py, the shared helpers; `make layout` writes build/gds |
| tables | gm/ID tables of the devices at the three corners, written by `make gmid` |
| signoff | the sign-off configurations (the whole circuit, with resistance, the flat macro, each drawn leaf and the macro), the locked limits and the open items |
| tests | pytest tests and the planted faults |
| doc | design notes, the review table, the datasheet and its figures |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench and the gm/ID sweep |
| sky130A under $PDK_ROOT | device models (sky130_fd_pr), and the divider flip-flop (sky130_fd_sc_hd) with its layout |
| Python 3.11 with numpy and pytest | ladder generator, measurements, the behavioural model, tests |
| gdstk | the layout of every drawn cell and the macro |
| Magic, netgen, KLayout | extraction, LVS and DRC, run by signoff |
| GNU make, patch, git | build targets, planted faults |
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |
| matplotlib | `make plots` and `make sweeps`, which redraw the PNG figures in doc/, and the tests of the sweep figures |

.ci/run installs the Debian and Python packages that it uses, runs `make test`, builds the
GDS with `make layout`, writes the macro's line loads with `make lines` and then runs `signoff
run` on every configuration in signoff/.
