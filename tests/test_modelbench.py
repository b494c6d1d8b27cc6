import cmath
import math
import os
from pathlib import Path

import numpy as np
import pytest

from lcvco import ladder, model
from lcvco.measure import MeasurementError
from lcvco.modelbench import (EDGES, FEED_SEARCH, LIMITS, BenchError, CircuitPoint, Corner, band_edges,
                              block_admittances, block_noise, circuit_point, code_bits, deck_text, drive_parameters,
                              edge_shifts, feed_limit, figures, integration_figures, main, noise_records, pair_record,
                              run_deck, scaled, shorted_devices)

ROOT = Path(__file__).resolve().parents[1]
SURVEY = 2.44e9
OMEGA = 2 * math.pi * SURVEY
NFET = "msky130_fd_pr__nfet_01v8_lvt"
PFET = "msky130_fd_pr__pfet_01v8"


# RECORDS

def write_wrdata(path, vectors):
    lines = [" " + "".join(f"{name:<16}" for name in vectors)]
    for row in zip(*vectors.values()):
        lines.append(" " + "".join(f"{value: .10e}  " for value in row))
    path.write_text("\n".join(lines) + "\n")


def cycles(first, last, frequency=SURVEY, points_per_cycle=200):
    count = (last - first) * points_per_cycle
    return np.linspace(first / frequency, last / frequency, count + 1)


def garble(path, line=5):
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    rows = [line.split() for line in path.read_text().splitlines()]
    column = rows[0].index(name)
    path.write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")


def pair_waves(folder, amplitude=1.2, conductance=-1.5e-3, capacitance=120e-15, third=0.2e-3 * np.exp(0.4j),
               fifth=-0.05e-3, common=0.85, start=-math.pi / 2):
    """A drive across the pair at any phase, and its current with a known admittance and harmonics."""
    time = cycles(10, 15)
    phase = OMEGA * time + start
    vdiff = amplitude * np.cos(phase)
    idiff = (conductance * vdiff - capacitance * amplitude * OMEGA * np.sin(phase)
             + amplitude * abs(third) * np.cos(3 * phase + np.angle(third))
             + amplitude * fifth * np.cos(5 * phase))
    write_wrdata(folder / "model_pair.dat", {"time": time, "vdiff": vdiff, "idiff": idiff,
                                             "common": common + 0.03 * np.cos(2 * phase)})


BLOCKS = {"bank": complex(80e-6, OMEGA * 190e-15), "varactor": complex(30e-6, OMEGA * 24e-15),
          "buffer": complex(5e-6, OMEGA * 7e-15)}


def block_waves(folder, amplitude=1.2):
    time = cycles(20, 30)
    phase = OMEGA * time - math.pi / 2
    vectors = {"time": time, "vdiff": amplitude * np.cos(phase)}
    for name, admittance in BLOCKS.items():
        vectors[f"i{name}"] = amplitude * abs(admittance) * np.cos(phase + np.angle(admittance))
    write_wrdata(folder / "model_blocks.dat", vectors)


# PAIR RECORD

@pytest.mark.parametrize("start", [-math.pi / 2, 0.7])
def test_pair_record_known_answer(tmp_path, start):
    pair_waves(tmp_path, start=start)
    record = pair_record(tmp_path, 1.2, SURVEY)
    assert record.amplitude == 1.2
    assert record.admittance.real == pytest.approx(-1.5e-3, rel=1e-6, abs=0)
    assert record.admittance.imag / OMEGA == pytest.approx(120e-15, rel=1e-6, abs=0)

    # 0.2 mS at 0.4 rad against a cosine drive, whatever the drive's own phase
    assert record.harmonics[3] == pytest.approx(0.2e-3 * np.exp(0.4j), rel=1e-6, abs=0)
    assert record.harmonics[5] == pytest.approx(-0.05e-3, rel=1e-6, abs=0)
    assert abs(record.harmonics[7]) < 1e-12
    assert record.common_mode == pytest.approx(0.85, rel=1e-9)


def test_pair_record_fails_on_a_missing_file_garbled_line_or_column(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        pair_record(tmp_path, 1.2, SURVEY)

    pair_waves(tmp_path)
    garble(tmp_path / "model_pair.dat")
    with pytest.raises(MeasurementError, match="non-numeric"):
        pair_record(tmp_path, 1.2, SURVEY)

    pair_waves(tmp_path)
    drop_column(tmp_path / "model_pair.dat", "common")
    with pytest.raises(MeasurementError, match="no vector common"):
        pair_record(tmp_path, 1.2, SURVEY)


def test_pair_record_fails_on_a_dead_drive_or_a_short_record(tmp_path):
    pair_waves(tmp_path, amplitude=0.0)
    with pytest.raises(model.ModelError, match="no fundamental"):
        pair_record(tmp_path, 1.2, SURVEY)

    # 4 cycles are kept, 3 are written
    time = cycles(0, 3)
    write_wrdata(tmp_path / "model_pair.dat", {"time": time, "vdiff": np.sin(OMEGA * time),
                                               "idiff": np.sin(OMEGA * time), "common": np.ones_like(time)})
    with pytest.raises(MeasurementError, match="not inside the record"):
        pair_record(tmp_path, 1.2, SURVEY)


# BLOCK ADMITTANCES

def test_block_admittances_known_answer(tmp_path):
    block_waves(tmp_path)
    admittances = block_admittances(tmp_path, SURVEY)
    assert set(admittances) == set(BLOCKS)
    for name, expected in BLOCKS.items():
        assert admittances[name] == pytest.approx(expected, rel=1e-6, abs=0)

    load = model.Load.from_admittance(sum(admittances.values()), SURVEY)
    assert load.conductance == pytest.approx(115e-6, rel=1e-6, abs=0)
    assert load.capacitance == pytest.approx(221e-15, rel=1e-6, abs=0)


def test_block_admittances_fail_on_a_missing_file_garbled_line_or_column(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        block_admittances(tmp_path, SURVEY)

    block_waves(tmp_path)
    garble(tmp_path / "model_blocks.dat", line=40)
    with pytest.raises(MeasurementError, match="non-numeric"):
        block_admittances(tmp_path, SURVEY)

    block_waves(tmp_path)
    drop_column(tmp_path / "model_blocks.dat", "ivaractor")
    with pytest.raises(MeasurementError, match="no vector ivaractor"):
        block_admittances(tmp_path, SURVEY)


# WHOLE CIRCUIT

def circuit_waves(path, amplitude=0.6, common=0.95, frequency=2.41e9):
    time = cycles(0, 30, frequency)
    sine = amplitude * np.sin(2 * math.pi * frequency * time)
    write_wrdata(path, {"time": time, "xvco.tankp": common + sine, "xvco.tankn": common - sine})


def test_circuit_point_known_answer(tmp_path):
    circuit_waves(tmp_path / "circuit.dat")
    point = circuit_point(tmp_path / "circuit.dat")
    assert point.frequency == pytest.approx(2.41e9, rel=1e-6)
    assert point.swing == pytest.approx(2.4, rel=1e-4)
    assert point.common_mode == pytest.approx(0.95, rel=1e-9)


def test_circuit_point_fails_without_oscillation(tmp_path):
    path = tmp_path / "circuit.dat"
    circuit_waves(path, amplitude=1e-3)
    with pytest.raises(MeasurementError, match="no oscillation"):
        circuit_point(path)
    circuit_waves(path, amplitude=0.0)
    with pytest.raises(MeasurementError, match="0 rising zero crossings"):
        circuit_point(path)
    circuit_waves(path)
    drop_column(path, "xvco.tankn")
    with pytest.raises(MeasurementError, match="no vector xvco.tankn"):
        circuit_point(path)


# NOISE RECORDS

def write_raw(path, vectors):
    """An ngspice ASCII raw file of real vectors, scale first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: model_noise", "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def noise_vectors(instance, devices, transimpedance=500.0):
    """Flat output densities of the named devices, each with one child source as ngspice writes them."""
    frequency = np.linspace(1.5e9, 6e9, 46)
    vectors = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 10e-9),
               "inoise_spectrum": np.full_like(frequency, 10e-9 / transimpedance)}
    for (name, model_name), density in devices.items():
        device = f"onoise.m.{instance}.{name}.{model_name}"
        vectors[device] = np.full_like(frequency, density)
        vectors[f"{device}.id"] = np.full_like(frequency, density)
    return vectors


def write_netlist(path):
    path.write_text("\n".join([
        ".subckt vco_pair tankp tankn ntail vdd vss",
        "xn1a tankp tankn ntail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15",
        "xp1a tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15",
        "xdummy vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
        ".ends vco_pair",
        ".subckt vco_tail ntail nbias en iref vss",
        "xtail1 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5",
        ".ends vco_tail",
        "",
    ]))
    return path


def corner(tmp_path):
    return Corner("typical", 1.8, 300.15, tmp_path / "header.spice", write_netlist(tmp_path / "netlist.spice"))


def noise_folder(tmp_path, pair_noise=2e-9):
    """Pair and tail noise with flat transimpedances, a silent dummy and a pair admittance of -1.5 mS."""
    write_raw(tmp_path / "model_noise_pair.raw", noise_vectors("xpair", {
        ("xn1a", NFET): pair_noise, ("xp1a", PFET): 3e-9, ("xdummy", NFET): 0.0}))
    write_raw(tmp_path / "model_noise_tail.raw", noise_vectors("xtail", {
        ("xtail1", "msky130_fd_pr__nfet_01v8"): 4e-9}, transimpedance=200.0))
    frequency = np.linspace(1.5e9, 6e9, 46)
    impedance = 1 / (-1.5e-3 + 2j * math.pi * frequency * 150e-15)
    lines = [" frequency        zdiff            zdiff"]
    lines += [f" {f: .10e} {z.real: .10e} {z.imag: .10e}" for f, z in zip(frequency, impedance)]
    (tmp_path / "model_noise_ac.dat").write_text("\n".join(lines) + "\n")


def test_shorted_devices_of_one_cell(tmp_path):
    netlist = write_netlist(tmp_path / "netlist.spice")
    assert shorted_devices(netlist, "vco_pair") == {"xdummy"}
    assert shorted_devices(netlist, "vco_tail") == set()


def test_noise_record_known_answer(tmp_path):
    noise_folder(tmp_path)
    record = noise_records(tmp_path, corner(tmp_path))(2.44e9)

    # (2 nV)^2 + (3 nV)^2 over (500 Ohm)^2 = 5.2e-23 A^2/Hz, and (4 nV / 200 Ohm)^2 = 4e-22 A^2/Hz
    assert record.pair_current == pytest.approx(5.2e-23, rel=1e-9, abs=0)
    assert record.tail_current == pytest.approx(4e-22, rel=1e-9, abs=0)
    assert record.pair_conductance == pytest.approx(1.5e-3, rel=1e-9, abs=0)


def test_block_noise_keeps_the_devices_and_allows_a_silent_dummy(tmp_path):
    noise_folder(tmp_path)
    netlist = write_netlist(tmp_path / "netlist.spice")
    _, devices = block_noise(tmp_path / "model_noise_pair.raw", "xpair", "vco_pair", netlist)
    assert sorted(devices) == sorted(f"onoise.m.xpair.{name}" for name in
                                     (f"xn1a.{NFET}", f"xp1a.{PFET}", f"xdummy.{NFET}"))


def test_silent_device_that_is_not_a_dummy_fails(tmp_path):
    noise_folder(tmp_path, pair_noise=0.0)
    with pytest.raises(BenchError, match="1 devices of xpair make no noise, first onoise.m.xpair.xn1a"):
        noise_records(tmp_path, corner(tmp_path))(2.44e9)


@pytest.mark.parametrize("name", ["model_noise_pair.raw", "model_noise_tail.raw"])
def test_missing_noise_file_fails(tmp_path, name):
    noise_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(BenchError, match="does not exist"):
        noise_records(tmp_path, corner(tmp_path))(2.44e9)


def test_missing_or_real_admittance_record_fails(tmp_path):
    noise_folder(tmp_path)
    (tmp_path / "model_noise_ac.dat").unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        noise_records(tmp_path, corner(tmp_path))(2.44e9)

    write_wrdata(tmp_path / "model_noise_ac.dat", {"frequency": np.linspace(1.5e9, 6e9, 46),
                                                   "zdiff": np.full(46, -600.0)})
    with pytest.raises(BenchError, match="must be complex"):
        noise_records(tmp_path, corner(tmp_path))(2.44e9)


def test_garbled_noise_file_fails(tmp_path):
    noise_folder(tmp_path)
    path = tmp_path / "model_noise_tail.raw"
    path.write_text(path.read_text().replace("e-09", "x-09", 1))
    with pytest.raises(BenchError, match="not a number"):
        noise_records(tmp_path, corner(tmp_path))(2.44e9)

    # without its child sources a device is not seen, and a block with none fails
    write_raw(path, {name: values for name, values in noise_vectors("xtail", {
        ("xtail1", "msky130_fd_pr__nfet_01v8"): 4e-9}).items() if not name.endswith(".id")})
    with pytest.raises(BenchError, match="no device of xtail makes noise"):
        noise_records(tmp_path, corner(tmp_path))(2.44e9)

    noise_folder(tmp_path)
    vectors = noise_vectors("xpair", {("xn1a", NFET): 2e-9})
    del vectors["inoise_spectrum"]
    write_raw(tmp_path / "model_noise_pair.raw", vectors)
    with pytest.raises(BenchError, match="no vector inoise_spectrum"):
        noise_records(tmp_path, corner(tmp_path))(2.44e9)


def test_noise_outside_the_sweep_fails(tmp_path):
    # the tail is read at 2 f0 = 6.2 GHz, past the 6 GHz end
    noise_folder(tmp_path)
    with pytest.raises(BenchError, match="outside the noise sweep"):
        noise_records(tmp_path, corner(tmp_path))(3.1e9)


# CORNER

SIGNOFF = {"SIGNOFF_CORNER": "slow_cold", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40",
           "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/netlist.spice"}


def test_corner_from_environment():
    corner = Corner.from_environment(SIGNOFF)
    assert corner.name == "slow_cold"
    assert corner.vdd == 1.62
    assert corner.temperature == pytest.approx(233.15)
    assert corner.netlist == Path("/run/netlist.spice")


@pytest.mark.parametrize("environment, message", [
    ({}, "SIGNOFF_CORNER is not set"),
    ({name: value for name, value in SIGNOFF.items() if name != "SIGNOFF_NETLIST"}, "SIGNOFF_NETLIST is not set"),
    (dict(SIGNOFF, SIGNOFF_TEMP="cold"), "cannot read"),
])
def test_corner_fails_outside_a_signoff_run(environment, message):
    with pytest.raises(BenchError, match=message):
        Corner.from_environment(environment)


# DECKS

def fake_ngspice(folder, output, status=0):
    """A stand-in for ngspice on PATH that prints a fixed log, so no simulation runs."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\nexit {status}\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def template(tmp_path):
    path = tmp_path / "model_test.spice"
    path.write_text("* model_test: a title\n.include $ROOT/cells/vco.spice\n.end\n")
    return path


def test_deck_puts_the_corner_behind_the_title(tmp_path):
    parameters = {"frequency": 2.44e9, "amplitude": 1.2}
    lines = deck_text(template(tmp_path), corner(tmp_path), parameters, ["rextra a 0 1k"]).splitlines()
    assert lines == ["* model_test: a title",
                     f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'netlist.spice'}",
                     ".param frequency = 2.44e+09", ".param amplitude = 1.2", "rextra a 0 1k",
                     f".include {ROOT}/cells/vco.spice", ".end"]


@pytest.mark.parametrize("output, status, message", [
    ("Error: unknown subckt: vco_pair", 0, "unknown subckt"),
    ("doAnalyses: TRAN:  Timestep too small", 0, "too small"),
    ("Circuit: model_test", 1, "exit status 1"),
])
def test_run_deck_fails_on_an_ngspice_error(tmp_path, monkeypatch, output, status, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", output, status))
    with pytest.raises(BenchError, match=message):
        run_deck(tmp_path / "run", template(tmp_path), corner(tmp_path), {})
    assert (tmp_path / "run" / "ngspice.log").read_text().startswith(output)


def test_run_deck_passes_a_clean_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "Circuit: model_test\nNote: no warnings"))
    folder = run_deck(tmp_path / "run", template(tmp_path), corner(tmp_path), {"frequency": 2.44e9})
    assert folder == tmp_path / "run"
    assert (folder / "model_test.spice").read_text().startswith("* model_test: a title\n")


# FIGURES

def operating(frequency, amplitude=1.0, conductance=500e-6, quality=12.0):
    return model.Operating(frequency=frequency, amplitude=amplitude, swing=2 * amplitude, common_mode=0.9,
                           conductance=conductance, quality=quality, harmonics={3: 0j, 5: 0j, 7: 0j})


NOISE = model.NoiseRecord(pair_current=4 * model.BOLTZMANN * 300 * 1e-3, pair_conductance=1e-3,
                          tail_current=math.pi ** 2 * 4 * model.BOLTZMANN * 300 * 500e-6 * 0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_in_either_order(order):
    # +0.3 % and -0.6 %, and the 0.8 V point has 3.5 dB less tank power and a lower Q, so it is the noisier
    points = [(("000", 0.0), operating(2.4e9 * 1.003, 1.2, quality=12.0), CircuitPoint(2.4e9, 2.3, 0.91)),
              (("111", 0.5), operating(2.3e9 * 0.994, 0.8, quality=9.0), CircuitPoint(2.3e9, 1.5, 0.92))][::order]
    results = {key: result for key, result, _ in points}
    circuit = {key: transistors for key, _, transistors in points}
    values = figures(results, results, circuit, lambda frequency: NOISE, 300)

    assert values["error_000_vt0_pct"] == pytest.approx(0.3, rel=1e-9)
    assert values["error_111_vtmid_pct"] == pytest.approx(-0.6, rel=1e-9)
    assert values["freq_error_pct"] == pytest.approx(0.6, rel=1e-9)
    assert values["f_model_000_vt0_ghz"] == pytest.approx(2.4072, rel=1e-9)
    assert values["swing_circuit_111_vtmid_vpp"] == 1.5

    worse = model.phase_noise(results["111", 0.5], NOISE, 300)[0]
    better = model.phase_noise(results["000", 0.0], NOISE, 300)[0]
    assert worse > better
    assert values["pn_1mhz_dbc"] == pytest.approx(worse, abs=1e-12)
    assert values["q_loaded"] == 9.0
    assert values["noise_factor"] == pytest.approx(2.25, rel=1e-12)
    assert values["noise_pair_gamma"] == pytest.approx(1.0, rel=1e-12)
    assert values["noise_tail_term"] == pytest.approx(0.25, rel=1e-12)

    # 0.8 V squared times 500 uS over two
    assert values["tank_power_uw"] == pytest.approx(160, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_print_the_q_of_every_point(order):
    points = [(("000", 0.0), 18.4), (("000", 0.5), 17.9), (("111", 1.0), 15.3)][::order]
    results = {key: operating(2.4e9, quality=quality) for key, quality in points}
    circuit = {key: CircuitPoint(2.4e9, 2.0, 0.9) for key in results}
    values = figures(results, results, circuit, lambda frequency: NOISE, 300)
    assert (values["q_000_vt0"], values["q_000_vtmid"], values["q_111_vtvdd"]) == (18.4, 17.9, 15.3)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_read_noise_at_each_point(order):
    # 8 times the pair noise makes F 9.25 against 2.25 (6.1 dB), more than the 1.2 V point's 3.5 dB of power
    loud = model.NoiseRecord(8 * NOISE.pair_current, NOISE.pair_conductance, NOISE.tail_current)
    results = dict([(("000", 1.0), operating(2.5e9, 1.2)), (("111", 0.0), operating(2.35e9, 0.8))][::order])
    circuit = {key: CircuitPoint(2.4e9, 2.0, 0.9) for key in results}
    values = figures(results, results, circuit, lambda frequency: loud if frequency == 2.5e9 else NOISE, 300)
    assert values["pn_1mhz_dbc"] == pytest.approx(model.phase_noise(results["000", 1.0], loud, 300)[0], abs=1e-12)
    assert values["noise_factor"] == pytest.approx(1 + 8 + 0.25, rel=1e-12)
    assert values["noise_pair_gamma"] == pytest.approx(8, rel=1e-12)
    assert values["tank_power_uw"] == pytest.approx(360, rel=1e-12)
    assert values["freq_error_pct"] == pytest.approx(100 * (2.5 / 2.4 - 1), rel=1e-9)


def harmonic_points(order):
    """Two points pulled by -0.4 % and -0.15 % from their own fundamental-only balances, keyed in opposite orders."""
    points = [(("000", 0.0), 2.4e9, 2.4e9 * 0.996, 2.38e9), (("111", 0.5), 2.3e9, 2.3e9 * 0.9985, 2.29e9)]
    results = {key: operating(frequency) for key, _, frequency, _ in points[::order]}
    fundamentals = {key: operating(frequency) for key, frequency, _, _ in points[::-order]}
    circuit = {key: CircuitPoint(frequency, 2.0, 0.9) for key, _, _, frequency in points[::order]}
    return results, fundamentals, circuit


@pytest.mark.parametrize("order", [1, -1])
def test_figures_print_the_harmonic_correction_of_each_point(order):
    results, fundamentals, circuit = harmonic_points(order)
    values = figures(results, fundamentals, circuit, lambda frequency: NOISE, 300)
    assert values["harmonic_000_vt0_pct"] == pytest.approx(-0.4, rel=1e-9)
    assert values["harmonic_111_vtmid_pct"] == pytest.approx(-0.15, rel=1e-9)

    # the error against the circuit is taken after the correction, 0.437 % and 0.286 %
    assert values["error_000_vt0_pct"] == pytest.approx(100 * (2.4 * 0.996 / 2.38 - 1), rel=1e-9)
    assert values["error_111_vtmid_pct"] == pytest.approx(100 * (2.3 * 0.9985 / 2.29 - 1), rel=1e-9)
    assert values["freq_error_pct"] == pytest.approx(0.43697, rel=1e-4)


def test_figures_fail_without_a_points_fundamental():
    results, fundamentals, circuit = harmonic_points(1)
    del fundamentals["111", 0.5]
    with pytest.raises(KeyError):
        figures(results, fundamentals, circuit, lambda frequency: NOISE, 300)


def test_main_fails_on_a_garbled_fundamental(tmp_path, monkeypatch, capsys):
    results, fundamentals, circuit = harmonic_points(1)
    fundamentals["000", 0.0] = operating(math.nan)
    monkeypatch.setattr("lcvco.modelbench.run",
                        lambda folder, corner: figures(results, fundamentals, circuit, lambda frequency: NOISE, 300))
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    assert main([str(tmp_path)]) == 1
    assert "harmonic_000_vt0_pct is nan" in capsys.readouterr().err


# INTEGRATION

def near_ideal_tank(resistance=1e-4):
    """Two 5 nH coils of one section with next to no loss or port capacitance, and 880 fF on each tank node.

    The mirror image is 2 L (1 - K) = 8 nH across and the tank 440 fF across, so 2.68256 GHz.
    """
    coil = ladder.Coil(inductance=5e-9, resistance=resistance, port_capacitance=1e-21, substrate_resistance=1e-4,
                       coupling=0.2)
    wiring = (ladder.Element("C_p", "tankp", "vss", 880e-15), ladder.Element("C_n", "tankn", "vss", 880e-15))
    return model.Tank(wiring, coil, sections=1)


def lc_frequency(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def near_ideal_oscillator(tank, load_capacitance=0.0, amplitudes=(0.8, 1.2, 1.6)):
    """A pair of -2 mS + 1.6 mS/V A with no capacitance against a 100 uS load, so it balances near 1.1875 V."""
    records = [model.PairRecord(amplitude, complex(-2e-3 + 1.6e-3 * amplitude), {3: 0j, 5: 0j, 7: 0j}, 0.9)
               for amplitude in amplitudes]
    return model.Oscillator(tank.elements(), model.PairCurve(records, SURVEY), model.Load(100e-6, load_capacitance))


@pytest.fixture(scope="module")
def near_ideal():
    tank = near_ideal_tank()
    oscillator = near_ideal_oscillator(tank)
    return tank, oscillator, oscillator.solve(2.6e9)


def test_near_ideal_tank_resonates_at_its_known_frequency(near_ideal):
    _, _, base = near_ideal
    assert base.frequency == pytest.approx(2.68256e9, rel=1e-5)
    assert base.frequency == pytest.approx(lc_frequency(8e-9, 440e-15), rel=1e-6)
    assert base.amplitude == pytest.approx(1.1875, rel=1e-4)


def test_edge_shifts_known_answers(near_ideal):
    tank, oscillator, base = near_ideal
    shifts = edge_shifts(oscillator, tank, base)
    f0 = base.frequency

    # 1 fF on each node is 0.5 fF across, so df = -f0 dC / (2 C) = -2.68256 GHz x 0.5 / 880 = -1.524 MHz
    assert shifts["wire_c", "ff"] == pytest.approx(-1.5242, rel=2e-3)
    assert shifts["wire_c", "ff"] == pytest.approx((lc_frequency(8e-9, 440.5e-15) - f0) / 1e6, rel=1e-5)

    # with one section the port capacitance at tankp and tankn adds as the wiring does, and at the centre not at all
    assert shifts["coil_cp", "ff"] == pytest.approx(shifts["wire_c", "ff"], rel=1e-4)

    # 1% more coil is f0 (1 / sqrt(1.01) - 1) = -13.313 MHz
    assert shifts["coil_l", "pct"] == pytest.approx(-13.313, rel=1e-4)

    # 0.1 nH a side makes 8.2 nH across, f0 (sqrt(8 / 8.2) - 1) = -32.916 MHz
    assert shifts["feed_l", "100ph"] == pytest.approx(-32.916, rel=1e-4)


def test_feed_limit_known_answers(near_ideal):
    # (8 nH + 2 Lf) 440 fF = 1 / (2 pi f)^2 gives Lf = 0.25805 nH for 2.6 GHz and -0.05152 nH for 2.7 GHz
    tank, oscillator, base = near_ideal
    assert feed_limit(oscillator, tank, base, 2.6e9) == pytest.approx(0.25805e-9, abs=0.5e-12)
    assert feed_limit(oscillator, tank, base, 2.7e9) == pytest.approx(-0.05152e-9, abs=0.5e-12)

    # an edge that stays above or below its limit over the whole search gives the search's end
    assert feed_limit(oscillator, tank, base, 2.3e9) == FEED_SEARCH[1]
    assert feed_limit(oscillator, tank, base, 3.2e9) == FEED_SEARCH[0]


def test_integration_figures_known_answers(near_ideal):
    # the bottom edge carries 100 fF more load, so 540 fF across
    tank, top, base = near_ideal
    bottom = near_ideal_oscillator(tank, load_capacitance=100e-15)
    oscillators = {EDGES["top"]: top, EDGES["bottom"]: bottom}
    results = {EDGES["top"]: base, EDGES["bottom"]: bottom.solve(2.4e9)}
    values = integration_figures(tank, oscillators, results, {"top": 2.6e9, "bottom": 2.36e9})

    assert values["edge_top_ghz"] == pytest.approx(2.68256, rel=1e-5)
    assert values["edge_bottom_ghz"] == pytest.approx(lc_frequency(8e-9, 540e-15) / 1e9, rel=1e-6)

    # a translated coil B is 2 L (1 + K) = 12 nH across
    assert values["edge_top_translated_ghz"] == pytest.approx(lc_frequency(12e-9, 440e-15) / 1e9, rel=1e-6)
    assert values["edge_bottom_translated_ghz"] == pytest.approx(lc_frequency(12e-9, 540e-15) / 1e9, rel=1e-6)

    # the bottom edge's 1 fF a node is 0.5 fF of 540 fF at 2.42147 GHz
    assert values["d_wire_c_top_mhz_ff"] == pytest.approx(-1.5242, rel=2e-3)
    assert values["d_wire_c_bottom_mhz_ff"] == pytest.approx(-1.1210, rel=2e-3)
    assert values["feed_max_nh"] == pytest.approx(0.25805, abs=5e-4)
    assert sorted(values) == sorted(
        [f"edge_{edge}_ghz" for edge in EDGES] + [f"edge_{edge}_translated_ghz" for edge in EDGES]
        + [f"d_{name}_{edge}_mhz_{step}" for edge in EDGES
           for name, step in (("coil_l", "pct"), ("coil_cp", "ff"), ("wire_c", "ff"), ("feed_l", "100ph"))]
        + ["feed_max_nh"])


def test_changed_tank_beyond_the_pair_records_fails():
    # 3.3 ohm a coil loses 363 uS at 8 nH and 242 uS at 12 nH, so translating coil B raises the
    # amplitude from 0.96 V to 1.04 V, past the last record
    tank = near_ideal_tank(resistance=3.3)
    oscillator = near_ideal_oscillator(tank, amplitudes=(0.9, 0.96, 1.02))
    base = oscillator.solve(2.6e9)
    assert base.amplitude == pytest.approx(0.96, rel=2e-3)

    oscillators = {point: oscillator for point in EDGES.values()}
    results = {point: base for point in EDGES.values()}
    with pytest.raises(model.ModelError, match="top edge on a changed tank: the pair's conductance does not cancel"):
        integration_figures(tank, oscillators, results, {"top": 2.6e9, "bottom": 2.36e9})


def test_band_edges_from_the_tuning_rows():
    assert band_edges(LIMITS) == {"top": pytest.approx(2.52e9, rel=1e-12), "bottom": pytest.approx(2.36e9, rel=1e-12)}


@pytest.mark.parametrize("change, message", [
    (("max = 2.36", "max = 2.36x"), "limits.toml"),
    (('name = "tuning_high"', 'name = "tuning_top"'), "no band edge"),
    (("min = 2.52", "minimum = 2.52"), "no band edge"),
    (("max = 2.36", 'max = "low"'), "no band edge"),
    (("max = 2.36", "max = 2.6"), "not below"),
])
def test_garbled_band_limits_fail(tmp_path, change, message):
    path = tmp_path / "vco.limits.toml"
    path.write_text(LIMITS.read_text().replace(*change, 1))
    with pytest.raises(BenchError, match=message):
        band_edges(path)


def test_band_limits_in_another_unit_fail(tmp_path):
    path = tmp_path / "vco.limits.toml"
    text = LIMITS.read_text()
    row = text.index('name = "tuning_low"')
    path.write_text(text[:row] + text[row:].replace('unit = "GHz"', 'unit = "MHz"', 1))
    with pytest.raises(BenchError, match="tuning_low is in MHz"):
        band_edges(path)


def test_main_fails_on_missing_band_limits(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("lcvco.modelbench.LIMITS", tmp_path / "missing.toml")
    monkeypatch.setattr("lcvco.modelbench.Bench", None)
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    assert main([str(tmp_path)]) == 1
    assert "cannot read the band's limits" in capsys.readouterr().err


# HARMONIC DRIVE

def test_drive_parameters_give_each_harmonics_amplitude_and_phase():
    parameters = drive_parameters({3: 0.03 * cmath.exp(1j * math.radians(60)), 5: -0.01j})
    assert parameters == {"amplitude3": pytest.approx(0.03, rel=1e-12), "phase3": pytest.approx(60, rel=1e-12),
                          "amplitude5": pytest.approx(0.01, rel=1e-12), "phase5": pytest.approx(-90, rel=1e-12),
                          "amplitude7": 0, "phase7": 0}

    # the amplitudes follow the fundamental and the phases stay
    assert scaled(parameters, 1.2) == {"amplitude3": pytest.approx(0.036, rel=1e-12),
                                       "phase3": pytest.approx(60, rel=1e-12),
                                       "amplitude5": pytest.approx(0.012, rel=1e-12),
                                       "phase5": pytest.approx(-90, rel=1e-12),
                                       "amplitude7": 0, "phase7": 0}


def test_sine_drive_has_no_harmonics():
    expected = {"amplitude3": 0, "phase3": 0, "amplitude5": 0, "phase5": 0, "amplitude7": 0, "phase7": 0}
    assert drive_parameters(None) == expected
    assert drive_parameters({}) == expected
    assert scaled(drive_parameters(None), 1.2) == expected


def test_garbled_drive_fails():
    with pytest.raises(ValueError):
        drive_parameters({3: "0.03 at 60"})


def test_code_bits_puts_the_first_digit_on_bit2():
    assert code_bits("011") == {"bit2": 0, "bit1": 1, "bit0": 1}
    assert code_bits("100") == {"bit2": 1, "bit1": 0, "bit0": 0}
