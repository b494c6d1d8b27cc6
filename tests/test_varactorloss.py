import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lcvco.measure import MeasurementError
from lcvco.varactorloss import (COLUMNS, cycle_conductance, finger_conductance, fingers_per_side, loss_by_tune,
                                loss_figures, read_sweep)

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * 2.44e9


def write_sweep(path, rows):
    lines = [" " + "".join(f"{name:<16}" for name in COLUMNS)]
    lines += [" " + "".join(f"{value: .8e}  " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sweep_rows(tunes, gds_of, common_mode=1.0, amplitude=0.5, capacitance=5e-15):
    """A grid of gate voltages at each vtune, with gds from gds_of(gate, tune) and a fixed capacitance."""
    rows = []
    for tune in tunes:
        for gate in np.linspace(0, 2, 401):
            rows.append((gate, tune, gds_of(gate, tune), -capacitance / 2, -capacitance / 2, common_mode, amplitude))
    return rows


# FINGER

def test_finger_conductance_known_answer():
    # 1 mS of channel is 83.3 Ohm at R/12, in series with 10 fF
    series = 1 / 12e-3
    reactance = OMEGA * 10e-15 * series
    expected = OMEGA ** 2 * 10e-15 ** 2 * series / (1 + reactance ** 2)
    assert finger_conductance([1e-3], [10e-15])[0] == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.9584e-6, rel=1e-4)


def test_finger_conductance_peaks_where_the_reactance_equals_the_channel():
    # At omega C R/12 = 1 the parallel conductance is omega C / 2
    gds = OMEGA * 5e-15 / 12
    assert finger_conductance([gds], [5e-15])[0] == pytest.approx(OMEGA * 5e-15 / 2, rel=1e-12)


def test_off_channel_or_no_capacitance_has_no_loss():
    assert list(finger_conductance([0.0, 1e-3, -1e-15], [5e-15, 0.0, 5e-15])) == [0.0, 0.0, 0.0]


# CYCLE

def test_flat_conductance_is_its_own_cycle_average():
    gate = np.linspace(0, 2, 201)
    assert cycle_conductance(gate, np.full(gate.size, 3e-6), 1.0, 0.5) == pytest.approx(3e-6, rel=1e-6)


def test_half_swing_counts_half():
    gate = np.linspace(0, 2, 2001)
    conductance = np.where(gate > 1.0, 4e-6, 0.0)
    assert cycle_conductance(gate, conductance, 1.0, 0.5) == pytest.approx(2e-6, rel=2e-3)


def test_loss_at_the_common_mode_counts_more_than_at_the_peak():
    gate = np.linspace(0, 2, 4001)
    near_middle = np.where(abs(gate - 1.0) < 0.05, 1e-4, 0.0)
    near_peak = np.where(abs(gate - 1.45) < 0.05, 1e-4, 0.0)

    # A band 0.1 V wide at the crossing takes 2 x 0.1 / (pi 0.5) of the cycle at weight 2
    middle = cycle_conductance(gate, near_middle, 1.0, 0.5)
    assert middle == pytest.approx(1e-4 * 2 * 2 * math.asin(0.1) / math.pi, rel=0.02)

    # The band next to the peak holds the gate for 2 acos(0.8) of the cycle, where the voltage barely moves
    peak = cycle_conductance(gate, near_peak, 1.0, 0.5)
    angle = math.acos(0.8)
    assert peak == pytest.approx(1e-4 * (angle - math.sin(angle) * math.cos(angle)) / math.pi, rel=0.02)
    assert peak < middle / 2


def test_swing_beyond_the_sweep_fails():
    gate = np.linspace(0, 1.4, 141)
    with pytest.raises(MeasurementError, match="does not cover"):
        cycle_conductance(gate, np.zeros(gate.size), 1.0, 0.5)


# SWEEP

def test_cell_has_twelve_fingers_a_side():
    assert fingers_per_side() == 12


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xvn12 vtune tankn", "xvn12 vtune tankp"), "13 fingers on tankp and 11"),
    (lambda text: text.replace("xvp3 vtune tankp vtune vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35",
                               "xvp3 vtune tankp vtune vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5"), "not w=4"),
    (lambda text: text.replace("xvp3 vtune tankp", "xvp3 vtune vtune"), "off the tank nodes"),
])
def test_changed_varactor_fails(tmp_path, change, message):
    path = tmp_path / "vco_varactor.spice"
    path.write_text(change((ROOT / "cells/vco_varactor.spice").read_text()))
    with pytest.raises(MeasurementError, match=message):
        fingers_per_side(path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vtune_in_either_order(tmp_path, order):
    # The channel conducts 100 times more at vtune = 0.2 than at 0.6, so 0.6 sits nearer the peak
    def gds(gate, tune):
        return 1e-3 * math.exp((gate - 1.0 - tune) / 0.1) if tune < 0.4 else 1e-5 * math.exp((gate - 1.0) / 0.1)

    write_sweep(tmp_path / "varactor_loss.dat", sweep_rows([0.2, 0.6][::order], gds))
    rows = {tune: (quasi, cycle) for tune, quasi, cycle, _ in loss_by_tune(read_sweep(tmp_path / "varactor_loss.dat"), 12)}
    assert rows[0.6][0] > rows[0.2][0]

    # Six fingers' worth across the tank, each R/12 in series with 5 fF at the common mode
    assert rows[0.6][0] == pytest.approx(6 * finger_conductance([1e-5], [5e-15])[0], rel=1e-6)
    figures = loss_figures(tmp_path)
    assert figures["quasi_vtune_v"] == 0.6
    assert figures["g_quasi_us"] == pytest.approx(1e6 * rows[0.6][0], rel=1e-9)
    assert figures["r_loss_kohm"] == pytest.approx(1e-3 / max(cycle for _, cycle in rows.values()), rel=1e-9)
    assert figures["amplitude_v"] == 0.5


def test_positive_charge_derivatives_are_a_swapped_sign(tmp_path):
    rows = [(gate, tune, gds, -cgs, -cgd, cm, amplitude)
            for gate, tune, gds, cgs, cgd, cm, amplitude in sweep_rows([0.0], lambda gate, tune: 1e-4)]
    write_sweep(tmp_path / "varactor_loss.dat", rows)
    with pytest.raises(MeasurementError, match="nowhere positive"):
        loss_figures(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda rows: [row[:6] + (0.5 + 0.1 * (index % 2),) for index, row in enumerate(rows)], "not constant"),
    (lambda rows: [row[:2] + (-1e-6,) + row[3:] for row in rows], "negative channel conductance"),
    (lambda rows: [row[:6] + (0.0,) for row in rows], "amplitude"),
])
def test_garbled_sweep_fails(tmp_path, change, message):
    write_sweep(tmp_path / "varactor_loss.dat", change(sweep_rows([0.0], lambda gate, tune: 1e-4)))
    with pytest.raises(MeasurementError, match=message):
        loss_figures(tmp_path)


def test_missing_or_garbled_record_fails_the_command(tmp_path):
    def run():
        return subprocess.run([sys.executable, "-m", "lcvco.varactorloss", str(tmp_path)], cwd=ROOT,
                              capture_output=True, text=True, check=False)

    result = run()
    assert result.returncode == 1 and "cannot read" in result.stderr
    write_sweep(tmp_path / "varactor_loss.dat", sweep_rows([0.0], lambda gate, tune: 1e-4))
    text = (tmp_path / "varactor_loss.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "varactor_loss.dat").write_text("\n".join(text) + "\n")
    result = run()
    assert result.returncode == 1 and "non-numeric" in result.stderr
