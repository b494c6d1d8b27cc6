import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lcvco.ladder import (Coil, coil_admittance, ladder_elements, main, parallel_equivalent,
                          series_l_rs, tank_admittance, tank_impedance, write_netlist)

ROOT = Path(__file__).resolve().parents[1]
COIL = Coil()
CHANNEL = 2.44e9


def one_coil(sections, freq):
    return series_l_rs(coil_admittance(COIL, sections, freq), freq)


def test_one_section_is_the_lumped_coil():
    values = {element.name: element.value for element in ladder_elements(COIL, 1)}
    assert values == {"L_a1": 4.8e-9, "Rs_a1": 3.3, "Cp_a0": 310e-15, "Rsub_a0": 7.0,
                      "Cp_a1": 310e-15, "Rsub_a1": 7.0}

    series = one_coil(1, CHANNEL)
    assert series.inductance == pytest.approx(4.8e-9, rel=1e-9)
    assert series.resistance == pytest.approx(3.3, rel=1e-9)


def test_series_l_and_rs_fall_with_frequency():
    sweep = [one_coil(10, freq) for freq in np.linspace(0.1e9, 3e9, 30)]
    inductance = np.array([point.inductance for point in sweep])
    resistance = np.array([point.resistance for point in sweep])
    assert np.all(np.diff(inductance) < 0)
    assert np.all(np.diff(resistance) < 0)


def test_error_against_fine_ladder_shrinks():
    reference = one_coil(40, CHANNEL)
    coarse = [one_coil(sections, CHANNEL) for sections in (1, 2, 5, 10)]
    l_error = [abs(point.inductance / reference.inductance - 1) for point in coarse]
    q_error = [abs(point.quality / reference.quality - 1) for point in coarse]
    assert all(np.diff(l_error) < 0) and all(np.diff(q_error) < 0)
    assert l_error[-1] < 0.015
    assert l_error == pytest.approx([0.1226, 0.0576, 0.0211, 0.0090], rel=0.05)

    # The hand figures were taken from the one-port L with the far end grounded, Im(1/Y11)/w.
    omega = 2 * math.pi * CHANNEL

    def one_port(sections):
        return (1 / coil_admittance(COIL, sections, CHANNEL)[0, 0]).imag / omega

    one_port_error = [one_port(sections) / one_port(40) - 1 for sections in (1, 2, 5, 10)]
    assert one_port_error == pytest.approx([0.155, 0.067, 0.023, 0.0095], rel=0.05)


def test_ngspice_matches_nodal_analysis(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    write_netlist(tmp_path / "vco_tank.spice", COIL, 10)
    frequencies = (1e9, 2.44e9, 3e9)

    # DECK
    runs = []
    for k, freq in enumerate(frequencies):
        runs += [f"ac lin 1 {freq:g} {freq:g}", f"wrdata point{k}.txt i(vp) i(vn)"]
    deck = "\n".join([
        "vco_tank differential AC check",
        ".include vco_tank.spice",
        "Xtank tankp tankn 0 vco_tank",
        "Vp tankp 0 dc 0 ac 0.5",
        "Vn tankn 0 dc 0 ac 0.5 180",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *runs,
        "quit",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "ac.cir").write_text(deck)
    result = subprocess.run([ngspice, "-b", "ac.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    # COMPARE
    drive = np.array([0.5, -0.5])
    for k, freq in enumerate(frequencies):
        rows = (tmp_path / f"point{k}.txt").read_text().split("\n")
        rows = [row for row in rows if row.strip()]
        assert len(rows) == 1, rows
        numbers = [float(field) for field in rows[0].split()]
        assert len(numbers) == 5 and numbers[0] == pytest.approx(freq), numbers

        # A source's current is positive from its + node through the source, so it is -Y v.
        simulated = -np.array([complex(numbers[1], numbers[2]), complex(numbers[3], numbers[4])])
        expected = tank_admittance(COIL, 10, freq) @ drive
        scale = np.abs(expected)
        assert np.all(np.abs(simulated.real - expected.real) < 1e-3 * scale), (freq, simulated, expected)
        assert np.all(np.abs(simulated.imag - expected.imag) < 1e-3 * scale), (freq, simulated, expected)


def test_bad_input_is_rejected():
    for sections in (0, -1, 2.5, True):
        with pytest.raises(ValueError, match="integer of at least 1"):
            ladder_elements(COIL, sections)
    with pytest.raises(ValueError, match="inductance must be a finite value above zero"):
        Coil(inductance=-4.8e-9)
    with pytest.raises(ValueError, match="resistance must be a finite value above zero"):
        Coil(resistance=0.0)
    with pytest.raises(ValueError, match="port_capacitance"):
        Coil(port_capacitance=float("nan"))
    for coupling in (1.0, -1.2):
        with pytest.raises(ValueError, match=r"\|K\| < 1"):
            Coil(coupling=coupling)
    with pytest.raises(SystemExit) as stop:
        main(["--sections", "0", "--output", "unused.spice"])
    assert stop.value.code != 0


def test_extraction_known_answer_and_garbled_input():
    omega = 2 * math.pi * 1e9
    equivalent = parallel_equivalent(complex(1.0, 10.0), 1e9)
    assert equivalent.resistance == pytest.approx(101.0)
    assert equivalent.quality == pytest.approx(10.0)
    assert equivalent.inductance == pytest.approx(101.0 / (10.0 * omega))

    with pytest.raises(ValueError, match="not a lossy inductor"):
        parallel_equivalent(complex(1.0, -10.0), 1e9)
    with pytest.raises(ValueError, match="frequency"):
        parallel_equivalent(complex(1.0, 10.0), 0.0)
    with pytest.raises(ValueError, match="2x2"):
        series_l_rs(np.ones(3), 1e9)
    with pytest.raises(ValueError, match="2x2"):
        series_l_rs([[1, np.nan], [np.nan, 1]], 1e9)


def test_tank_parallel_equivalent_at_channel():
    tank = parallel_equivalent(tank_impedance(COIL, 10, CHANNEL), CHANNEL)
    assert tank.inductance == pytest.approx(12.27e-9, rel=0.02)
    assert tank.resistance == pytest.approx(2.56e3, rel=0.02)
    assert tank.quality == pytest.approx(13.6, rel=0.02)


def test_coupling_opposes_in_differential_mode():
    freq = 100e6
    inductance = tank_impedance(COIL, 10, freq).imag / (2 * math.pi * freq)
    assert inductance == pytest.approx(2 * 4.8e-9 * (1 - 0.037), rel=0.01)
    assert inductance != pytest.approx(2 * 4.8e-9 * (1 + 0.037), rel=0.01)


def test_committed_netlist_is_current(tmp_path):
    rebuilt = tmp_path / "vco_tank.spice"
    subprocess.run([sys.executable, "-m", "lcvco.ladder", "--sections", "10", "--output", str(rebuilt)],
                   cwd=ROOT, check=True)
    assert (ROOT / "cells" / "vco_tank.spice").read_bytes() == rebuilt.read_bytes()
