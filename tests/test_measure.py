import math
import os
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from lcvco.measure import (
    MeasurementError,
    band_edges,
    band_overlap,
    clock_swing,
    duty,
    first_peak,
    fundamental_admittance,
    knee_voltage,
    loop_gain,
    mean_over,
    oscillation,
    read_wrdata,
    settling_time,
    startup_time,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
F_TANK = 2.4e9


# SIGNALS

def uneven_time(stop, seed=1, shortest=5e-12, longest=15e-12):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(time, frequency, duty_pct, low, high, delay=0.0, edge=0.2):
    """Trapezoid clock whose threshold crossings at (low + high) / 2 fall exactly at the edge centres."""
    phase = ((time - delay) * frequency + edge) % 1 - edge
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((duty_pct / 100 - phase) / edge + 0.5, 0, 1)
    return low + (high - low) * np.minimum(rise, fall)


def write_wrdata(path, vectors):
    lines = [" " + "".join(f"{name:<16}" for name in vectors)]
    for row in zip(*vectors.values()):
        lines.append(" " + "".join(f"{value: .8e}  " for value in row))
    path.write_text("\n".join(lines) + "\n")


# READER

def test_read_ngspice_ac_file():
    # Written by ngspice 45 from the R-C deck beside it (1 kOhm, 1 pF).
    waves = read_wrdata(CASES / "measure_rc_ac.dat", required=("frequency", "vout", "gain"))
    frequency = waves["frequency"]
    expected = 1 / (1 + 2j * math.pi * frequency * 1e3 * 1e-12)
    assert not np.iscomplexobj(frequency)
    assert np.allclose(waves["vout"], expected, rtol=0, atol=1e-8)
    assert np.allclose(waves["gain"], np.abs(expected), rtol=0, atol=1e-8)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" time  tankp\n", "no data"),
    (" time  tankp\n 0.0  0.1\n 1e-12\n", "1 fields under a header of 2"),
    (" time  tankp\n 0.0  0.1\n 1e-12  0.1x\n", "non-numeric"),
    (" time  tankp\n 0.0  nan\n", "not finite"),
    (" time  tankp  time  tankn\n 0.0  0.1  0.0  0.2\n", "wr_singlescale"),
])
def test_read_rejects_garbled_file(tmp_path, text, message):
    path = tmp_path / "bench.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_read_rejects_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")
    path = tmp_path / "bench.dat"
    write_wrdata(path, {"time": [0.0, 1e-12], "tankp": [0.9, 0.9]})
    with pytest.raises(MeasurementError, match="no vector tankn"):
        read_wrdata(path, required=("time", "tankp", "tankn"))


# OSCILLATION

def test_oscillation_frequency_and_swing():
    time = uneven_time(30e-9)
    diff = 0.05 + 0.6 * np.sin(2 * math.pi * F_TANK * time)
    settled = oscillation(time, diff)
    assert settled.frequency == pytest.approx(F_TANK, rel=1e-4)
    assert settled.swing == pytest.approx(1.2, rel=0.01)
    assert settled.end - settled.start == pytest.approx(20 / F_TANK, rel=1e-4)
    assert settled.end > time[-1] - 1 / F_TANK


def test_oscillation_uses_the_last_cycles():
    time = uneven_time(40e-9)
    switch = 30 / 2.0e9
    diff = np.where(time < switch,
                    0.2 * np.sin(2 * math.pi * 2.0e9 * time),
                    0.6 * np.sin(2 * math.pi * F_TANK * (time - switch)))
    settled = oscillation(time, diff)
    assert settled.frequency == pytest.approx(F_TANK, rel=1e-4)
    assert settled.swing == pytest.approx(1.2, rel=0.01)


def test_oscillation_rejects_flat_and_short_records():
    time = uneven_time(30e-9)
    with pytest.raises(MeasurementError, match="no oscillation"):
        oscillation(time, 1e-3 * np.sin(2 * math.pi * F_TANK * time))
    with pytest.raises(MeasurementError, match="0 rising zero crossings"):
        oscillation(time, np.full_like(time, 0.3))
    short = time[time < 15 / F_TANK]
    with pytest.raises(MeasurementError, match="for 20 cycles"):
        oscillation(short, 0.6 * np.sin(2 * math.pi * F_TANK * short))


# CLOCK AND AVERAGES

def test_duty_of_a_30_percent_clock():
    time = uneven_time(20e-9)
    out = clock(time, F_TANK, 30, 0.0, 1.8, delay=0.1e-9)
    assert duty(time, out, 0.9, 2e-9, 18e-9) == pytest.approx(30, abs=1e-6)
    assert duty(time, 1.8 - out, 0.9, 2e-9, 18e-9) == pytest.approx(70, abs=1e-6)


def test_duty_needs_a_whole_period():
    time = uneven_time(20e-9)
    out = clock(time, F_TANK, 30, 0.0, 1.8)
    with pytest.raises(MeasurementError, match="rising crossings"):
        duty(time, out, 0.9, 2.05e-9, 2.3e-9)


def test_clock_swing_and_mean_over_whole_cycles():
    time = uneven_time(20e-9)
    current = 4e-3 + 1e-3 * np.sin(2 * math.pi * F_TANK * time)
    start, stop = 5 / F_TANK, 45 / F_TANK
    assert mean_over(time, current, start, stop) == pytest.approx(4e-3, rel=1e-4)
    assert mean_over(time, 2 * time, start, stop) == pytest.approx(start + stop, rel=1e-9)
    assert clock_swing(time, current, start, stop) == pytest.approx(2e-3, rel=0.01)
    with pytest.raises(MeasurementError, match="not inside the record"):
        mean_over(time, current, start, 30e-9)


# START-UP

def test_startup_time_of_an_exponential_envelope():
    tau, enable = 5e-9, 2e-9
    time = uneven_time(100e-9)
    growth = np.clip(1 - np.exp(-(time - enable) / tau), 0, None)
    diff = 0.6 * growth * np.sin(2 * math.pi * F_TANK * (time - enable))
    final = oscillation(time, diff).swing
    assert startup_time(time, diff, enable, final) == pytest.approx(tau * math.log(10), rel=0.01)
    assert startup_time(time, diff, enable, final, fraction=0.5) == pytest.approx(tau * math.log(2), rel=0.02)
    with pytest.raises(MeasurementError, match="never"):
        startup_time(time[time < 8e-9], diff[time < 8e-9], enable, final)


def test_first_peak_of_a_ringing_pulse():
    tau, onset = 2e-9, 1e-9
    omega = 2 * math.pi * F_TANK
    time = np.arange(0, 5e-9, 1e-12)
    ring = np.exp(-(time - onset) / tau) * np.sin(omega * (time - onset))
    diff = np.where(time < onset, 0.0, -1.2e-3 * ring)
    after = math.atan(omega * tau) / omega
    expected = -1.2e-3 * math.exp(-after / tau) * math.sin(omega * after)
    peak = first_peak(time, diff, 0.0, 4e-9)
    assert peak.value == pytest.approx(expected, rel=1e-4)
    assert peak.time == pytest.approx(onset + after, abs=2e-12)
    with pytest.raises(MeasurementError, match="no local extremum"):
        first_peak(time, time * 1e3, 0.0, 4e-9)


# TUNING BANDS

@pytest.mark.parametrize("bands, expected", [
    ([(2.50e9, 2.46e9), (2.47e9, 2.43e9), (2.42e9, 2.38e9)], -10e6),
    ([(2.38e9, 2.42e9), (2.43e9, 2.47e9), (2.46e9, 2.50e9)], -10e6),
    ([(2.50e9, 2.46e9), (2.48e9, 2.44e9), (2.45e9, 2.41e9)], 10e6),
    ([(2.41e9, 2.45e9), (2.44e9, 2.48e9), (2.46e9, 2.50e9)], 10e6),
])
def test_band_overlap_takes_the_smallest(bands, expected):
    assert band_overlap(bands) == pytest.approx(expected, abs=1)


@pytest.mark.parametrize("bands", [
    [(2.50e9, 2.46e9), (2.48e9, 2.44e9), (2.45e9, 2.41e9)],
    [(2.41e9, 2.45e9), (2.44e9, 2.48e9), (2.46e9, 2.50e9)],
])
def test_band_edges(bands):
    assert band_edges(bands) == pytest.approx((2.41e9, 2.50e9), abs=1)


def test_bands_reject_bad_input():
    with pytest.raises(MeasurementError, match="at least two"):
        band_overlap([(2.5e9, 2.4e9)])
    with pytest.raises(MeasurementError, match="not finite"):
        band_edges([(2.5e9, 2.4e9), (float("nan"), 2.3e9)])


# LOOP GAIN

def test_loop_gain_of_an_analytic_tank():
    resistance, inductance, capacitance = 1.7e3, 3e-9, 1.0e-12
    conductance, active_capacitance = 1.8e-3, 0.4e-12
    freq = np.geomspace(1e9, 5e9, 281)
    omega = 2 * math.pi * freq
    y_passive = 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    y_active = -conductance + 1j * omega * active_capacitance
    result = loop_gain(freq, y_active, y_passive)
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * (capacitance + active_capacitance)))
    assert result.gain == pytest.approx(conductance * resistance, rel=1e-3)
    assert result.frequency == pytest.approx(resonance, rel=1e-3)

    with pytest.raises(MeasurementError, match="0 times"):
        loop_gain(freq[:50], y_active[:50], y_passive[:50])
    wavy = 1 / resistance + 1j * np.cos(freq / 1e9)
    with pytest.raises(MeasurementError, match="2 times"):
        loop_gain(freq, np.zeros_like(wavy), wavy)


# TAIL KNEE

@pytest.mark.parametrize("sign", [1, -1])
def test_knee_of_a_piecewise_curve(sign):
    vds = np.concatenate((np.linspace(0, 0.1, 11), np.linspace(0.12, 1.0, 45)))
    current = np.where(vds < 0.1, vds / 0.1, 1 + 0.05 * (vds - 0.1)) * 1e-4
    # 0.9 of 1.04e-4 at 0.9 V is reached on the steep part at 0.0936 V
    assert knee_voltage(vds, sign * current, 0.9) == pytest.approx(0.0936, rel=1e-6)
    with pytest.raises(MeasurementError, match="first point"):
        knee_voltage(vds[20:], sign * current[20:], 0.9)


# COMMAND LINE

def function_record(folder, duty_p, duty_n, small_on_p, tank=0.6):
    time = uneven_time(60 / F_TANK)
    sine = np.sin(2 * math.pi * F_TANK * time)
    full, small = (0.0, 1.8), (0.05, 1.75)
    write_wrdata(folder / "function.dat", {
        "time": time,
        "xvco.tankp": 0.9 + tank * sine,
        "xvco.tankn": 0.9 - tank * sine,
        "outp": clock(time, F_TANK, duty_p, *(small if small_on_p else full), delay=0.1e-9),
        "outn": clock(time, F_TANK, duty_n, *(full if small_on_p else small), delay=0.3e-9),
        "xvco.ntail": np.full_like(time, 0.2),
        "vdd": 1.8 + 0.01 * np.sin(4 * math.pi * F_TANK * time),
        "vsupply#branch": np.full_like(time, -0.7e-3),
        "viref#branch": np.full_like(time, 0.1e-3),
    })

    # Tail sinks 450 uA once VDS passes 100 mV, so its 90% knee is at 90 mV.
    vds = np.linspace(0, 0.8, 161)
    write_wrdata(folder / "tail.dat", {
        "v-sweep": vds,
        "knee_drain": vds,
        "vknee#branch": -450e-6 * np.minimum(1, vds / 0.1),
    })


def run_measure(*arguments):
    return subprocess.run([sys.executable, "-m", "lcvco.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, check=False)


@pytest.mark.parametrize("duty_p, duty_n, expected_duty, small_on_p", [
    (44, 53, 44, False),
    (53, 44, 44, True),
    (47, 56, 56, False),
    (56, 47, 56, True),
])
def test_function_figures(tmp_path, duty_p, duty_n, expected_duty, small_on_p):
    function_record(tmp_path, duty_p, duty_n, small_on_p)
    result = run_measure("function", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert set(figures) == {"f_mid_ghz", "clock_swing_pct", "duty_pct", "tail_headroom_mv",
                            "tank_swing_vpp", "total_ma", "iref_ua"}
    assert figures["f_mid_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert figures["clock_swing_pct"] == pytest.approx(100 * 1.7 / 1.8, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(expected_duty, abs=0.01)
    assert figures["tail_headroom_mv"] == pytest.approx(110, abs=0.5)
    assert figures["tank_swing_vpp"] == pytest.approx(2.4, rel=1e-3)
    assert figures["total_ma"] == pytest.approx(0.8, rel=1e-6)
    assert figures["iref_ua"] == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("damage, message", [
    ("absent", "cannot read"),
    ("garbled", "non-numeric"),
    ("no outn", "no vector outn"),
    ("flat", "no oscillation"),
    ("no tail sweep", "cannot read"),
])
def test_function_failures_print_no_figure(tmp_path, damage, message):
    function_record(tmp_path, 50, 50, False, tank=0.001 if damage == "flat" else 0.6)
    path = tmp_path / "function.dat"
    if damage == "absent":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "no outn":
        path.write_text(path.read_text().replace("outn", "outx", 1))
    elif damage == "no tail sweep":
        (tmp_path / "tail.dat").unlink()
    result = run_measure("function", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# START-UP

T_ENABLE = 1.05e-9


def edge_ring(time, step):
    """The en edge's own part: a ring of amplitude step from T_ENABLE, nothing before it."""
    since = np.maximum(time - T_ENABLE, 0)
    return np.where(time > T_ENABLE, step * np.sin(2 * math.pi * F_TANK * since + 1.0), 0)


def startup_record(path, kick, tau, final=2.0, stop=60e-9, edge=0.2e-3):
    """Logistic envelope from kick to final with time constant tau, starting at T_ENABLE, plus an edge ring.

    The probe run of the en edge alone is written beside it, up to 1.5 ns on a grid of its own.
    """
    time = uneven_time(stop)
    since = np.maximum(time - T_ENABLE, 0)
    envelope = final / (1 + (final / kick - 1) * np.exp(-since / tau))
    diff = np.where(time > T_ENABLE, envelope / 2 * np.sin(2 * math.pi * F_TANK * since), 0)
    diff = diff + edge_ring(time, edge)
    write_wrdata(path, {"time": time, "xvco.tankp": 1 + diff / 2, "xvco.tankn": 1 - diff / 2})
    probe_time = np.arange(0, 1.5e-9 + 1e-15, 5e-12)
    write_wrdata(path.with_name(path.name.replace("startup_", "startup_edge_")),
                 {"time": probe_time, "edge_diff": edge_ring(probe_time, edge)})
    quarter = 1 / (4 * F_TANK)
    first_peak = final / (1 + (final / kick - 1) * math.exp(-quarter / tau)) / 2
    return tau * math.log(9 * (final / kick - 1)), first_peak


@pytest.mark.parametrize("slow_code", [0, 7])
def test_startup_takes_the_slower_code(tmp_path, slow_code):
    # The envelope is peak to peak, so a 2 mV start leaves a first peak near 1 mV.
    delays, peaks = {}, {}
    for code in (0, 7):
        tau = 3e-9 if code == slow_code else 1.5e-9
        delays[code], peaks[code] = startup_record(tmp_path / f"startup_{code}.dat", 2e-3, tau)
    figures = figures_of(run_measure("startup", tmp_path))
    assert figures["startup_ns"] == pytest.approx(1e9 * delays[slow_code], abs=0.1)
    assert figures["imbalance_mv"] == pytest.approx(1e3 * max(peaks.values()), rel=0.01)


@pytest.mark.parametrize("large_code", [0, 7])
def test_startup_prints_no_delay_for_a_wrong_kick(tmp_path, large_code):
    for code in (0, 7):
        startup_record(tmp_path / f"startup_{code}.dat", 3e-3 if code == large_code else 2e-3, 2e-9)
    figures = figures_of(run_measure("startup", tmp_path))
    assert set(figures) == {"imbalance_mv", "edge_mv"}
    assert figures["imbalance_mv"] == pytest.approx(1.5, abs=0.1)


@pytest.mark.parametrize("large_code", [0, 7])
def test_startup_edge_takes_the_larger_code(tmp_path, large_code):
    for code in (0, 7):
        startup_record(tmp_path / f"startup_{code}.dat", 2e-3, 2e-9, edge=0.6e-3 if code == large_code else 0.1e-3)
    figures = figures_of(run_measure("startup", tmp_path))
    assert figures["edge_mv"] == pytest.approx(0.6, abs=0.01)


# Both edge rings shift the sum's first peak by well over 10%, so the kick must be read apart from them.
@pytest.mark.parametrize("edge", [0.6e-3, -0.6e-3])
def test_startup_reads_the_kick_apart_from_the_edge(tmp_path, edge):
    peaks = {}
    for code in (0, 7):
        _, peaks[code] = startup_record(tmp_path / f"startup_{code}.dat", 2e-3, 2e-9, edge=edge)
    figures = figures_of(run_measure("startup", tmp_path))
    assert figures["imbalance_mv"] == pytest.approx(1e3 * peaks[0], rel=0.01)
    assert figures["edge_mv"] == pytest.approx(0.6, abs=0.01)
    assert "startup_ns" in figures


def test_startup_sampled_runs_code_111_alone(tmp_path):
    delay, _ = startup_record(tmp_path / "startup_7.dat", 2e-3, 2.5e-9)
    figures = figures_of(run_measure("startup_sampled", tmp_path))
    assert figures["startup_ns"] == pytest.approx(1e9 * delay, abs=0.1)
    assert run_measure("startup", tmp_path).returncode != 0


def test_startup_fails_without_the_edge_probe(tmp_path):
    for code in (0, 7):
        startup_record(tmp_path / f"startup_{code}.dat", 2e-3, 2e-9)
    (tmp_path / "startup_edge_7.dat").unlink()
    result = run_measure("startup", tmp_path)
    assert result.returncode != 0
    assert "startup_edge_7.dat" in result.stderr


def test_startup_fails_without_a_code(tmp_path):
    startup_record(tmp_path / "startup_0.dat", 2e-3, 2e-9)
    result = run_measure("startup", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "startup_7.dat" in result.stderr


# TUNING

def tuning_frequency(code, end):
    return 2.6e9 - 25e6 * code + (40e6 if end == "high" else 0)


def tuning_record(path, frequency, amplitude=0.6, current=-0.9e-3, switches=(), supply=1.8, spike=None, centre=1.0):
    """One run with the bank's switch nodes clipped flat between a low and a high level.

    switches maps a node such as sp0 to its levels, every other node sits between 0.4 V and 1.6 V.
    A spike lifts one node to 2.5 V during the third cycle, before the settled window.
    """
    time = uneven_time(45 / frequency)
    phase = 2 * math.pi * frequency * time
    sine = amplitude * np.sin(phase)
    vectors = {
        "time": time,
        "xvco.tankp": centre + sine,
        "xvco.tankn": centre - sine,
        "vsupply#branch": np.full_like(time, current),
        "viref#branch": np.full_like(time, 0.1e-3),
        "vdd": np.full_like(time, supply),
    }
    for bit in range(3):
        for side in ("sp", "sn"):
            node = f"{side}{bit}"
            low, high = dict(switches).get(node, (0.4, 1.6))
            level = np.clip((low + high) / 2 + 0.6 * (high - low) * np.sin(phase), low, high)
            if node == spike:
                level = np.where((time > 2 / frequency) & (time < 3 / frequency), 2.5, level)
            vectors[f"xvco.xbank.{node}"] = level
    write_wrdata(path, vectors)


def tuning_records(folder, weak=(None, None), hungry=(None, None), dead=(None, None), switches=None, **options):
    """Every code at both vtune ends, switches mapping (code, end) to one run's switch levels."""
    for code in range(8):
        for end in ("low", "high"):
            amplitude = 0.2 if (code, end) == weak else (0.0 if (code, end) == dead else 0.6)
            tuning_record(folder / f"tuning_{code}_{end}.dat", tuning_frequency(code, end), amplitude,
                          current=-1.5e-3 if (code, end) == hungry else -0.9e-3,
                          switches=(switches or {}).get((code, end), ()), **options)


@pytest.mark.parametrize("weak, hungry", [((1, "low"), (6, "high")), ((6, "high"), (1, "low"))])
def test_tuning_figures(tmp_path, weak, hungry):
    tuning_records(tmp_path, weak=weak, hungry=hungry)
    figures = figures_of(run_measure("tuning", tmp_path))
    assert figures["f_low_ghz"] == pytest.approx(2.425, rel=1e-4)
    assert figures["f_high_ghz"] == pytest.approx(2.64, rel=1e-4)
    assert figures["overlap_mhz"] == pytest.approx(15, abs=0.5)
    assert figures["swing_vpp"] == pytest.approx(0.8, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(1.6, rel=1e-6)
    assert figures["switch_excursion_mv"] == pytest.approx(-200, abs=1e-3)
    assert figures["tank_excursion_mv"] == pytest.approx(-200, abs=1e-3)
    assert figures["device_peak_v"] == pytest.approx(1.6, abs=1e-6)


def test_tuning_gap_is_negative(tmp_path):
    tuning_records(tmp_path)
    tuning_record(tmp_path / "tuning_3_high.dat", 2.45e9)
    figures = figures_of(run_measure("tuning", tmp_path))
    # code 3 spans 2.45 to 2.525 GHz, code 4 2.5 to 2.54 GHz, code 2 2.55 to 2.59 GHz
    assert figures["overlap_mhz"] == pytest.approx(-25, abs=0.5)


@pytest.mark.parametrize("damage", ["dead", "missing"])
def test_tuning_fails_on_a_silent_or_missing_run(tmp_path, damage):
    tuning_records(tmp_path, dead=(4, "low") if damage == "dead" else (None, None))
    if damage == "missing":
        (tmp_path / "tuning_5_high.dat").unlink()
    result = run_measure("tuning", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# Code 2 has bit 1 set, so units 0 and 2 are off. Code 5 has bits 2 and 0 set, so unit 1 is off.
@pytest.mark.parametrize("switches", [
    {(2, "low"): {"sp0": (0.4, 1.95)}, (5, "high"): {"sn1": (-0.12, 1.6)}},
    {(2, "low"): {"sp0": (0.4, 1.92)}, (5, "high"): {"sn1": (-0.15, 1.6)}},
])
def test_tuning_switch_excursion_takes_the_worst_run(tmp_path, switches):
    tuning_records(tmp_path, switches=switches)
    figures = figures_of(run_measure("tuning", tmp_path))
    assert figures["switch_excursion_mv"] == pytest.approx(150, abs=1e-3)


def test_tuning_switch_excursion_follows_vdd(tmp_path):
    tuning_records(tmp_path, switches={(0, "high"): {"sn2": (0.4, 2.0)}}, supply=1.98)
    figures = figures_of(run_measure("tuning", tmp_path))
    assert figures["switch_excursion_mv"] == pytest.approx(20, abs=1e-3)


def test_tuning_switch_excursion_leaves_out_on_units(tmp_path):
    tuning_records(tmp_path, switches={
        (1, "high"): {"sp0": (-0.3, 2.5)},
        (5, "low"): {"sp0": (-0.3, 2.5), "sn2": (-0.3, 2.5), "sp1": (0.1, 1.6)},
        (6, "low"): {"sn2": (-0.3, 2.5), "sn1": (-0.3, 2.5)},
        (7, "high"): {"sp1": (-0.3, 2.5)},
    })
    figures = figures_of(run_measure("tuning", tmp_path))
    assert figures["switch_excursion_mv"] == pytest.approx(-100, abs=1e-3)


def test_tuning_switch_excursion_waits_for_the_settled_window(tmp_path):
    tuning_records(tmp_path, spike="sp1")
    figures = figures_of(run_measure("tuning", tmp_path))
    assert figures["switch_excursion_mv"] == pytest.approx(-200, abs=1e-3)


@pytest.mark.parametrize("damage, message", [
    ("no node", "no vector xvco.xbank.sn2"),
    ("no vdd", "no vector vdd"),
    ("garbled", "non-numeric"),
])
def test_tuning_fails_on_a_missing_or_garbled_switch_node(tmp_path, damage, message):
    tuning_records(tmp_path)
    path = tmp_path / "tuning_6_low.dat"
    lines = path.read_text().splitlines()
    if damage == "no node":
        lines[0] = lines[0].replace("xvco.xbank.sn2", "xvco.xbank.sx2")
    elif damage == "no vdd":
        lines[0] = lines[0].replace("vdd", "vdx")
    else:
        fields = lines[200].split()
        fields[-1] = fields[-1].replace("e", "x")
        lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("tuning", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# PAIR ADMITTANCE

def pair_record(folder, capacitance, conductance, frequency=2.44e9, amplitude=1.5, name="pair.dat"):
    time = uneven_time(20 / frequency, shortest=1e-12, longest=3e-12)
    phase = 2 * math.pi * frequency * time
    vdiff = amplitude * np.sin(phase)
    # third harmonic in the current, which the fundamental must ignore
    idiff = (conductance * vdiff + capacitance * amplitude * 2 * math.pi * frequency * np.cos(phase)
             + 1e-4 * np.sin(3 * phase))
    write_wrdata(folder / name, {"time": time, "vdiff": vdiff, "idiff": idiff})


@pytest.mark.parametrize("capacitance, conductance", [(100e-15, 100e-6), (140e-15, -430e-6)])
def test_pair_figures(tmp_path, capacitance, conductance):
    pair_record(tmp_path, capacitance, conductance)
    figures = figures_of(run_measure("pair", tmp_path))
    assert figures["c_diff_ff"] == pytest.approx(1e15 * capacitance, rel=2e-3)
    assert figures["g_diff_us"] == pytest.approx(1e6 * conductance, rel=2e-3)


def test_fundamental_admittance_needs_whole_cycles():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError, match="whole number"):
        fundamental_admittance(time, np.sin(time), np.sin(time), 0, 0.9e-9, 2.5e9)


def test_pair_fails_on_a_missing_current(tmp_path):
    pair_record(tmp_path, 100e-15, 100e-6)
    path = tmp_path / "pair.dat"
    path.write_text(path.read_text().replace("idiff", "ileft", 1))
    result = run_measure("pair", tmp_path)
    assert result.returncode != 0
    assert "no vector idiff" in result.stderr


@pytest.mark.parametrize("conductance, expected", [(-600e-6, 600), (250e-6, -250)])
def test_pair_conductance_turns_the_sign(tmp_path, conductance, expected):
    pair_record(tmp_path, 250e-15, conductance, amplitude=0.3, name="pair_conductance.dat")
    figures = figures_of(run_measure("pair_conductance", tmp_path))
    assert figures["g_negative_us"] == pytest.approx(expected, rel=2e-3)
    assert figures["c_diff_ff"] == pytest.approx(250, rel=2e-3)


def test_pair_conductance_fails_on_a_missing_or_garbled_record(tmp_path):
    result = run_measure("pair_conductance", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""

    pair_record(tmp_path, 250e-15, -600e-6, amplitude=0.3, name="pair_conductance.dat")
    path = tmp_path / "pair_conductance.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("pair_conductance", tmp_path)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr
    assert result.stdout == ""


# LOOP GAIN FROM AN AC RECORD

def loopgain_record(folder, active_conductance, complex_vdiff=True):
    frequency = np.geomspace(1.5e9, 4e9, 800)
    omega = 2 * math.pi * frequency
    active = active_conductance + 1j * omega * 140e-15
    passive = 0.4e-3 + 1j * omega * 250e-15 + 1 / (1j * omega * 12e-9)
    vdiff = 1 / (active + passive)
    vectors = {"frequency": frequency}
    if complex_vdiff:
        # a complex vector is two adjacent columns under one name
        lines = [" frequency        vdiff            vdiff            ipair            ipair"]
        for f, v, i in zip(frequency, vdiff, active * vdiff):
            lines.append(f" {f: .10e} {v.real: .10e} {v.imag: .10e} {i.real: .10e} {i.imag: .10e}")
        (folder / "loopgain.dat").write_text("\n".join(lines) + "\n")
    else:
        vectors.update(vdiff=np.abs(vdiff), ipair=np.abs(active * vdiff))
        write_wrdata(folder / "loopgain.dat", vectors)
    return 1 / (2 * math.pi * math.sqrt(12e-9 * 390e-15))


@pytest.mark.parametrize("active_conductance, expected", [(-1.2e-3, 3.0), (0.2e-3, -0.5)])
def test_loopgain_figures(tmp_path, active_conductance, expected):
    resonance = loopgain_record(tmp_path, active_conductance)
    figures = figures_of(run_measure("loopgain", tmp_path))
    assert figures["loop_gain"] == pytest.approx(expected, rel=1e-3)
    assert figures["f_zero_ghz"] == pytest.approx(resonance / 1e9, rel=1e-3)


def test_loopgain_rejects_a_real_record(tmp_path):
    loopgain_record(tmp_path, -1.2e-3, complex_vdiff=False)
    result = run_measure("loopgain", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# BUFFER BIAS SETTLING

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_an_exponential(sign):
    time = uneven_time(100e-9)
    error = np.where(time > T_ENABLE, sign * 1.6 * np.exp(-(time - T_ENABLE) / 5e-9), sign * 1.6)
    assert settling_time(time, error, T_ENABLE, 0.01) == pytest.approx(5e-9 * math.log(160), rel=2e-3)


def test_settling_time_takes_the_last_exit():
    time = np.linspace(0, 100e-9, 100001)
    error = np.where((time > 30e-9) & (time < 40e-9), 0.05, 0.0)
    assert settling_time(time, error, 0.0, 0.01) == pytest.approx(40e-9, abs=2e-12)
    assert settling_time(time, np.zeros_like(time), 0.0, 0.01) == 0.0


def test_settling_time_rejects_an_unsettled_record():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(MeasurementError, match="end of the record"):
        settling_time(time, np.full_like(time, 0.02), 0.0, 0.01)
    with pytest.raises(MeasurementError, match="tolerance"):
        settling_time(time, np.zeros_like(time), 0.0, 0.0)


def bufferstart_record(path, tau):
    time = uneven_time(100e-9)
    mid = np.full_like(time, 0.8)
    gate = mid - np.where(time > T_ENABLE, 0.8 * np.exp(-(time - T_ENABLE) / tau), 0.8)
    write_wrdata(path, {"time": time, "xbuffer.gate": gate, "xbuffer.mid": mid})
    return tau * math.log(80)


def test_bufferstart_figures(tmp_path):
    expected = bufferstart_record(tmp_path / "bufferstart.dat", 4e-9)
    figures = figures_of(run_measure("bufferstart", tmp_path))
    assert figures["bias_settle_ns"] == pytest.approx(1e9 * expected, rel=2e-3)


def test_bufferstart_fails_on_a_missing_vector_or_file(tmp_path):
    write_wrdata(tmp_path / "bufferstart.dat", {"time": np.linspace(0, 1e-9, 11), "xbuffer.gate": np.zeros(11)})
    result = run_measure("bufferstart", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "xbuffer.mid" in result.stderr
    result = run_measure("bufferstart", tmp_path / "absent")
    assert result.returncode != 0
    assert result.stdout == ""


# BUFFER BLOCK BENCH

def buffer_record(folder, small_on_p, cin=7e-15):
    time = uneven_time(50e-9, shortest=2e-12, longest=6e-12)
    sine = np.sin(2 * math.pi * F_TANK * time)
    full, small = (0.0, 1.8), (0.1, 1.7)
    drive = 2 * math.pi * 2.44e9
    write_wrdata(folder / "buffer.dat", {
        "time": time,
        "tankp": 1.0 + 0.6 * sine,
        "tankn": 1.0 - 0.6 * sine,
        "clkp": clock(time, F_TANK, 45, *(small if small_on_p else full)),
        "clkn": clock(time, F_TANK, 55, *(full if small_on_p else small), delay=0.2e-9),
        "vbuf": np.full_like(time, 1.8),
        "vbuf#branch": np.full_like(time, -0.3e-3),
        "sin": 1.1 + 0.5 * np.sin(drive * time),
        "vsin#branch": -cin * 0.5 * drive * np.cos(drive * time),
    })


@pytest.mark.parametrize("small_on_p", [True, False])
def test_buffer_figures(tmp_path, small_on_p):
    buffer_record(tmp_path, small_on_p)
    figures = figures_of(run_measure("buffer", tmp_path))
    assert figures["f_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert figures["clock_swing_pct"] == pytest.approx(100 * 1.6 / 1.8, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(45, abs=0.05)
    assert figures["duty_n_pct"] == pytest.approx(55, abs=0.05)
    assert figures["ibuf_ma"] == pytest.approx(0.3, rel=1e-6)
    assert figures["cin_ff"] == pytest.approx(7, rel=2e-3)
    assert figures["cin_diff_ff"] == pytest.approx(3.5, rel=2e-3)


def test_buffer_fails_on_a_missing_vector(tmp_path):
    buffer_record(tmp_path, True)
    text = (tmp_path / "buffer.dat").read_text().replace("vsin#branch", "vsinbranch")
    (tmp_path / "buffer.dat").write_text(text)
    result = run_measure("buffer", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "vsin#branch" in result.stderr


# VARACTOR BLOCK BENCH

VARACTOR_CASE = {"0": (50e-15, 40), "m": (24e-15, 60), "v": (16e-15, 500)}  # letter: C, Q


def varactor_record(folder, small_q=80.0, complex_ac=True):
    omega = 2 * math.pi * 2.44e9
    current = 1j * omega * 24e-15 * (1 - 1j / small_q)
    if complex_ac:
        lines = [" frequency        vpm#branch       vpm#branch       vnm#branch       vnm#branch",
                 f" {2.44e9: .10e} {-current.real: .10e} {-current.imag: .10e} {current.real: .10e} {current.imag: .10e}"]
        (folder / "varactor_ac.dat").write_text("\n".join(lines) + "\n")
    else:
        write_wrdata(folder / "varactor_ac.dat", {"frequency": np.array([2.44e9]), "vpm#branch": np.array([1.0]),
                                                  "vnm#branch": np.array([1.0])})

    time = uneven_time(10.5e-9, shortest=1e-12, longest=3e-12)
    vectors = {"time": time}
    for letter, (capacitance, quality) in VARACTOR_CASE.items():
        diff = 1.5 * np.sin(omega * time)
        slope = 1.5 * omega * np.cos(omega * time)
        current = capacitance * slope + capacitance * omega / quality * diff
        vectors.update({f"p{letter}": 1.1 + diff / 2, f"n{letter}": 1.1 - diff / 2,
                        f"vp{letter}#branch": -current, f"vn{letter}#branch": current})
    write_wrdata(folder / "varactor.dat", vectors)


def test_varactor_figures(tmp_path):
    varactor_record(tmp_path)
    figures = figures_of(run_measure("varactor", tmp_path))
    assert figures["q_mid"] == pytest.approx(80, rel=1e-4)
    assert figures["c_vt0_ff"] == pytest.approx(50, rel=2e-3)
    assert figures["c_vtmid_ff"] == pytest.approx(24, rel=2e-3)
    assert figures["c_vtvdd_ff"] == pytest.approx(16, rel=2e-3)
    assert figures["span_ff"] == pytest.approx(34, rel=5e-3)
    assert figures["q_ls_vt0"] == pytest.approx(40, rel=5e-3)
    assert figures["q_ls_vtvdd"] == pytest.approx(500, rel=5e-2)


def test_varactor_fails_on_a_real_ac_record_or_missing_drive(tmp_path):
    varactor_record(tmp_path, complex_ac=False)
    result = run_measure("varactor", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    varactor_record(tmp_path)
    text = (tmp_path / "varactor.dat").read_text().replace("vnv#branch", "vnx#branch")
    (tmp_path / "varactor.dat").write_text(text)
    result = run_measure("varactor", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "vnv#branch" in result.stderr


# BANK CAPACITANCE BENCH

def bank_cap_record(folder, capacitances, quality=50.0, complex_ac=True):
    frequency = np.linspace(2.3e9, 2.44e9, 15)
    omega = 2 * math.pi * frequency
    for code, capacitance in enumerate(capacitances):
        # 0.5 V and 0.5 V at 180 degrees on the two tank nodes
        current = 1j * omega * capacitance * (1 - 1j / quality)
        lines = [" frequency        tankp            tankp            tankn            tankn"
                 "            vp#branch        vp#branch        vn#branch        vn#branch"]
        for f, i in zip(frequency, current):
            if complex_ac:
                lines.append(f" {f: .10e} {0.5: .10e} {0.0: .10e} {-0.5: .10e} {0.0: .10e}"
                             f" {-i.real: .10e} {-i.imag: .10e} {i.real: .10e} {i.imag: .10e}")
            else:
                lines[0] = " frequency        tankp            tankn            vp#branch        vn#branch"
                lines.append(f" {f: .10e} {0.5: .10e} {-0.5: .10e} {-abs(i): .10e} {abs(i): .10e}")
        (folder / f"bank_cap_{code:03b}.dat").write_text("\n".join(lines) + "\n")
    write_wrdata(folder / "bank_cap_op.dat", {"vdd": np.array([1.8]), "vp#branch": np.array([-7e-12]),
                                              "vn#branch": np.array([-8e-12])})


@pytest.mark.parametrize("odd_step", [1, 6])
def test_bank_cap_figures(tmp_path, odd_step):
    steps = [15e-15] * 7
    steps[odd_step] = 12e-15
    steps[7 - odd_step] = 18e-15
    capacitances = np.concatenate(([88e-15], 88e-15 + np.cumsum(steps)))
    bank_cap_record(tmp_path, capacitances)
    figures = figures_of(run_measure("bank_cap", tmp_path))
    assert figures["c000_ff"] == pytest.approx(88, rel=1e-4)
    assert figures["c111_ff"] == pytest.approx(193, rel=1e-4)
    assert figures["step_ff"] == pytest.approx(15, rel=1e-4)
    assert figures["step_min_ff"] == pytest.approx(12, rel=1e-3)
    assert figures["step_max_ff"] == pytest.approx(18, rel=1e-3)
    assert figures["q111"] == pytest.approx(50, rel=1e-4)
    # 2 pi 2.44 GHz 193 fF / 50
    assert figures["g111_us"] == pytest.approx(59.18, rel=1e-3)
    assert figures["tank_load_pa"] == pytest.approx(15, rel=1e-3)


def test_bank_cap_fails_on_a_missing_code_or_a_real_record(tmp_path):
    bank_cap_record(tmp_path, np.linspace(88e-15, 193e-15, 8))
    (tmp_path / "bank_cap_101.dat").unlink()
    result = run_measure("bank_cap", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "bank_cap_101.dat" in result.stderr
    bank_cap_record(tmp_path, np.linspace(88e-15, 193e-15, 8), complex_ac=False)
    result = run_measure("bank_cap", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "complex" in result.stderr


# POWER-DOWN BENCH

def test_powerdown_figures(tmp_path):
    write_wrdata(tmp_path / "powerdown.dat", {
        "vdd": np.array([1.98]), "vsupply#branch": np.array([-2.0e-6]), "viref#branch": np.array([0.5e-6]),
        "outp": np.array([1e-3]), "outn": np.array([2e-3])})
    figures = figures_of(run_measure("powerdown", tmp_path))
    assert figures["idd_off_ua"] == pytest.approx(2.5, rel=1e-6)
    assert figures["outp_off_v"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["outn_off_v"] == pytest.approx(2e-3, rel=1e-6)


def test_powerdown_fails_on_a_missing_output(tmp_path):
    write_wrdata(tmp_path / "powerdown.dat", {
        "vdd": np.array([1.98]), "vsupply#branch": np.array([-2.0e-6]), "viref#branch": np.array([0.5e-6])})
    result = run_measure("powerdown", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "outp" in result.stderr


# TAIL MIRROR

def mirror_record(path, reference=100e-6, ratio=4.2, knee=0.15):
    """A tail that rises linearly to its ratio at the knee and is flat beyond it."""
    vds = np.linspace(0, 0.9, 91)
    tail = ratio * reference * np.minimum(vds / knee, 1.0)
    write_wrdata(path, {"v-sweep": vds, "vdrain#branch": -tail, "viref#branch": np.full_like(vds, reference)})


def test_mirror_ratio_at_the_working_drain_voltage(tmp_path):
    mirror_record(tmp_path / "mirror.dat", ratio=4.2)
    figures = figures_of(run_measure("mirror", tmp_path))
    assert figures["ratio"] == pytest.approx(4.2, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(100 * 0.3 / 4.5, rel=1e-6)
    assert figures["tail_ua"] == pytest.approx(420, rel=1e-6)


def test_mirror_ratio_on_the_triode_side_and_above_the_ratio(tmp_path):
    # A knee above the working voltage reads 0.35/0.5 of the ratio, and a high ratio an error of the same size.
    mirror_record(tmp_path / "mirror.dat", ratio=5.0, knee=0.5)
    assert figures_of(run_measure("mirror", tmp_path))["ratio"] == pytest.approx(3.5, rel=1e-6)
    mirror_record(tmp_path / "mirror.dat", ratio=4.8)
    assert figures_of(run_measure("mirror", tmp_path))["ratio_error_pct"] == pytest.approx(100 / 15, rel=1e-6)


def test_mirror_fails_on_a_reversed_reference_or_a_missing_record(tmp_path):
    mirror_record(tmp_path / "mirror.dat", reference=-100e-6)
    result = run_measure("mirror", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "reference" in result.stderr
    (tmp_path / "mirror.dat").write_text(" v-sweep vdrain#branch viref#branch\n 0.0 x 1e-4\n")
    result = run_measure("mirror", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    result = run_measure("mirror", tmp_path / "absent")
    assert result.returncode != 0 and result.stdout == ""


# One run peaks 70 mV over a 1.98 V supply and another dips 120 mV below ground, each at either code.
HIGH_PEAK = {"amplitude": 0.8, "centre": 1.25}
LOW_DIP = {"amplitude": 0.9, "centre": 0.78}


@pytest.mark.parametrize("first, second", [(HIGH_PEAK, LOW_DIP), (LOW_DIP, HIGH_PEAK)])
def test_tuning_tank_excursion_takes_the_worst_run(tmp_path, first, second):
    tuning_records(tmp_path, supply=1.98)
    for (code, end), shape in (((1, "low"), first), ((6, "high"), second)):
        tuning_record(tmp_path / f"tuning_{code}_{end}.dat", tuning_frequency(code, end), supply=1.98, **shape)
    figures = figures_of(run_measure("tuning", tmp_path))
    assert figures["tank_excursion_mv"] == pytest.approx(120, abs=0.1)
    assert figures["device_peak_v"] == pytest.approx(1.98 + 0.12, abs=1e-4)


def test_tuning_tank_excursion_above_vdd(tmp_path):
    tuning_records(tmp_path, supply=1.98)
    tuning_record(tmp_path / "tuning_0_high.dat", tuning_frequency(0, "high"), supply=1.98, **HIGH_PEAK)
    figures = figures_of(run_measure("tuning", tmp_path))
    assert figures["tank_excursion_mv"] == pytest.approx(70, abs=0.1)
    assert figures["device_peak_v"] == pytest.approx(2.05, abs=1e-4)


# CODE STEPS AND RESTART

RUNNING_CODES = ("011", "100", "000", "111", "000")
RUNNING_FREQUENCY = {"010": 2.48e9, "011": 2.445e9, "100": 2.41e9, "000": 2.55e9, "111": 2.305e9}
RUNNING_STEPS = (20e-9, 45e-9, 70e-9, 95e-9)  # drive edges start, each crosses mid-level 50 ps later
RUNNING_DISABLE, RUNNING_RESTART, RUNNING_STOP = 120e-9, 150e-9, 180e-9
RUNNING_SWING = 2.4
HALF_EDGE = 50e-12


class Step(NamedTuple):
    shift: float = 0.002  # frequency below the final one at the step, relative
    tau: float = 0.5e-9  # s, its recovery
    dip: float = 0.03  # swing below the final one at the step, relative
    hold: float = 0.5e-9  # s, before the swing recovers
    recovery: float = 0.5e-9  # s

    def settle(self):
        """When the frequency is within 0.1% and the swing within 5%, before cycle rounding."""
        frequency = self.tau * math.log(self.shift / 1e-3) if self.shift > 1e-3 else 0
        swing = self.hold + self.recovery * math.log(self.dip / 0.05) if self.dip > 0.05 else 0
        return max(frequency, swing)


def drive(time, levels, edges):
    """A pin drive from levels[0], stepping to each next level over 100 ps from each edge."""
    knots, values = [0.0], [levels[0]]
    for edge, (before, after) in zip(edges, zip(levels[:-1], levels[1:])):
        knots += [edge, edge + 2 * HALF_EDGE]
        values += [before, after]
    return np.interp(time, knots, values)


def running_record(folder, steps=(Step(),) * 4, codes=RUNNING_CODES, switches=None, supply=1.8,
                   kick=2e-3, restart_tau=1.5e-9, en_falls=True):
    """Four code steps after a settled start, en low for 30 ns and a restart from a kick.

    switches maps (segment, node) to a node's low and high peaks in that code segment. Other
    off nodes swing between 0.5 V and 1.5 V, on nodes and every node after en falls beyond the rails.
    """
    time = uneven_time(RUNNING_STOP, shortest=2e-12, longest=6e-12)
    bounds = (0.0, *(edge + HALF_EDGE for edge in RUNNING_STEPS), RUNNING_DISABLE + HALF_EDGE)
    frequency = np.full_like(time, RUNNING_FREQUENCY[codes[0]])
    swing = np.full_like(time, RUNNING_SWING)
    for start, code, step in zip(bounds[1:-1], codes[1:], steps):
        since = time - start
        after = since >= 0
        frequency[after] = RUNNING_FREQUENCY[code] * (1 - step.shift * np.exp(-since[after] / step.tau))
        dip = step.dip * np.exp(-np.maximum(since[after] - step.hold, 0) / step.recovery)
        swing[after] = RUNNING_SWING * (1 - dip)
    phase = 2 * math.pi * np.concatenate(([0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)))
    swing *= np.exp(-np.maximum(time - bounds[-1], 0) / 1e-9)
    diff = swing / 2 * np.sin(phase)

    # restart
    restart = RUNNING_RESTART + HALF_EDGE
    since = np.maximum(time - restart, 0)
    if kick:
        envelope = RUNNING_SWING / (1 + (RUNNING_SWING / kick - 1) * np.exp(-since / restart_tau))
        diff += np.where(time > restart, envelope / 2 * np.sin(2 * math.pi * RUNNING_FREQUENCY["000"] * since), 0)

    vectors = {"time": time, "xvco.tankp": 1.2 + diff / 2, "xvco.tankn": 1.2 - diff / 2,
               "vdd": np.full_like(time, supply)}
    en_edges = (1e-9, RUNNING_DISABLE, RUNNING_RESTART) if en_falls else (1e-9,)
    vectors["en_drive"] = drive(time, (0, supply, 0, supply)[:len(en_edges) + 1], en_edges)
    for position, name in enumerate(("b2_drive", "b1_drive", "b0_drive")):
        vectors[name] = drive(time, [supply * int(code[position]) for code in codes], RUNNING_STEPS)

    # Every node swings between 0.5 V and 1.5 V near the segment bounds, so no pattern leaks into a neighbour.
    segment = np.searchsorted(bounds, time, side="right") - 1
    nearest = np.min(np.abs(time[:, None] - np.array(bounds[1:])), axis=1)
    fade = np.clip(nearest / 0.5e-9 - 1, 0, 1)
    usual = 1.0 + 0.5 * np.sin(phase)
    for bit in range(3):
        for side in ("sp", "sn"):
            node = f"{side}{bit}"
            level = usual + fade * (time > bounds[-1]) * 0.5 * np.sin(phase)
            for index, code in enumerate(codes):
                if code[2 - bit] == "1":
                    shape = 0.3 * np.sin(phase)
                elif (index, node) in (switches or {}):
                    low, high = switches[(index, node)]
                    shape = (low + high) / 2 + (high - low) / 2 * np.sin(phase)
                else:
                    continue
                inside = segment == index
                level[inside] = (usual + fade * (shape - usual))[inside]
            vectors[f"xvco.xbank.{node}"] = level
    write_wrdata(folder / "running.dat", vectors)

    probe_time = np.arange(0, 1.5e-9 + 1e-15, 5e-12)
    write_wrdata(folder / "running_edge.dat", {"time": probe_time, "edge_diff": np.zeros_like(probe_time)})
    if not kick:
        return None, None
    quarter = 1 / (4 * RUNNING_FREQUENCY["000"])
    first_peak = RUNNING_SWING / (1 + (RUNNING_SWING / kick - 1) * math.exp(-quarter / restart_tau)) / 2
    return restart_tau * math.log(9 * (RUNNING_SWING / kick - 1)), first_peak


SLOW_BY_FREQUENCY = Step(shift=8e-3, tau=2e-9)
SLOW_BY_SWING = Step(dip=0.4, hold=2e-9, recovery=3e-9)


def test_running_figures(tmp_path):
    steps = (SLOW_BY_FREQUENCY, Step(), SLOW_BY_SWING, Step())
    restart, imbalance = running_record(tmp_path, steps)
    figures = figures_of(run_measure("running", tmp_path))
    assert set(figures) == {"code_settle_ns", "settle_011_100_ns", "settle_100_000_ns", "settle_000_111_ns",
                            "settle_111_000_ns", "dip_pct", "switch_excursion_mv", "restart_imbalance_mv",
                            "restart_ns"}
    # 2 ln 8 = 4.16 ns and 2 + 3 ln 8 = 8.24 ns, each rounded up to a cycle end
    assert figures["settle_011_100_ns"] == pytest.approx(1e9 * SLOW_BY_FREQUENCY.settle(), abs=0.5)
    assert figures["settle_000_111_ns"] == pytest.approx(1e9 * SLOW_BY_SWING.settle(), abs=0.5)
    assert figures["settle_100_000_ns"] < 1
    assert figures["code_settle_ns"] == figures["settle_000_111_ns"]
    assert figures["dip_pct"] == pytest.approx(60, abs=0.3)
    assert figures["switch_excursion_mv"] == pytest.approx(-300, abs=1)
    assert figures["restart_imbalance_mv"] == pytest.approx(1e3 * imbalance, rel=0.01)
    assert figures["restart_ns"] == pytest.approx(1e9 * restart, abs=0.1)


@pytest.mark.parametrize("slow", [0, 3])
def test_running_takes_the_slowest_step_and_deepest_dip(tmp_path, slow):
    steps = [Step(shift=4e-3, tau=1e-9, dip=0.1)] * 4
    steps[slow] = Step(shift=1e-2, tau=2e-9, dip=0.25, hold=1.5e-9)
    running_record(tmp_path, steps)
    figures = figures_of(run_measure("running", tmp_path))
    names = ["settle_011_100_ns", "settle_100_000_ns", "settle_000_111_ns", "settle_111_000_ns"]
    assert figures["code_settle_ns"] == pytest.approx(1e9 * steps[slow].settle(), abs=0.5)
    assert figures[names[slow]] == figures["code_settle_ns"]
    assert figures[names[3 - slow]] == pytest.approx(1e9 * steps[3 - slow].settle(), abs=0.5)
    assert figures["dip_pct"] == pytest.approx(75, abs=0.3)


# Segment 1 holds code 100 and segment 2 code 000. Segment 3 holds 111, so its nodes are on.
@pytest.mark.parametrize("switches", [
    {(1, "sn1"): (-0.25, 1.5), (2, "sp2"): (0.5, 1.95), (3, "sp0"): (-0.6, 2.5)},
    {(1, "sn1"): (-0.15, 1.5), (2, "sp2"): (0.5, 2.05), (3, "sp0"): (-0.6, 2.5)},
])
def test_running_switch_excursion_takes_the_worst_segment(tmp_path, switches):
    running_record(tmp_path, switches=switches)
    figures = figures_of(run_measure("running", tmp_path))
    assert figures["switch_excursion_mv"] == pytest.approx(250, abs=1)


def test_running_switch_excursion_follows_vdd(tmp_path):
    running_record(tmp_path, switches={(0, "sn2"): (0.5, 2.0)}, supply=1.98)
    figures = figures_of(run_measure("running", tmp_path))
    assert figures["switch_excursion_mv"] == pytest.approx(20, abs=1)


def test_running_prints_no_restart_for_a_wrong_kick(tmp_path):
    _, imbalance = running_record(tmp_path, kick=3e-3)
    figures = figures_of(run_measure("running", tmp_path))
    assert figures["restart_imbalance_mv"] == pytest.approx(1e3 * imbalance, rel=0.01)
    assert "restart_ns" not in figures


@pytest.mark.parametrize("damage, message", [
    ("absent", "cannot read"),
    ("no edge probe", "running_edge.dat"),
    ("no drive", "no vector b1_drive"),
    ("garbled", "non-numeric"),
    ("wrong code", "the bench expects"),
    ("unsettled", "has not settled"),
    ("no restart", "rising zero crossings"),
    ("en once", "en must rise, fall and rise again"),
])
def test_running_fails_on_a_missing_or_garbled_record(tmp_path, damage, message):
    steps = [Step()] * 4
    if damage == "unsettled":
        steps[2] = Step(shift=0.05, tau=6e-9)
    running_record(tmp_path, steps, codes=("010", *RUNNING_CODES[1:]) if damage == "wrong code" else RUNNING_CODES,
                   kick=None if damage == "no restart" else 2e-3, en_falls=damage != "en once")
    path = tmp_path / "running.dat"
    if damage == "absent":
        path.unlink()
    elif damage == "no edge probe":
        (tmp_path / "running_edge.dat").unlink()
    elif damage == "no drive":
        path.write_text(path.read_text().replace("b1_drive", "b1_drivx", 1))
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    result = run_measure("running", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# BAND EDGES

def test_band_edges(tmp_path):
    tuning_record(tmp_path / "edge_top.dat", 2.561e9)
    tuning_record(tmp_path / "edge_bottom.dat", 2.287e9)
    figures = figures_of(run_measure("band_edges", tmp_path))
    assert figures["f_top_ghz"] == pytest.approx(2.561, rel=1e-4)
    assert figures["f_bottom_ghz"] == pytest.approx(2.287, rel=1e-4)


def test_band_edges_fail_on_swapped_records(tmp_path):
    tuning_record(tmp_path / "edge_top.dat", 2.287e9)
    tuning_record(tmp_path / "edge_bottom.dat", 2.561e9)
    result = run_measure("band_edges", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_band_edges_fail_without_a_record(tmp_path):
    tuning_record(tmp_path / "edge_top.dat", 2.561e9)
    result = run_measure("band_edges", tmp_path)
    assert result.returncode != 0
    assert "edge_bottom.dat" in result.stderr


# FLAT MACRO

def flat_function_record(folder, small_on_p):
    function_record(folder, 50, 50, small_on_p)
    path = folder / "function.dat"
    path.rename(folder / "flat_function.dat")
    (folder / "tail.dat").unlink()


@pytest.mark.parametrize("small_on_p", [False, True])
def test_flat_function_figures(tmp_path, small_on_p):
    flat_function_record(tmp_path, small_on_p)
    figures = figures_of(run_measure("flat_function", tmp_path))
    small, full = 100 * 1.7 / 1.8, 100 * 1.8 / 1.8
    assert figures["clock_swing_pct"] == pytest.approx(small, abs=0.01)
    assert figures["outp_swing_pct"] == pytest.approx(small if small_on_p else full, abs=0.01)
    assert figures["outn_swing_pct"] == pytest.approx(full if small_on_p else small, abs=0.01)
    assert figures["f_mid_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert figures["tank_swing_vpp"] == pytest.approx(2.4, rel=1e-3)
    assert "tail_headroom_mv" not in figures


def test_flat_function_fails_without_outn(tmp_path):
    flat_function_record(tmp_path, False)
    path = tmp_path / "flat_function.dat"
    path.write_text(path.read_text().replace("outn", "outx", 1))
    result = run_measure("flat_function", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no vector outn" in result.stderr


def flat_edge_record(path, frequency, clock_high=1.8, amplitude=0.6):
    time = uneven_time(45 / frequency)
    sine = amplitude * np.sin(2 * math.pi * frequency * time)
    write_wrdata(path, {
        "time": time,
        "xvco.tankp": 1.0 + sine,
        "xvco.tankn": 1.0 - sine,
        "outp": clock(time, frequency, 50, 0.0, clock_high),
        "outn": clock(time, frequency, 50, 0.0, 1.8, delay=0.2e-9),
        "vdd": np.full_like(time, 1.8),
    })


def run_edges(folder, edge_bit):
    return subprocess.run([sys.executable, "-m", "lcvco.measure", "flat_band_edges", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, check=False,
                          env=dict(os.environ, SIGNOFF_EDGE_BIT=edge_bit))


@pytest.mark.parametrize("edge_bit, edge, rail, window", [("1", "bottom", 2.31e9, 2.35e9), ("0", "top", 2.60e9, 2.56e9)])
def test_flat_band_edges(tmp_path, edge_bit, edge, rail, window):
    flat_edge_record(tmp_path / "edge_rail.dat", rail)
    flat_edge_record(tmp_path / "edge_window.dat", window, clock_high=1.62, amplitude=0.5)
    figures = figures_of(run_edges(tmp_path, edge_bit))

    # the smaller tank swing and clock of the two points
    assert figures == {f"f_{edge}_rail_ghz": pytest.approx(rail / 1e9, rel=1e-4),
                       f"f_{edge}_window_ghz": pytest.approx(window / 1e9, rel=1e-4),
                       "tank_swing_vpp": pytest.approx(2.0, rel=1e-3),
                       "clock_swing_pct": pytest.approx(90, abs=0.01)}


@pytest.mark.parametrize("edge_bit, rail, window", [("1", 2.35e9, 2.31e9), ("0", 2.56e9, 2.60e9)])
def test_flat_band_edges_fail_on_swapped_points(tmp_path, edge_bit, rail, window):
    flat_edge_record(tmp_path / "edge_rail.dat", rail)
    flat_edge_record(tmp_path / "edge_window.dat", window)
    result = run_edges(tmp_path, edge_bit)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not nearer the band's middle" in result.stderr


@pytest.mark.parametrize("edge_bit", [None, "", "2", "x"])
def test_flat_band_edges_need_the_corner_edge(tmp_path, edge_bit):
    flat_edge_record(tmp_path / "edge_rail.dat", 2.31e9)
    flat_edge_record(tmp_path / "edge_window.dat", 2.35e9)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_EDGE_BIT"}
    if edge_bit is not None:
        environment["SIGNOFF_EDGE_BIT"] = edge_bit
    result = subprocess.run([sys.executable, "-m", "lcvco.measure", "flat_band_edges", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, check=False, env=environment)
    assert result.returncode != 0
    assert "edge_bit must be 1 (bottom) or 0 (top)" in result.stderr


def test_flat_band_edges_fail_without_the_window_point(tmp_path):
    flat_edge_record(tmp_path / "edge_rail.dat", 2.31e9)
    result = run_edges(tmp_path, "1")
    assert result.returncode != 0
    assert "edge_window.dat" in result.stderr


# CODE STEP AT EIGHT PHASES

STEP_FREQUENCY = 2.44e9
STEP_CYCLES = 29  # whole periods before the first step, about 12 ns
STEP_STOP = 26e-9


def code_step_record(path, phase, spikes=(), supply=1.8, codes=("011", "100"), frequency=STEP_FREQUENCY):
    """A running tank with the code stepping once, its drives crossing mid-level at the given phase.

    Off units' switch nodes swing between 0.5 V and 1.5 V and on units' sit 20 mV below ground, and
    the nodes that change move from one to the other over 1 ns. spikes holds (node, level, delay) triples: the node sits at level for 0.2 ns from delay after the step.
    """
    time = uneven_time(STEP_STOP, shortest=3e-12, longest=8e-12)
    step = (STEP_CYCLES + phase) / frequency
    cycle = 2 * math.pi * frequency * time
    vectors = {"time": time, "xvco.tankp": 0.9 + 0.6 * np.sin(cycle), "xvco.tankn": 0.9 - 0.6 * np.sin(cycle),
               "vdd": np.full_like(time, supply)}
    for position, name in enumerate(("b2_drive", "b1_drive", "b0_drive")):
        vectors[name] = drive(time, [supply * int(code[position]) for code in codes], [step - HALF_EDGE])
    blend = np.clip((time - step) / 1e-9, 0, 1)
    shapes = {"0": 1.0 + 0.5 * np.sin(cycle), "1": np.full_like(time, -0.02)}
    for bit in range(3):
        before, after = (shapes[code[2 - bit]] for code in codes)
        for side in ("sp", "sn"):
            node = f"{side}{bit}"
            level = before + blend * (after - before)
            for name, value, delay in spikes:
                if name == node:
                    level[(time >= step + delay) & (time < step + delay + 0.2e-9)] = value
            vectors[f"xvco.xbank.{node}"] = level
    write_wrdata(path, vectors)


def code_step_records(folder, spikes=None, phases=None, **options):
    phases = [0.03 + run / 8 for run in range(8)] if phases is None else phases
    for run, phase in enumerate(phases):
        code_step_record(folder / f"code_step_{run}.dat", phase, (spikes or {}).get(run, ()), **options)
    return phases


def test_code_step_figures(tmp_path):
    phases = code_step_records(tmp_path)
    figures = figures_of(run_measure("code_step", tmp_path))
    for run, phase in enumerate(phases):
        assert figures[f"phase_{run}_deg"] == pytest.approx(360 * phase, abs=0.5)
    assert figures["phase_gap_deg"] == pytest.approx(45, abs=0.5)
    # The nodes that turn off leave 20 mV below ground, and those that turn on end there.
    assert figures["off_excursion_mv"] == pytest.approx(20, abs=1)
    assert figures["on_excursion_mv"] == pytest.approx(20, abs=1)
    assert figures["switch_excursion_mv"] == pytest.approx(20, abs=1)


def test_code_step_catches_a_dip_just_after_turn_on(tmp_path):
    phases = code_step_records(tmp_path, spikes={5: [("sn2", -0.3, 0.1e-9)]})
    figures = figures_of(run_measure("code_step", tmp_path))
    assert figures["on_excursion_mv"] == pytest.approx(300, abs=1)
    assert figures["on_phase_deg"] == pytest.approx(360 * phases[5], abs=0.5)
    assert figures["switch_excursion_mv"] == pytest.approx(300, abs=1)
    assert figures["off_excursion_mv"] == pytest.approx(20, abs=1)


@pytest.mark.parametrize("off, on, expected", [(0.25, -0.15, 250), (0.15, -0.25, 250)])
def test_code_step_takes_the_worse_edge(tmp_path, off, on, expected):
    phases = code_step_records(tmp_path, spikes={2: [("sp1", -off, 0.3e-9)], 6: [("sp2", on, 0.5e-9)]})
    figures = figures_of(run_measure("code_step", tmp_path))
    assert figures["off_excursion_mv"] == pytest.approx(1e3 * off, abs=1)
    assert figures["off_phase_deg"] == pytest.approx(360 * phases[2], abs=0.5)
    assert figures["on_excursion_mv"] == pytest.approx(-1e3 * on, abs=1)
    assert figures["switch_excursion_mv"] == pytest.approx(expected, abs=1)


def test_code_step_reads_above_vdd_and_only_after_the_step(tmp_path):
    # sp0 passes vdd by 120 mV after it turns off; sp2 dips before its turn-on, which the row leaves out.
    code_step_records(tmp_path, spikes={3: [("sp0", 1.98 + 0.12, 1e-9), ("sp2", -0.4, -2e-9)]}, supply=1.98)
    figures = figures_of(run_measure("code_step", tmp_path))
    assert figures["off_excursion_mv"] == pytest.approx(120, abs=1)
    assert figures["on_excursion_mv"] == pytest.approx(20, abs=1)


@pytest.mark.parametrize("damage, message", [
    ("absent", "cannot read"),
    ("garbled", "non-numeric"),
    ("no node", "no vector xvco.xbank.sn1"),
    ("wrong code", "the bench expects"),
    ("one phase", "leave a gap"),
])
def test_code_step_fails_on_a_missing_or_garbled_record(tmp_path, damage, message):
    phases = [0.1] * 8 if damage == "one phase" else None
    codes = ("010", "100") if damage == "wrong code" else ("011", "100")
    code_step_records(tmp_path, phases=phases, codes=codes)
    path = tmp_path / "code_step_4.dat"
    if damage == "absent":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[200] = lines[200].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "no node":
        path.write_text(path.read_text().replace("xvco.xbank.sn1", "xvco.xbank.snx", 1))
    result = run_measure("code_step", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# TUNING WINDOW

def test_window_edges(tmp_path):
    tuning_record(tmp_path / "window_top.dat", 2.548e9)
    tuning_record(tmp_path / "window_bottom.dat", 2.321e9)
    figures = figures_of(run_measure("window", tmp_path))
    assert figures == pytest.approx({"f_top_ghz": 2.548, "f_bottom_ghz": 2.321}, rel=1e-4)


def test_window_edges_fail_on_swapped_or_missing_records(tmp_path):
    tuning_record(tmp_path / "window_top.dat", 2.321e9)
    tuning_record(tmp_path / "window_bottom.dat", 2.548e9)
    result = run_measure("window", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    (tmp_path / "window_bottom.dat").unlink()
    result = run_measure("window", tmp_path)
    assert result.returncode != 0 and "window_bottom.dat" in result.stderr


def window_frequency(code, end, kvco=20e6, gap_code=None):
    """Code 0 highest, 25 MHz a code, each band 1.2 V of vtune at kvco wide."""
    low = 2.6e9 - 25e6 * code - (30e6 if code == gap_code else 0)
    return low + (1.2 * kvco if end == "high" else 0)


def window_records(folder, kvco=None, gap_code=None, supply=1.8, window=0.3):
    for code in range(8):
        for end in ("low", "high"):
            path = folder / f"window_{code}_{end}.dat"
            tuning_record(path, window_frequency(code, end, (kvco or {}).get(code, 20e6), gap_code), supply=supply)
            waves = read_wrdata(path)
            waves["vtune"] = np.full_like(waves["time"], supply - window if end == "high" else window)
            write_wrdata(path, waves)


def test_window_codes_figures(tmp_path):
    window_records(tmp_path, kvco={2: 45e6, 5: 25e6})
    figures = figures_of(run_measure("window_codes", tmp_path))
    assert figures["f_low_ghz"] == pytest.approx(2.425, rel=1e-4)
    assert figures["f_high_ghz"] == pytest.approx(2.624, rel=1e-4)
    # bands 24 MHz wide, 25 MHz apart, except code 2 at 54 MHz, so codes 0 and 1 overlap by -1 MHz
    assert figures["overlap_mhz"] == pytest.approx(-1, abs=0.05)
    assert figures["kvco_min_mhz_v"] == pytest.approx(20, rel=1e-3)
    assert figures["kvco_max_mhz_v"] == pytest.approx(45, rel=1e-3)


@pytest.mark.parametrize("gap_code", [1, 6])
def test_window_codes_overlap_takes_the_widest_gap(tmp_path, gap_code):
    window_records(tmp_path, kvco={code: 40e6 for code in range(8)}, gap_code=gap_code)
    figures = figures_of(run_measure("window_codes", tmp_path))
    # 48 MHz bands 25 MHz apart overlap by 23 MHz, and the shifted code leaves 48 - 55 = -7 MHz
    assert figures["overlap_mhz"] == pytest.approx(-7, abs=0.05)


@pytest.mark.parametrize("damage, message", [
    ("absent", "cannot read"),
    ("no vtune", "no vector vtune"),
    ("one end", "not across a window"),
])
def test_window_codes_fail_on_a_missing_or_garbled_record(tmp_path, damage, message):
    window_records(tmp_path)
    path = tmp_path / "window_3_high.dat"
    if damage == "absent":
        path.unlink()
    elif damage == "no vtune":
        path.write_text(path.read_text().replace("vtune", "vtunx", 1))
    elif damage == "one end":
        waves = read_wrdata(path)
        waves["vtune"] = np.full_like(waves["time"], 0.3)
        write_wrdata(path, waves)
    result = run_measure("window_codes", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr
