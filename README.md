# 2.4 GHz LC VCO on SKY130

This is a voltage-controlled oscillator macro for the 2.4 GHz radio link of a wireless sensor chip,
built on the SKY130 process. A complementary cross-coupled pair drives a tank of two coils with a
patterned ground shield, a 3-bit MIM capacitor bank for coarse tuning and two NMOS varactors for
fine tuning. An inverter buffer on each tank node drives one divider input. The band must cover
2.36 GHz to 2.52 GHz at every corner, before trim, from less than 4 mA.

The coils have no model in the kit, so each is a distributed ladder of 10 sections written by a
Python generator. The cross-coupled pair and the capacitor bank are drawn by a gdstk script
(`make layout`), and the whole-circuit benches simulate their extracted netlists. The other cells
are simulated as schematics with junction areas and estimated wire loads.

```
                        vdd
                         |
               +---------+---------+
   tankp ------+     vco_pair      +------ tankn
     |         |  pfet and nfet    |         |
     |         |  cross-coupled    |         |
     |         +---------+---------+         |
     |                   | ntail             |
     |         +---------+---------+         |
     |    en --+     vco_tail      +-- iref  |
     |         +---------+---------+         |
     |                  vss                  |
     +--- coil A ---- centre ---- coil B ----+   vco_tank (ladder model)
     +--- vco_bank (b2 b1 b0) ---------------+
     +--- vco_varactor (vtune) --------------+
     +--- vco_buffer --> outp   outn <-- vco_buffer ---+
```

## Results

All figures are from the schematic, from `signoff run signoff/vco.toml` on commit 82f87ab.
Corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C) and
fast_hot (ff, 1.98 V, 85 C, low R and C).

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Frequency at code 011, vtune = vdd/2 (GHz) | 2.36 to 2.52 at typical | 2.442 | 2.437 | 2.452 |
| Divider clock swing (% of vdd) | at least 90 | 103.8 | 106.3 | 101.3 |
| Divider clock duty cycle (%) | | 50.9 | 51.9 | 50.0 |
| Lowest frequency over codes and vtune (GHz) | at most 2.36 | 2.254 | 2.231 | 2.288 |
| Highest frequency over codes and vtune (GHz) | at least 2.52 | 2.581 | 2.577 | 2.599 |
| Smallest overlap of adjacent codes (MHz) | at least 0 | 48.7 | 34.5 | 59.6 |
| Smallest differential tank swing (Vpp) | at least 0.6 | 2.39 | 2.43 | 2.20 |
| Start-up to 90% swing from 1 mV (ns) | at most 50 | 12.7 | 16.4 | 11.9 |
| Total current, worst code (mA) | at most 4 at typical | 0.87 | 0.75 | 1.06 |
| Loop gain at code 111, vtune = 0, 40 mismatch samples | at least 2 | | 3.07 to 3.33 | |
| Buffer bias settling after en (ns) | at most 50 | 6.5 | 21.5 | 3.9 |
| Off bank unit switch node beyond the rails (mV) | at most 100 at fast_hot | | | -116 |

The model's agreement with the transistors and the phase-noise estimate are not measured yet,
because the behavioural model is not written. signoff/pending lists every open item.

## Getting started

The GDS of the drawn cells is built into build/gds and never committed, so `make layout` must
run before any sign-off command. Run the whole circuit at typical, which builds the GDS first
and prints the frequency (f_mid_ghz), the differential tank swing (tank_swing_vpp) and the
total current (total_ma):

    make typical

Run the tests:

    make test

`signoff run signoff/vco.toml` runs every bench at every corner, the planted faults and the
lock check. It takes about three minutes on two cores. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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
| lcvco | ladder generator, gm/ID sweep and lookup, measurements read from the benches' waveforms |
| layout | the gdstk script that draws the core cells into build/gds |
| tables | gm/ID tables of the devices at the three corners, written by `make gmid` |
| signoff | the sign-off configuration, the locked limits and the open items |
| tests | pytest tests and the planted faults |
| doc | design notes, the review table, the datasheet and its figures |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench and the gm/ID sweep |
| sky130A under $PDK_ROOT | device models (sky130_fd_pr) and the divider flip-flop (sky130_fd_sc_hd) |
| Python 3.11 with numpy and pytest | ladder generator, measurements, tests |
| gdstk | the core layout |
| GNU make, patch, git | build targets, planted faults |
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |
| matplotlib | only for `make plots`, which redraws the PNG figures in doc/ |

.ci/run installs the Debian and Python packages that it uses and runs `make test` and then
`signoff run` on every configuration in signoff/.
