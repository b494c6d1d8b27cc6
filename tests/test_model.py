import cmath
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lcvco.ladder import Coil, Element
from lcvco.model import (BOLTZMANN, HARMONICS, Load, ModelError, NoiseRecord, Operating, Oscillator, PairCurve,
                         PairRecord, Tank, behind_feed, differential_admittance, leeson, noise_factor, noise_terms,
                         phase_noise, tank_elements, top_cell_elements, translated)
from lcvco.modelbench import HARMONIC_SPREAD

ROOT = Path(__file__).resolve().parents[1]
TOP_CELL = ROOT / "cells" / "vco.spice"
LINES = ROOT / "cells" / "vco_lines.spice"
CHANNEL = 2.4e9
OMEGA = 2 * math.pi * CHANNEL


# TANKS AND PAIRS

def ideal_lc(inductance=10e-9, across=300e-15, each_side=120e-15, resistance=None):
    elements = [Element("L1", "tankp", "tankn", inductance), Element("C1", "tankp", "tankn", across)]
    if each_side is not None:
        elements += [Element("C2", "tankp", "vss", each_side), Element("C3", "tankn", "vss", each_side)]
    if resistance is not None:
        elements.append(Element("R1", "tankp", "tankn", resistance))
    return elements


def record(amplitude, conductance, capacitance=0.0, harmonics=None, common_mode=0.9):
    ratios = {3: 0j, 5: 0j, 7: 0j}
    ratios.update(harmonics or {})
    return PairRecord(amplitude, complex(conductance, OMEGA * capacitance), ratios, common_mode)


def linear_pair(g0, slope, capacitance=0.0, harmonics=None, amplitudes=(0.4, 0.8, 1.2, 1.6), drive=None):
    """G(A) = -g0 + slope A at every amplitude, with a constant capacitance."""
    return PairCurve([record(amplitude, -g0 + slope * amplitude, capacitance, harmonics)
                      for amplitude in amplitudes], CHANNEL, drive)


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def with_line(path, line, lines=None):
    """A copy of the top cell with one more line just before its .ends, beside a copy of its line loads."""
    text = TOP_CELL.read_text().replace(".ends vco", f"{line}\n.ends vco")
    path.write_text(text)
    (path.parent / LINES.name).write_text(LINES.read_text() if lines is None else lines)
    return path


def generated_loads(nodes):
    """The generated line loads on some nodes, as the model must read them."""
    found = {}
    for line in LINES.read_text().splitlines():
        if line.startswith("*"):
            continue
        name, first, second, value = line.split()
        if first in nodes or second in nodes:
            found[name] = (first, second, pytest.approx(float(value.rstrip("f")) * 1e-15, rel=1e-9, abs=0))
    return found


# DIFFERENTIAL ADMITTANCE

@pytest.mark.parametrize("elements, expected", [
    ([Element("R1", "tankp", "tankn", 2e3)], 1 / 2e3),
    ([Element("R1", "tankp", "vss", 4e3), Element("R2", "tankn", "vss", 4e3)], 1 / 8e3),
    ([Element("C1", "tankp", "tankn", 100e-15)], 1j * OMEGA * 100e-15),
    ([Element("C1", "tankp", "vss", 100e-15), Element("C2", "tankn", "vss", 100e-15)], 1j * OMEGA * 50e-15),
    ([Element("C1", "tankp", "vss", 100e-15)], 1j * OMEGA * 25e-15),
    ([Element("L1", "tankp", "tankn", 5e-9)], 1 / (1j * OMEGA * 5e-9)),
    ([Element("L1", "tankp", "vss", 5e-9), Element("L2", "tankn", "vss", 5e-9)], 1 / (1j * OMEGA * 10e-9)),
    # coupled halves through a floating centre, 2 L (1 - K) = 3.6 nH
    ([Element("La", "tankp", "centre", 2e-9), Element("Lb", "tankn", "centre", 2e-9),
      Element("K1", "La", "Lb", 0.1)], 1 / (1j * OMEGA * 3.6e-9)),
])
def test_differential_admittance_of_known_elements(elements, expected):
    assert differential_admittance(elements, CHANNEL) == pytest.approx(expected, rel=1e-9, abs=0)


# IDEAL LC

def test_ideal_lc_resonates_at_its_known_frequency():
    # 300 fF across, 120 fF a side (60 fF), 50 fF load and 30 fF pair make 440 fF, so 2.39935 GHz with 10 nH
    oscillator = Oscillator(ideal_lc(), linear_pair(1e-3, 1e-3, capacitance=30e-15), Load(100e-6, 50e-15))
    expected = resonance(10e-9, 440e-15)
    assert expected == pytest.approx(2.39935e9, rel=1e-5)

    point = oscillator.solve(2.3e9)
    assert point.frequency == pytest.approx(expected, rel=1e-6)
    assert point.harmonics == {3: 0, 5: 0, 7: 0}
    assert point.swing == pytest.approx(2 * point.amplitude, rel=1e-9)
    assert point.common_mode == pytest.approx(0.9)

    # Q = w0 C / G = 1 / (100 uS sqrt(10 nH / 440 fF)) = 66.33
    assert point.quality == pytest.approx(66.33, rel=1e-3)


def test_resonance_ignores_the_pair_conductance():
    tank = ideal_lc(across=360e-15, each_side=None)
    weak = Oscillator(tank, linear_pair(1e-3, 1e-3), Load(100e-6, 80e-15))
    strong = Oscillator(tank, linear_pair(5e-3, 1e-3), Load(100e-6, 80e-15))
    assert weak.resonance(1.0, 2.3e9) == pytest.approx(strong.resonance(1.0, 2.3e9), rel=1e-12)
    assert weak.resonance(1.0, 2.3e9) == pytest.approx(resonance(10e-9, 440e-15), rel=1e-6)


# AMPLITUDE BALANCE

def test_pair_balances_the_tank_loss_at_the_known_amplitude():
    # 2 kOhm across and a 100 uS load lose 600 uS, so A = (2 mS - 0.6 mS) / 1.6 mS/V = 0.875 V
    oscillator = Oscillator(ideal_lc(resistance=2e3), linear_pair(2e-3, 1.6e-3), Load(100e-6, 20e-15))
    frequency = resonance(10e-9, 380e-15)
    assert oscillator.balance(frequency) == pytest.approx(0.875, rel=1e-6)

    point = oscillator.solve(2.4e9)
    assert point.amplitude == pytest.approx(0.875, rel=1e-6)
    assert point.conductance == pytest.approx(600e-6, rel=1e-9, abs=0)
    assert point.frequency == pytest.approx(frequency, rel=1e-6)


def test_a_weak_pair_or_a_distant_guess_has_no_solution():
    oscillator = Oscillator(ideal_lc(resistance=2e3), linear_pair(0.5e-3, 1e-3), Load(100e-6, 20e-15))
    with pytest.raises(ModelError, match="does not cancel"):
        oscillator.balance(2.4e9)
    with pytest.raises(ModelError, match="does not cancel"):
        oscillator.solve(2.4e9)

    strong = Oscillator(ideal_lc(), linear_pair(2e-3, 1.6e-3), Load(100e-6, 20e-15))
    with pytest.raises(ModelError, match="does not resonate"):
        strong.solve(5e9)


# TOP CELL ON THE REAL COIL

REAL_PAIR = dict(g0=2e-3, slope=1.5e-3, capacitance=130e-15, amplitudes=(0.5, 1.0, 1.5, 2.0))


def solve_top_cell(path, load_capacitance=200e-15):
    oscillator = Oscillator(tank_elements(path), linear_pair(**REAL_PAIR), Load(100e-6, load_capacitance))
    return oscillator.solve(2.44e9)


@pytest.fixture(scope="module")
def base_point():
    return solve_top_cell(TOP_CELL)


def test_top_cell_holds_the_line_loads_and_the_feed():
    elements = {element.name: (element.node1, element.node2, element.value)
                for element in top_cell_elements(TOP_CELL, ("tankp", "tankn"))}
    expected = generated_loads(("tankp", "tankn"))
    assert {"cline_tankp_vss", "cline_tankn_vss"} <= set(expected)
    expected.update({"cfeed_tankp": ("tankp", "vss", pytest.approx(5e-15, rel=1e-9, abs=0)),
                     "cfeed_tankn": ("tankn", "vss", pytest.approx(5e-15, rel=1e-9, abs=0)),
                     "rloss_varactor": ("tankp", "tankn", pytest.approx(19.5e3, rel=1e-9, abs=0))})
    assert elements == expected
    tail = {element.name: (element.node1, element.node2, element.value)
            for element in top_cell_elements(TOP_CELL, ("ntail",))}
    assert tail == generated_loads(("ntail",))


def test_included_file_with_a_subcircuit_is_rejected(tmp_path):
    path = with_line(tmp_path / "vco.spice", "", lines=".subckt other a b\n.ends other\n")
    with pytest.raises(ModelError, match="holds '.subckt other a b'"):
        top_cell_elements(path, ("tankp", "tankn"))


def test_missing_included_file_is_rejected(tmp_path):
    path = with_line(tmp_path / "vco.spice", "")
    (tmp_path / LINES.name).unlink()
    with pytest.raises(ModelError, match="is missing"):
        top_cell_elements(path, ("tankp", "tankn"))


def test_included_loads_are_read(tmp_path):
    path = with_line(tmp_path / "vco.spice", "", lines="cline_tankp_vss tankp vss 3f\n* note\ncline_a tankn\n+ vss 4f\n")
    values = {element.name: element.value for element in top_cell_elements(path, ("tankp", "tankn"))}
    assert values == {"cline_tankp_vss": pytest.approx(3e-15, rel=1e-9, abs=0),
                      "cline_a": pytest.approx(4e-15, rel=1e-9, abs=0),
                      "cfeed_tankp": pytest.approx(5e-15, rel=1e-9, abs=0),
                      "cfeed_tankn": pytest.approx(5e-15, rel=1e-9, abs=0),
                      "rloss_varactor": pytest.approx(19.5e3, rel=1e-9, abs=0)}


def test_varactor_loss_adds_its_whole_conductance_across_the_tank(base_point):
    tank = Tank.read(TOP_CELL)
    without = replace(tank, top_cell=tuple(element for element in tank.top_cell if element.name != "rloss_varactor"))
    added = differential_admittance(tank.elements(), CHANNEL) - differential_admittance(without.elements(), CHANNEL)
    assert added == pytest.approx(1 / 19.5e3, rel=1e-9)

    # The same pair and load across the tank without it stand at a higher Q
    oscillator = Oscillator(without.elements(), linear_pair(**REAL_PAIR), Load(100e-6, 200e-15))
    assert oscillator.solve(2.44e9).quality > base_point.quality


def test_extra_capacitor_on_both_nodes_moves_f0_down(tmp_path, base_point):
    path = with_line(tmp_path / "vco.spice", "cextra_p tankp vss 10f\ncextra_n tankn vss 10f")
    point = solve_top_cell(path)

    # 10 fF a side is 5 fF across, the same as 5 fF more load
    assert point.frequency == pytest.approx(solve_top_cell(TOP_CELL, 205e-15).frequency, rel=1e-8)

    # df/f = -dC / (2 C), with C = G Q / w0 from the solved point
    total = base_point.conductance * base_point.quality / (2 * math.pi * base_point.frequency)
    assert point.frequency / base_point.frequency - 1 == pytest.approx(-5e-15 / (2 * total), rel=0.02)


def test_extra_capacitor_on_one_node_counts_a_quarter(tmp_path, base_point):
    point = solve_top_cell(with_line(tmp_path / "vco.spice", "cextra tankp vss 10f"))
    assert point.frequency < base_point.frequency
    assert point.frequency == pytest.approx(solve_top_cell(TOP_CELL, 202.5e-15).frequency, rel=1e-8)


def test_leaving_out_the_wire_capacitors_raises_f0(tmp_path, base_point):
    text = "".join(line for line in TOP_CELL.read_text().splitlines(keepends=True)
                   if not line.startswith(("cfeed_tankp", "cfeed_tankn")))
    path = tmp_path / "vco.spice"
    path.write_text(text)
    (tmp_path / LINES.name).write_text("")
    point = solve_top_cell(path)

    # each side's capacitance to ground counts a quarter across
    sides = [element.value for element in top_cell_elements(TOP_CELL, ("tankp", "tankn"))
             if element.node2 == "vss"]
    assert point.frequency > base_point.frequency
    assert point.frequency == pytest.approx(solve_top_cell(TOP_CELL, 200e-15 - sum(sides) / 4).frequency, rel=1e-8)


def test_continuation_lines_and_comments_are_read(tmp_path):
    path = with_line(tmp_path / "vco.spice", "* cextra tankp vss 1p\ncextra tankp vss $ inline\n+ 10f")
    values = {element.name: element.value for element in top_cell_elements(path, ("tankp", "tankn"))}
    expected = {name: value for name, (_, _, value) in generated_loads(("tankp", "tankn")).items()}
    assert values == dict(expected, cfeed_tankp=pytest.approx(5e-15, rel=1e-9, abs=0),
                          cfeed_tankn=pytest.approx(5e-15, rel=1e-9, abs=0),
                          rloss_varactor=pytest.approx(19.5e3, rel=1e-9, abs=0),
                          cextra=pytest.approx(10e-15, rel=1e-9, abs=0))


@pytest.mark.parametrize("line, message", [
    ("rbad tankp vtune 1k", "rbad joins tankp and vtune"),
    ("cbad vdd tankn 10f", "cbad joins vdd and tankn"),
    ("cbad tankp vss 10x", "not a SPICE number"),
    ("cbad tankp vss 0", "has value 0"),
    ("cbad tankp vss", "cannot read"),
])
def test_unknown_net_or_bad_value_is_rejected(tmp_path, line, message):
    path = with_line(tmp_path / "vco.spice", line)
    with pytest.raises(ModelError, match=message):
        top_cell_elements(path, ("tankp", "tankn"))


def test_missing_top_cell_is_rejected(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(TOP_CELL.read_text().replace(".subckt vco ", ".subckt vco_other "))
    with pytest.raises(ModelError, match="no subcircuit vco"):
        top_cell_elements(path, ("tankp", "tankn"))
    with pytest.raises(ModelError, match="no subcircuit vco"):
        tank_elements(path)

    path.write_text(TOP_CELL.read_text().replace(".ends vco", ""))
    (tmp_path / LINES.name).write_text(LINES.read_text())
    with pytest.raises(ModelError, match="no .ends"):
        top_cell_elements(path, ("tankp", "tankn"))


# FEED AND ORIENTATION

def low_frequency_inductance(elements, frequency=1e6):
    """Differential inductance from the impedance between tankp and tankn, well below resonance."""
    return (1 / differential_admittance(elements, frequency)).imag / (2 * math.pi * frequency)


def test_feed_on_an_ideal_lc_adds_twice_its_inductance():
    # 10 nH behind 0.5 nH a side is 11 nH, and with 440 fF across it resonates at 2.28769 GHz
    tank = behind_feed([Element("L1", "tankp", "tankn", 10e-9)], 0.5e-9) + [Element("C1", "tankp", "tankn", 440e-15)]
    oscillator = Oscillator(tank, linear_pair(1e-3, 1e-3), Load(100e-6, 0.0))
    assert oscillator.resonance(1.0, 2.3e9) == pytest.approx(2.28769e9, rel=1e-5)
    assert oscillator.resonance(1.0, 2.3e9) == pytest.approx(resonance(11e-9, 440e-15), rel=1e-6)

    # the same pair and load on the tank without a feed
    bare = oscillator.with_tank(ideal_lc(across=440e-15, each_side=None))
    assert bare.resonance(1.0, 2.3e9) == pytest.approx(resonance(10e-9, 440e-15), rel=1e-6)
    assert bare.pair is oscillator.pair and bare.load is oscillator.load


def test_feed_moves_only_the_tank_nodes_to_the_coil_ports():
    elements = [Element("L1", "tankp", "mid", 1e-9), Element("R1", "mid", "tankn", 1.0),
                Element("C1", "tankn", "vss", 1e-15), Element("K1", "L1", "L2", 0.1)]
    assert behind_feed(elements, 0.2e-9) == [
        Element("L1", "coilp", "mid", 1e-9), Element("R1", "mid", "coiln", 1.0),
        Element("C1", "coiln", "vss", 1e-15), Element("K1", "L1", "L2", 0.1),
        Element("L_feed_tankp", "tankp", "coilp", 0.2e-9), Element("L_feed_tankn", "tankn", "coiln", 0.2e-9)]


def test_tank_feed_adds_twice_its_inductance_to_the_ladder():
    tank = Tank.read(TOP_CELL)
    fed = replace(tank, feed=0.1e-9)
    added = low_frequency_inductance(fed.elements()) - low_frequency_inductance(tank.elements())
    assert added == pytest.approx(0.2e-9, rel=1e-3)


def test_translated_coil_adds_the_mutual_inductance():
    # 2 L (1 - K) = 9.2448 nH for the mirror image and 2 L (1 + K) = 9.9552 nH for a translated copy
    # The coils alone, since the varactor's loss across the tank shunts the coils' resistance
    coil = Coil()
    mirror = Tank((), coil)
    copy = Tank((), translated(coil))
    assert low_frequency_inductance(mirror.elements()) == pytest.approx(9.2448e-9, rel=1e-3)
    assert low_frequency_inductance(copy.elements()) == pytest.approx(9.9552e-9, rel=1e-3)

    assert translated(coil).coupling == -0.037
    assert translated(translated(coil)) == coil


def test_tank_wiring_adds_a_capacitor_on_each_tank_node():
    # 10 fF a node is 5 fF across
    tank = Tank.read(TOP_CELL)
    wired = replace(tank, wiring=10e-15)
    added = differential_admittance(wired.elements(), CHANNEL) - differential_admittance(tank.elements(), CHANNEL)
    assert added == pytest.approx(1j * OMEGA * 5e-15, rel=1e-6)
    assert tank.elements() == tank_elements(TOP_CELL)


# HARMONIC VOLTAGES

F0 = resonance(10e-9, 440e-15)
DRIVE = {3: 0.03 * cmath.exp(1j * math.radians(60)), 5: -0.01j, 7: 0.004}


def harmonic_oscillator(harmonics, pair_capacitance=0.0, drive=None, loss=100e-6):
    """10 nH with 440 fF across in all, the pair's share included, and nothing else reactive."""
    tank = ideal_lc(across=440e-15 - pair_capacitance, each_side=None)
    return Oscillator(tank, linear_pair(1e-3, 1e-3, pair_capacitance, harmonics, drive=drive), Load(loss, 0.0))


def linear_admittance(n, pair_capacitance, loss=100e-6):
    """The harmonic oscillator's tank and load at n f0, without the pair's capacitance."""
    omega = 2 * math.pi * n * F0
    return complex(loss, omega * (440e-15 - pair_capacitance) - 1 / (omega * 10e-9))


@pytest.mark.parametrize("pair_capacitance", [0.0, 30e-15])
def test_sine_drive_harmonics_are_currents_over_the_passive_admittance(pair_capacitance):
    # w0 C = 6.633 mS, B(3 f0) = 8/3 w0 C = 17.69 mS and B(5 f0) = 24/5 w0 C = 31.84 mS, beside 100 uS.
    # The pair's capacitance counts in C, so V_n = -I_n / Y(n f0) does not move with it.
    oscillator = harmonic_oscillator({3: 0.5e-3, 5: 0.3e-3}, pair_capacitance)
    voltages = oscillator.harmonic_voltages(F0, 1.0)
    assert voltages[3] == pytest.approx(complex(-1.5980e-4, 2.82658e-2), rel=1e-5)
    assert voltages[5] == pytest.approx(complex(-2.9593e-5, 9.42214e-3), rel=1e-5)
    assert voltages[7] == 0

    point = oscillator.solve(2.4e9)
    assert point.harmonics == oscillator.harmonic_voltages(point.frequency, point.amplitude)


@pytest.mark.parametrize("factor", [-1, 2, 1j])
def test_harmonic_voltages_follow_the_harmonic_current(factor):
    base = harmonic_oscillator({3: 0.5e-3}).harmonic_voltages(F0, 1.0)
    changed = harmonic_oscillator({3: factor * 0.5e-3}).harmonic_voltages(F0, 1.0)
    assert changed[3] == pytest.approx(factor * base[3], rel=1e-12)


def test_zero_harmonic_currents_leave_a_sine():
    point = harmonic_oscillator({}).solve(2.4e9)
    assert point.harmonics == {3: 0, 5: 0, 7: 0}
    assert point.swing == pytest.approx(2 * point.amplitude, rel=1e-9)

    again = harmonic_oscillator({}, drive=point.harmonics).solve(point.frequency)
    assert again.frequency == pytest.approx(point.frequency, rel=1e-9)


@pytest.mark.parametrize("pair_capacitance", [0.0, 30e-15])
def test_a_drive_that_balances_the_tank_is_kept(pair_capacitance):
    # The pair's harmonic current, its capacitance's share in it, is the one the tank takes at the drive
    harmonics = {n: -linear_admittance(n, pair_capacitance) * DRIVE[n] for n in HARMONICS}
    voltages = harmonic_oscillator(harmonics, pair_capacitance, drive=DRIVE).harmonic_voltages(F0, 1.0)
    for n in HARMONICS:
        assert voltages[n] == pytest.approx(DRIVE[n], rel=1e-9)


def test_one_step_is_exact_when_the_pair_is_linear_at_the_harmonics():
    # I_n = I_source + j n w Cp V_n balances at V_n = -I_source / Y(n f0), whatever the drive
    capacitance = 30e-15
    source = {3: 0.5e-3, 5: 0.3e-3, 7: 0}
    harmonics = {n: source[n] + 2j * math.pi * n * F0 * capacitance * DRIVE[n] for n in HARMONICS}
    voltages = harmonic_oscillator(harmonics, capacitance, drive=DRIVE).harmonic_voltages(F0, 1.0)
    assert voltages[3] == pytest.approx(complex(-1.5980e-4, 2.82658e-2), rel=1e-5)
    assert voltages[5] == pytest.approx(complex(-2.9593e-5, 9.42214e-3), rel=1e-5)
    assert voltages[7] == pytest.approx(0, abs=1e-12)


# SWING

@pytest.mark.parametrize("third, sign", [(-0.5e-3j, 1), (0.5e-3j, -1)])
def test_swing_holds_a_third_harmonic_in_phase(third, sign):
    # I3/V1 = -j 0.5 mS drives V3 = (0.028266 + 0.00016j) V1, close to +0.02827 V1 cos 3wt, which peaks with
    # the fundamental, so the swing is 2 A (1 + 0.02827), and the opposite current flattens it to 2 A (1 - 0.02827).
    point = harmonic_oscillator({3: third}).solve(2.4e9)
    assert point.harmonics[3] == pytest.approx(sign * complex(2.82658e-2, 1.5980e-4), rel=1e-5)
    assert point.swing == pytest.approx(2 * point.amplitude * (1 + sign * 2.82658e-2), rel=1e-5)


def test_swing_of_a_third_harmonic_in_quadrature():
    # With next to no loss, I3/V1 = 0.5 mS drives V3 = 0.02827j V1, which adds -r sin(3 theta) to cos(theta).
    # The wave peaks near theta = -3 r at 1.003524, which is 1 + 4.5 r^2 to leading order, and dips as far.
    point = harmonic_oscillator({3: 0.5e-3}, loss=1e-7).solve(2.4e9)
    assert point.harmonics[3] == pytest.approx(2.82667e-2j, rel=1e-5)
    assert point.swing == pytest.approx(2 * point.amplitude * 1.003524, rel=1e-6)


# HARMONIC PULL ON VAN DER POL'S OSCILLATOR

def van_der_pol_pull(eps, steps_per_cycle=200, cycles=60, kept=30):
    """Fractional frequency shift of x'' - eps (1 - x^2) x' + x = 0, by fixed-step RK4."""
    def slope(x, v):
        return v, eps * (1 - x * x) * v - x

    step = 2 * math.pi / steps_per_cycle
    x, v, time, crossings = 2.0, 0.0, 0.0, []
    for _ in range(steps_per_cycle * cycles):
        k1 = slope(x, v)
        k2 = slope(x + step / 2 * k1[0], v + step / 2 * k1[1])
        k3 = slope(x + step / 2 * k2[0], v + step / 2 * k2[1])
        k4 = slope(x + step * k3[0], v + step * k3[1])
        new_x = x + step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        v += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        if x < 0 <= new_x:
            crossings.append(time + step * x / (x - new_x))
        x, time = new_x, time + step
    period = (crossings[-1] - crossings[-1 - kept]) / kept
    return 2 * math.pi / period - 1


VAN_DER_POL_INDUCTANCE = 10e-9
VAN_DER_POL_CAPACITANCE = 440e-15
VAN_DER_POL_LOSS = 200e-6


def van_der_pol_curve(eps, amplitudes, frequency, drive=None, points=256):
    """Records of a pair current -(a + G) v + b v^3 under v = A cos(theta) + sum Re(A V_n exp(j n theta)).

    With the load's G the net current is -a v + b v^3 on 10 nH and 440 fF, van der Pol's equation with
    eps = a sqrt(L/C), and b = 4a/3 puts its amplitude at 1 V.
    """
    net = eps / math.sqrt(VAN_DER_POL_INDUCTANCE / VAN_DER_POL_CAPACITANCE)
    cubic = 4 * net / 3
    theta = np.linspace(0, 2 * math.pi, points, endpoint=False)
    records = []
    for amplitude in amplitudes:
        voltage = amplitude * np.cos(theta)
        for n, ratio in (drive or {}).items():
            voltage += (amplitude * ratio * np.exp(1j * n * theta)).real
        current = -(net + VAN_DER_POL_LOSS) * voltage + cubic * voltage ** 3
        coefficients = 2 * np.fft.fft(current) / points
        records.append(PairRecord(amplitude, complex(coefficients[1]) / amplitude,
                                  {n: complex(coefficients[n]) / amplitude for n in HARMONICS}, 0.9))
    return PairCurve(records, frequency, drive)


def van_der_pol_oscillator(curve):
    tank = [Element("L1", "tankp", "tankn", VAN_DER_POL_INDUCTANCE),
            Element("C1", "tankp", "tankn", VAN_DER_POL_CAPACITANCE)]
    return Oscillator(tank, curve, Load(VAN_DER_POL_LOSS, 0.0))


def van_der_pol_sine_point(eps):
    return van_der_pol_oscillator(van_der_pol_curve(eps, (0.8, 0.9, 1.1, 1.2), CHANNEL)).solve(CHANNEL)


def van_der_pol_driven_point(eps, sine_point):
    """The bench's harmonic pass, the pair driven with the harmonics that the sine-driven balance predicts."""
    amplitudes = [sine_point.amplitude * share for share in HARMONIC_SPREAD]
    curve = van_der_pol_curve(eps, amplitudes, sine_point.frequency, sine_point.harmonics)
    return van_der_pol_oscillator(curve).solve(sine_point.frequency)


def test_van_der_pol_reference_is_pulled_by_eps_squared_over_16():
    # 1 - eps^2/16 with an eps^4 term of 17/3072 eps^4, under 1 % of the pull at eps = 0.3
    assert van_der_pol_pull(0.2) == pytest.approx(-0.0025, rel=0.01)
    assert van_der_pol_pull(0.3) == pytest.approx(-0.005625, rel=0.01)

    # x = 2 cos(t) + eps (3/4 sin(t) - 1/4 sin(3t)) to first order, so V3 = j eps/8 at 1 V
    point = van_der_pol_sine_point(0.2)
    assert point.amplitude == pytest.approx(1.0, rel=1e-6)
    assert abs(point.harmonics[3]) == pytest.approx(0.2 / 8, rel=1e-4)
    assert cmath.phase(point.harmonics[3]) == pytest.approx(math.pi / 2, abs=0.02)


@pytest.mark.parametrize("eps", [0.2, 0.3])
def test_driven_pass_is_pulled_as_the_van_der_pol_oscillator(eps):
    sine = van_der_pol_sine_point(eps)
    driven = van_der_pol_driven_point(eps, sine)

    # a sine drive leaves a memoryless pair without susceptance, so only the driven pass moves f0
    assert sine.frequency == pytest.approx(resonance(VAN_DER_POL_INDUCTANCE, VAN_DER_POL_CAPACITANCE), rel=1e-8)
    assert driven.frequency < sine.frequency
    assert driven.frequency / sine.frequency - 1 == pytest.approx(van_der_pol_pull(eps), rel=0.05)


def test_driven_pull_goes_as_eps_squared():
    pulls = []
    for eps in (0.2, 0.3):
        sine = van_der_pol_sine_point(eps)
        pulls.append(van_der_pol_driven_point(eps, sine).frequency / sine.frequency - 1)
    assert pulls[1] / pulls[0] == pytest.approx(2.25, rel=0.02)


# PHASE NOISE

THERMAL = 4 * BOLTZMANN * 300


def test_noise_factor_known_answer():
    # gamma 1.5 from the pair and 0.5 from the tail give F = 3
    record = NoiseRecord(pair_current=THERMAL * 1.5 * 2e-3, pair_conductance=2e-3,
                         tail_current=math.pi ** 2 * THERMAL * 600e-6 * 0.5)
    assert noise_factor(record, 600e-6, 300) == pytest.approx(3.0, rel=1e-12)

    # the tail term scales with 1/G and the pair term does not
    assert noise_factor(record, 300e-6, 300) == pytest.approx(3.5, rel=1e-12)
    assert noise_factor(record, 600e-6, 600) == pytest.approx(2.0, rel=1e-12)

    # each part on its own, the pair's first
    assert noise_terms(record, 600e-6, 300) == pytest.approx((1.5, 0.5), rel=1e-12)
    assert noise_terms(record, 300e-6, 300) == pytest.approx((1.5, 1.0), rel=1e-12)


def test_leeson_known_answer():
    # 2 F k T / Ps = 2 x 2 x 1.380649e-23 x 300 / 1e-3 = 1.6568e-17 and (2.4e9 / (2 x 10 x 1e6))^2 = 14400,
    # so 10 log10(1.6568e-17 x 14401) = -126.223 dBc/Hz
    level = leeson(1e6, 2.4e9, 1e-3, 10, 2.0, 300)
    assert level == pytest.approx(-126.2234, abs=1e-3)

    # twice the noise factor or half the power is 3.01 dB worse, half the Q near 6.02 dB worse
    assert leeson(1e6, 2.4e9, 1e-3, 10, 4.0, 300) - level == pytest.approx(3.0103, abs=1e-4)
    assert leeson(1e6, 2.4e9, 0.5e-3, 10, 2.0, 300) - level == pytest.approx(3.0103, abs=1e-4)
    assert leeson(1e6, 2.4e9, 1e-3, 5, 2.0, 300) - level == pytest.approx(10 * math.log10(57601 / 14401), abs=1e-6)
    assert leeson(2e6, 2.4e9, 1e-3, 10, 2.0, 300) - level == pytest.approx(10 * math.log10(3601 / 14401), abs=1e-6)


def test_phase_noise_takes_the_tank_power():
    # Ps = A^2 G / 2 = 1.2^2 500 uS / 2 = 360 uW
    point = Operating(frequency=2.4e9, amplitude=1.2, swing=2.4, common_mode=0.9, conductance=500e-6,
                      quality=12.0, harmonics={})
    record = NoiseRecord(pair_current=THERMAL * 1e-3, pair_conductance=1e-3,
                         tail_current=math.pi ** 2 * THERMAL * 500e-6 * 0.25)
    level, factor = phase_noise(point, record, 300)
    assert factor == pytest.approx(2.25, rel=1e-12)
    assert level == pytest.approx(leeson(1e6, 2.4e9, 360e-6, 12.0, 2.25, 300), abs=1e-9)


@pytest.mark.parametrize("position", range(6))
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_leeson_rejects_inputs_at_or_below_zero(position, value):
    inputs = [1e6, 2.4e9, 1e-3, 10, 2.0, 300]
    inputs[position] = value
    with pytest.raises(ModelError, match="above zero"):
        leeson(*inputs)


@pytest.mark.parametrize("change", [
    dict(pair_current=0.0), dict(tail_current=-1e-24), dict(pair_conductance=0.0),
    dict(conductance=0.0), dict(temperature=-1.0),
])
def test_noise_factor_rejects_inputs_at_or_below_zero(change):
    values = dict(pair_current=1e-23, pair_conductance=1e-3, tail_current=1e-23, conductance=500e-6,
                  temperature=300.0)
    values.update(change)
    record = NoiseRecord(values["pair_current"], values["pair_conductance"], values["tail_current"])
    with pytest.raises(ModelError):
        noise_factor(record, values["conductance"], values["temperature"])


# PAIR CURVE

def quadratic(amplitude):
    return -3e-3 + 2e-3 * amplitude - 0.4e-3 * amplitude ** 2


def test_pair_curve_is_exact_on_a_quadratic():
    amplitudes = (1.6, 0.4, 1.0, 0.7, 1.3)  # out of order on purpose
    records = [PairRecord(amplitude, complex(quadratic(amplitude), OMEGA * 100e-15 * amplitude ** 2),
                          {3: (1 + 2j) * 1e-4 * amplitude ** 2, 5: 0j, 7: 0j}, 0.8 + 0.05 * amplitude)
               for amplitude in amplitudes]
    curve = PairCurve(records, CHANNEL)
    for amplitude in (0.4, 0.55, 0.93, 1.31, 1.6):
        assert curve.conductance(amplitude) == pytest.approx(quadratic(amplitude), rel=1e-12, abs=0)
        assert curve.capacitance(amplitude) == pytest.approx(100e-15 * amplitude ** 2, rel=1e-12, abs=0)
        assert curve.harmonic(3, amplitude) == pytest.approx((1 + 2j) * 1e-4 * amplitude ** 2, rel=1e-12, abs=0)
        assert curve.common_mode(amplitude) == pytest.approx(0.8 + 0.05 * amplitude, rel=1e-12)


def test_pair_curve_is_continuous_between_records():
    # a curve that no quadratic fits, whose nearest three records change at 1.15 V
    amplitudes = (0.7, 1.0, 1.3, 1.6)
    capacitance = {0.7: 188e-15, 1.0: 206e-15, 1.3: 226e-15, 1.6: 240e-15}
    records = [PairRecord(amplitude, complex(quadratic(amplitude), OMEGA * capacitance[amplitude]),
                          {3: 0j, 5: 0j, 7: 0j}, 1.0) for amplitude in amplitudes]
    curve = PairCurve(records, CHANNEL)
    for middle in (0.85, 1.15, 1.45):
        below, above = curve.capacitance(middle - 1e-9), curve.capacitance(middle + 1e-9)
        assert abs(above - below) < 1e-19  # the nearest-three curve jumped by 1 fF here
    for amplitude in amplitudes:
        assert curve.capacitance(amplitude) == pytest.approx(capacitance[amplitude], rel=1e-12, abs=0)


def test_pair_curve_does_not_extrapolate():
    curve = PairCurve([record(amplitude, quadratic(amplitude)) for amplitude in (0.4, 0.7, 1.0)], CHANNEL)
    for amplitude in (0.39, 1.01):
        with pytest.raises(ModelError, match="outside"):
            curve.conductance(amplitude)


def test_pair_curve_needs_three_distinct_amplitudes():
    with pytest.raises(ModelError, match="at least three"):
        PairCurve([record(amplitude, quadratic(amplitude)) for amplitude in (0.4, 0.7)], CHANNEL)
    with pytest.raises(ModelError, match="share one amplitude"):
        PairCurve([record(amplitude, quadratic(amplitude)) for amplitude in (0.4, 0.7, 0.7)], CHANNEL)
