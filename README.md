# 2.4 GHz LC VCO on SKY130

This is a voltage-controlled oscillator macro for the 2.4 GHz radio link of a wireless sensor chip,
built on the SKY130 process. A complementary cross-coupled pair drives a tank of two coils with a
patterned ground shield, a 3-bit MIM capacitor bank for coarse tuning and two NMOS varactors for
fine tuning. An inverter buffer on each tank node drives one divider input. The band must cover
2.36 GHz to 2.52 GHz at every corner, before trim, from less than 4 mA.

The coils have no model in the kit, so each is a distributed ladder of 10 sections written by a
Python generator. The cross-coupled pair, the tail mirror and the capacitor bank form the drawn
core. One gdstk script a cell draws them (`make layout`), and every whole-circuit bench simulates their
netlists as Magic extracts them, with capacitance only. The varactors and buffers stay
schematics with junction areas, and the top cell carries estimated wire loads between the
drawn cells and to the coil ports.

```
                        vdd
                         |
               +=========+=========+
   tankp ------+     vco_pair      +------ tankn
     |         |  pfet and nfet    |         |
     |         |  cross-coupled    |         |
     |         +=========+=========+         |
     |                   | ntail             |
     |         +=========+=========+         |
     |    en --+     vco_tail      +-- iref  |
     |         +=========+=========+         |
     |                  vss                  |
     +--- coil A ---- centre ---- coil B ----+   vco_tank (ladder model)
     +=== vco_bank (b2 b1 b0) ===============+
     +--- vco_varactor (vtune) --------------+
     +--- vco_buffer --> outp   outn <-- vco_buffer ---+

     === drawn, extracted    --- schematic or model
```

| Drawn cell | Area (um2) | Wiring (fF) | Own row, worst corner | Figure |
|---|---|---|---|---|
| vco_pair | 599.5 | 165.0 | negative conductance at 0.3 V peak, at least 600 uS | 1728 uS, fast_hot |
| vco_tail | 537.6 | 99.0 | tail over 4.5 times the reference at 0.35 V drain, at most 10% off | 7.3%, slow_cold |
| vco_bank | 1665.4 | 169.2 | loss conductance at code 111, at most 100 uS | 83.0 uS, slow_cold |

These come from `signoff run signoff/vco_pair.toml`, `vco_tail.toml` and `vco_bank.toml` on
commit c003ca3, each of which passes DRC in KLayout and Magic, LVS and extraction. The layouts
are drawn in doc/plots/vco_pair.png, vco_tail.png and vco_bank.png.

## Results

Every figure below is from `signoff run signoff/vco.toml` on commit ab9b8fe, with the pair,
tail and bank extracted (capacitance only) and the varactors, buffers and divider flip-flops as
SPICE netlists. The last two rows come from the behavioural model, whose block runs use the same
extracted cells. signoff therefore prints each row as "met on the schematic", and its notes name
the three cells that were not extracted. The corners are typical (tt, 1.8 V, 27 C), slow_cold
(ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C), and the two
passive crossings slow_cold_rclow (ss, 1.62 V, -40 C, low R and C) and fast_hot_rchigh (ff,
1.98 V, 85 C, high R and C), which set the band edges.

| Figure | Limit | typical | slow_cold | fast_hot | slow_cold_rclow | fast_hot_rchigh |
|---|---|---|---|---|---|---|
| Frequency at code 011, vtune = vdd/2 (GHz) | 2.36 to 2.52 at typical | 2.438 | | | | |
| Divider clock swing (% of vdd) | at least 90 | 103.8 | 106.3 | 101.3 | 106.0 | 101.6 |
| Lowest frequency over codes and vtune (GHz) | at most 2.36 | 2.233 | 2.233 | 2.243 | 2.311 | 2.169 |
| Highest frequency over codes and vtune (GHz) | at least 2.52 | 2.584 | 2.612 | 2.570 | 2.627 | 2.556 |
| Smallest overlap of adjacent codes (MHz) | at least 0 | 74.9 | 59.0 | 85.1 | 74.2 | 67.5 |
| Smallest differential tank swing (Vpp) | at least 0.6 | 2.36 | 2.44 | 2.16 | 2.55 | 2.08 |
| Start-up to 90% swing from 1 mV (ns) | at most 50 | 13.4 | 15.9 | 12.6 | 14.7 | 13.2 |
| Total current, worst code (mA) | at most 4 at typical | 0.88 | | | | |
| Loop gain at code 111, vtune = 0, 40 mismatch samples | at least 2 | | 2.92 to 3.18 | | | |
| Buffer bias settling after en (ns) | at most 50 | 6.5 | 21.5 | 3.9 | 14.4 | 4.8 |
| Off bank unit switch node beyond the rails (mV) | at most 100 at fast_hot | | | -191 | | |
| Model frequency against the transistors, worst of six points (%) | at most 1 | 0.21 | 0.17 | 0.14 | 0.17 | 0.14 |
| Phase noise at 1 MHz, Leeson estimate (dBc/Hz) | at most -110 at typical (stretch) | -121.1 | | | | |

The band edges keep 48.7 MHz (slow_cold_rclow) and 36.2 MHz (fast_hot_rchigh) of margin, and
at least 50 MHz at the other corners. The extraction holds no wire resistance. With resistance
extracted on a copy of the configuration, the loop gain at slow_cold fell to 2.27 to 2.50 (see
"Pair's strips and gates in series with every finger" in doc/design_notes.rst). Every row is
met, and signoff/pending is empty. The phase noise is an estimate from Leeson's formula with
the noise factor from .noise, because ngspice has no periodic noise analysis. doc/datasheet.rst
has every figure with its source, the model's agreement point by point and how the phase
noise was estimated.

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

`signoff run signoff/vco.toml` runs every bench at every corner, the planted faults and the
lock check. With `-j 5` on commit ab9b8fe, beside `make sweeps` on three more cores, it took 30
minutes (72 CPU minutes), of which the model bench and its fault took most. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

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
| benches | ngspice decks, the fixture that loads and drives the top cell |
| lcvco | ladder generator, gm/ID sweep and lookup, measurements read from the benches' waveforms, the behavioural model and its bench |
| layout | one gdstk script a drawn cell beside common.py, the shared helpers; `make layout` writes build/gds |
| tables | gm/ID tables of the devices at the three corners, written by `make gmid` |
| signoff | the sign-off configurations (the whole circuit and each drawn cell), the locked limits and the open items |
| tests | pytest tests and the planted faults |
| doc | design notes, the review table, the datasheet and its figures |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench and the gm/ID sweep |
| sky130A under $PDK_ROOT | device models (sky130_fd_pr) and the divider flip-flop (sky130_fd_sc_hd) |
| Python 3.11 with numpy and pytest | ladder generator, measurements, the behavioural model, tests |
| gdstk | the core layout |
| GNU make, patch, git | build targets, planted faults |
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |
| matplotlib | `make plots` and `make sweeps`, which redraw the PNG figures in doc/, and the tests of the sweep figures |

.ci/run installs the Debian and Python packages that it uses, runs `make test`, builds the
GDS with `make layout` and then runs `signoff run` on every configuration in signoff/.
