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
and every other pin on the bottom edge. Every whole-circuit bench simulates the leaves as Magic
extracts them, with capacitance only, and a second configuration extracts them with resistance.
The divider flip-flops of the benches are the kit's standard cells, simulated on the kit's own
layout extracted, so every whole-circuit row is judged on extracted netlists.

```
                 tankp pin                      tankn pin
                     |                              |
     +===============+==============================+===============+
     |  vco_buffer --> outp                outn <-- vco_buffer     |
     |  vco_varactor (vtune)                                       |
     |  vco_bank (b2 b1 b0)                                        |
     |  vco_pair (pfet and nfet, cross-coupled)                    |
     |  vco_tail (en, iref), ntail to the pair                     |
     |  vco_wiring: the lines to the pin edge, beside the spines   |
     |  pins: outp b2 en b1 b0 vtune outn, iref, vdd, vss          |
     +=============================================================+
                     |                              |
         coil A ---- +---------- centre ----------- + ---- coil B    vco_tank, ladder model

     === drawn, extracted; the coils are models outside the macro
```

The tank rails are met4 spines, 2 um wide at 10.2 um to 12.2 um either side of the axis, and
each leaf carries its own segment of them, so each leaf's extraction holds its share and the
benches can keep placing the leaves one by one. The loop-gain bench reads the pair through
0 V meters between it and the tank, and the model drives each block alone, so vco_core is
signed off in its own configuration and never simulated flat in the whole circuit.

| Drawn cell | Area (um2) | Wiring (fF) | Own row, worst corner | Figure |
|---|---|---|---|---|
| vco_pair | 524.6 | 161.7 | negative conductance at 0.3 V peak, at least 600 uS | 1728 uS, fast_hot |
| vco_tail | 537.6 | 99.7 | tail over 4.5 times the reference at 0.35 V drain, at most 10% off | 7.3%, slow_cold |
| vco_bank | 1666.0 | 170.1 | loss conductance at code 111, at most 100 uS | 83.0 uS, slow_cold |
| vco_varactor | 152.6 | 20.3 | capacitance span from vtune = 0 to vdd, at least 28.3 fF | 43.5 fF, slow_cold |
| vco_buffer | 77.8 | 18.4 | bias settling after en, at most 50 ns | 25.9 ns, slow_cold |
| vco_core | 4887.4 | 552.1 | tankp and tankn capacitance equal within 1% | 0.18%, slow_cold |

vco_wiring holds only the macro's lines to the pin edge and is signed off inside vco_core. The
macro is 46.6 um by 104.9 um. These figures come from `signoff run` on each configuration, as
.ci/run calls it on a clean clone of commit cc1257a. Each passes DRC in KLayout and Magic, LVS
and extraction. The layouts are drawn in doc/plots/, one PNG a cell.

## Results

Every figure below is from `signoff run signoff/vco.toml`, as .ci/run calls it on a clean
clone of commit cc1257a, with every drawn leaf and the divider flip-flops extracted
(capacitance only), so signoff prints every row as "met". The model rows come from the
behavioural model, whose block runs use the same extracted cells. The corners are typical (tt,
1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R
and C), and the two passive crossings slow_cold_rclow (ss, 1.62 V, -40 C, low R and C) and
fast_hot_rchigh (ff, 1.98 V, 85 C, high R and C), which set the band edges.

| Figure | Limit | typical | slow_cold | fast_hot | slow_cold_rclow | fast_hot_rchigh |
|---|---|---|---|---|---|---|
| Frequency at code 011, vtune = vdd/2 (GHz) | 2.36 to 2.52 at typical | 2.446 | | | | |
| Divider clock swing (% of vdd) | at least 90 | 103.3 | 105.8 | 100.8 | 105.3 | 101.3 |
| Lowest frequency over codes and vtune (GHz) | at most 2.36 | 2.239 | 2.239 | 2.249 | 2.319 | 2.174 |
| Highest frequency over codes and vtune (GHz) | at least 2.52 | 2.593 | 2.621 | 2.580 | 2.638 | 2.564 |
| Smallest overlap of adjacent codes (MHz) | at least 0 | 75.6 | 59.5 | 86.0 | 75.1 | 68.0 |
| Smallest differential tank swing (Vpp) | at least 0.6 | 2.36 | 2.44 | 2.16 | 2.55 | 2.08 |
| Start-up to 90% swing from 1 mV (ns) | at most 50 | 13.4 | 15.9 | 12.5 | 14.7 | 13.2 |
| Start-up at code 111, 20 mismatch samples (ns) | at most 50 | | 14.0 to 16.2 | | | |
| Total current, worst code (mA) | at most 4 at typical | 0.89 | | | | |
| Loop gain at code 111, vtune = 0, 40 mismatch samples | at least 2 | | 2.91 to 3.16 | | | |
| The same with every drawn leaf extracted with resistance | at least 2 | | 2.36 to 2.57 | | | |
| Tank node beyond the rails, every code and vtune end (mV) | at most 100 | 39.7 | 23.1 | 46.7 | 23.8 | 46.6 |
| Settling after a code step while running, worst step (ns) | at most 20 | | 5.8 | 4.2 | | |
| Restart after 50 ns with en low (ns) | at most 50 | | 7.3 | 7.0 | | |
| Buffer bias settling after en (ns) | at most 50 | 7.4 | 25.9 | 4.5 | 19.2 | 5.4 |
| Off bank unit switch node beyond the rails, code held (mV) | at most 100 at fast_hot | | | -191 | | |
| Model frequency against the transistors, worst of six points (%) | at most 1 | 0.21 | 0.18 | 0.14 | 0.18 | 0.14 |
| Phase noise at 1 MHz, Leeson estimate (dBc/Hz) | at most -110 at typical (stretch) | -121.0 | | | | |

Every row is met. The loop gain with resistance comes from signoff/vco_rc.toml, in which
Magic's resistance extraction ran on every drawn leaf, so none of them had to keep "c". The
phase noise is an estimate from Leeson's formula with the noise factor from .noise, because
ngspice has no periodic noise analysis. doc/datasheet.rst has every figure with its source.

signoff/pending holds one item of the project's own, bank_switch_steps. When a bank unit turns
off while the macro runs, its switch nodes go 0.72 V (slow_cold) and 0.54 V (fast_hot) below
ground for up to 1 ns, which the running bench prints as switch_excursion_mv (687 mV and
572 mV in the same run). A delayed switch drive would keep them inside the rails, and it is not
built yet. See "Switch nodes below ground when a unit turns off" in doc/design_notes.rst.

### Band margin

The target is 40 MHz at each band edge at every corner on the extracted macro, and 20 MHz with
resistance extracted. The capacitance figures are those of the table above. The resistance
figures are a design run outside CI, `signoff sim benches/rc_edges.toml band_edges` at the two
crossings on the working tree that became commit 30bcb56, which has the same circuit.

| Edge | Extraction | typical | slow_cold | fast_hot | slow_cold_rclow | fast_hot_rchigh |
|---|---|---|---|---|---|---|
| Below 2.36 GHz (MHz) | capacitance | 121.1 | 121.4 | 111.0 | 41.5 | 186.3 |
| Above 2.52 GHz (MHz) | capacitance | 73.3 | 100.8 | 59.6 | 117.9 | 43.9 |
| Below 2.36 GHz (MHz) | resistance and capacitance | | | | 21.4 | |
| Above 2.52 GHz (MHz) | resistance and capacitance | | | | | 67.9 |

Adjacent codes overlap by at least 59.5 MHz (slow_cold) against the 20 MHz target. The
attempts that reached these margins are in "Band edges on the extracted macro" in
doc/design_notes.rst.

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
| vco_pair.toml, vco_tail.toml, vco_bank.toml, vco_varactor.toml, vco_buffer.toml | analog | each leaf's DRC, LVS, extraction and one row on that leaf alone |
| vco_core.toml | analog | the macro's DRC, LVS against a schematic of leaves, extraction, and the row tank_symmetry |

.ci/run on a clean clone of commit cc1257a, with an empty HOME and 8 cores, took 20 minutes
(79 CPU minutes). signoff/vco.toml took 18 of the 20 minutes, 8 for its rows and 11 for its
planted faults.

`make sweeps` runs the model over every code and nine vtune points at typical, slow_cold and
fast_hot with transistor spot checks, and the supply pushing, and redraws the figures in
doc/sweeps.rst. It is too long for CI.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| en | input | high enables the tail current, low stops the oscillator |
| iref | input | 100 uA reference current, sourced into the pin |
| b2, b1, b0 | input | bank code, b2 the most significant. A set bit adds capacitance and lowers the frequency |
| vtune | input | varactor control from 0 V to vdd. A higher voltage raises the frequency |
| outp, outn | output | rail-to-rail clocks, each for one divider input |

## Repository

| Folder | Content |
|---|---|
| cells | one SPICE subcircuit a file, the top cell vco and the generated coil ladder vco_tank |
| benches | ngspice decks, the fixture that loads and drives the top cell, its held control pins, and rc_edges.toml for the band-edge design runs with resistance |
| lcvco | ladder generator, gm/ID sweep and lookup, measurements read from the benches' waveforms, the behavioural model and its bench |
| layout | one gdstk script a drawn cell beside common.py, the shared helpers; `make layout` writes build/gds |
| tables | gm/ID tables of the devices at the three corners, written by `make gmid` |
| signoff | the sign-off configurations (the whole circuit, with resistance, each drawn leaf and the macro), the locked limits and the open items |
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
GDS with `make layout` and then runs `signoff run` on every configuration in signoff/.
