import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from lcvco import measure, model
from lcvco.gmid import GmidError, parse_raw

ROOT = Path(__file__).resolve().parents[1]
TOP_CELL = ROOT / "cells" / "vco.spice"
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "vco.limits.toml"

CODES = ("000", "111")
TUNE_LABELS = {0.0: "vt0", 0.5: "vtmid", 1.0: "vtvdd"}  # vtune as a share of vdd
POINTS = tuple((code, tune) for code in CODES for tune in TUNE_LABELS)

SURVEY_FREQUENCY = 2.44e9  # Hz
SURVEY_AMPLITUDES = (0.7, 1.0, 1.3, 1.6)  # V, differential peak
REFINED_AMPLITUDES = 4
REFINED_MARGIN = 0.07  # share of amplitude added below and above the survey's range
# The harmonic balance lands about 3% above the refined amplitude, so the pass's pair records
# are centred there, and a tank changed for the integration figures stays inside them.
HARMONIC_SPREAD = (0.97, 1.03, 1.09)  # pair amplitudes of the harmonic pass, as shares of the refined one
PAIR_KEPT_CYCLES = 4  # whole cycles read back from the end of each record
BLOCK_KEPT_CYCLES = 9
CIRCUIT_CYCLES = 20
OFFSET = 1e6  # Hz, phase-noise offset

EDGES = {"top": ("000", 1.0), "bottom": ("111", 0.0)}
BAND_ROWS = {"top": ("tuning_high", "min"), "bottom": ("tuning_low", "max")}
COIL_STEP = 0.01  # share of the coil inductance
CAPACITANCE_STEP = 1e-15  # F, at each coil port or tank node
FEED_STEP = 0.1e-9  # H a side

# The harmonic pass's pair records end about 6% above the balanced amplitude, and 0.5 nH of feed
# a side raises the amplitude by about 3.5%, so the search stops there. An edge still inside at
# the end prints 0.5.
FEED_SEARCH = (-0.5e-9, 0.5e-9)  # H a side
FEED_SEARCH_STEPS = 12

NGSPICE_FAILURE = re.compile(r"error|fatal|abort|failed|too small|singular", re.IGNORECASE)


class BenchError(RuntimeError):
    """An ngspice run that failed or left no record."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temperature: float  # K
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls, environment=os.environ):
        try:
            return cls(
                name=environment["SIGNOFF_CORNER"],
                vdd=float(environment["SIGNOFF_VDD"]),
                temperature=float(environment["SIGNOFF_TEMP"]) + 273.15,
                header=Path(environment["SIGNOFF_HEADER"]),
                netlist=Path(environment["SIGNOFF_NETLIST"]),
            )
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set, so this is not a signoff run") from None
        except ValueError as error:
            raise BenchError(f"cannot read the corner's supply or temperature ({error})") from None


def code_bits(code):
    """Deck parameters bit2, bit1 and bit0 of a code written as '011'."""
    return {f"bit{2 - position}": int(digit) for position, digit in enumerate(code)}


def point_label(code, tune):
    return f"{code}_{TUNE_LABELS.get(tune, f'vt{tune:g}')}"


# NGSPICE RUNS

def deck_text(template, corner, parameters, extra_lines=()):
    """A template deck behind the corner's models and cells, with its parameters set."""
    lines = Path(template).read_text().splitlines()
    title, body = lines[0], lines[1:]
    head = [title, f".include {corner.header}", f".include {corner.netlist}"]
    head += [f".param {name} = {value:.9g}" for name, value in parameters.items()]
    head += list(extra_lines)
    return "\n".join(head + [line.replace("$ROOT", str(ROOT)) for line in body]) + "\n"


def run_deck(folder, template, corner, parameters, extra_lines=()):
    """Run one deck in its own folder, and fail on any sign of a failed simulation."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / Path(template).name
    deck.write_text(deck_text(template, corner, parameters, extra_lines))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = folder / "ngspice.log"
    log.write_text(result.stdout + result.stderr)
    failures = [line.strip() for line in (result.stdout + result.stderr).splitlines()
                if NGSPICE_FAILURE.search(line)]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {result.returncode}"
        raise BenchError(f"{deck}: {detail} (see {log})")
    return folder


def top_cell_lines(nodes):
    """The top cell's own elements on some of its nodes, written for a deck whose ground is 0."""
    lines = []
    for element in model.top_cell_elements(TOP_CELL, nodes):
        ends = ["0" if node == model.GROUND else node for node in (element.node1, element.node2)]
        lines.append(f"{element.name} {ends[0]} {ends[1]} {element.value:.9g}")
    return lines


# RECORDS

def pair_record(folder, amplitude, frequency):
    waves = measure.read_wrdata(folder / "model_pair.dat", required=("time", "vdiff", "idiff", "common"))
    time = waves["time"]
    end = time[-1]
    start = end - PAIR_KEPT_CYCLES / frequency
    voltage = measure.phasor(time, waves["vdiff"], start, end, frequency)
    if abs(voltage) == 0:
        raise model.ModelError(f"{folder}: the drive has no fundamental")

    # Harmonic phases are taken against a cosine of the fundamental.
    rotation = abs(voltage) / voltage
    harmonics = {n: measure.phasor(time, waves["idiff"], start, end, n * frequency) * rotation ** n / abs(voltage)
                 for n in model.HARMONICS}
    return model.PairRecord(
        amplitude=amplitude,
        admittance=measure.phasor(time, waves["idiff"], start, end, frequency) / voltage,
        harmonics=harmonics,
        common_mode=measure.mean_over(time, waves["common"], start, end),
    )


def block_admittances(folder, frequency):
    waves = measure.read_wrdata(folder / "model_blocks.dat",
                                required=("time", "vdiff", "ibank", "ivaractor", "ibuffer"))
    time = waves["time"]
    end = time[-1]
    start = end - BLOCK_KEPT_CYCLES / frequency
    return {block: measure.fundamental_admittance(time, waves["vdiff"], waves[f"i{block}"], start, end, frequency)
            for block in ("bank", "varactor", "buffer")}


@dataclass(frozen=True)
class CircuitPoint:
    frequency: float
    swing: float
    common_mode: float


def circuit_point(path):
    waves = measure.read_wrdata(path, required=("time", "xvco.tankp", "xvco.tankn"))
    time = waves["time"]
    run = measure.oscillation(time, waves["xvco.tankp"] - waves["xvco.tankn"], cycles=CIRCUIT_CYCLES)
    common = (waves["xvco.tankp"] + waves["xvco.tankn"]) / 2
    return CircuitPoint(run.frequency, run.swing, measure.mean_over(time, common, run.start, run.end))


def shorted_devices(netlist, cell):
    """Devices of a cell whose drain, gate and source are one net, which can make no noise at a port."""
    shorted, inside = set(), False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith(("x", "m")) and len(words) > 4 and len(set(words[1:4])) == 1:
            shorted.add(words[0])
    return shorted


def block_noise(path, instance, cell, netlist):
    """Each device's output noise density in one block, in V/sqrt(Hz) against frequency."""
    try:
        vectors = parse_raw(path)
    except GmidError as error:
        raise BenchError(str(error)) from None
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"{path}: no vector {name}")
    names = list(vectors)
    devices = {name: vectors[name] for name in names
               if name.startswith(f"onoise.m.{instance}.") and any(other.startswith(name + ".") for other in names)}
    if not devices:
        raise BenchError(f"{path}: no device of {instance} makes noise")

    # A device with no noise at the port must be a shorted dummy.
    shorted = shorted_devices(netlist, cell)
    silent = [name for name, density in devices.items()
              if not np.all(density > 0) and name.split(".")[3] not in shorted]
    if silent:
        raise BenchError(f"{path}: {len(silent)} devices of {instance} make no noise, first {silent[0]}")
    return vectors, devices


def noise_records(folder, corner):
    """The balanced-point run's records, read once, as a function of f0 that gives the pair's
    noise at f0 and the tail's near 2 f0, each as a current at its port."""
    pair_vectors, pair_devices = block_noise(folder / "model_noise_pair.raw", "xpair", "vco_pair", corner.netlist)
    tail_vectors, tail_devices = block_noise(folder / "model_noise_tail.raw", "xtail", "vco_tail", corner.netlist)
    admittance = measure.read_wrdata(folder / "model_noise_ac.dat", required=("frequency", "zdiff"))
    if not np.iscomplexobj(admittance["zdiff"]):
        raise BenchError("the balanced-point AC record must be complex")

    def current(vectors, devices, at):
        scale = vectors["frequency"]
        if not scale[0] <= at <= scale[-1]:
            raise BenchError(f"{at / 1e9:.3f} GHz is outside the noise sweep")
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
        density = sum(values ** 2 for values in devices.values()) / gain ** 2
        return float(np.interp(at, scale, density))

    def record(frequency):
        conductance = -float(np.interp(frequency, admittance["frequency"].real, (1 / admittance["zdiff"]).real))
        return model.NoiseRecord(
            pair_current=current(pair_vectors, pair_devices, frequency),
            pair_conductance=conductance,
            tail_current=current(tail_vectors, tail_devices, 2 * frequency),
        )

    return record


def drive_parameters(drive):
    """Amplitude and phase in degrees of each harmonic, from V_n over V_1 at a fundamental of 1 V."""
    parameters = {}
    for n in model.HARMONICS:
        ratio = complex((drive or {}).get(n, 0))
        parameters[f"amplitude{n}"] = abs(ratio)
        parameters[f"phase{n}"] = math.degrees(math.atan2(ratio.imag, ratio.real))
    return parameters


def scaled(parameters, amplitude):
    return {name: value * amplitude if name.startswith("amplitude") else value
            for name, value in parameters.items()}


# MODEL PASSES

def solved(oscillators, guesses):
    return {key: oscillator.solve(guesses[key].frequency) for key, oscillator in oscillators.items()}


class Bench:
    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.corner = corner
        self.tank = model.Tank.read(TOP_CELL)
        self.tank_elements = self.tank.elements()
        self.tail_lines = top_cell_lines(("ntail",))
        self.pair_lines = top_cell_lines(("ntail",) + model.TANK_NODES)

    def pair_curve(self, name, frequency, amplitudes, drive=None):
        records = []
        for index, amplitude in enumerate(amplitudes):
            parameters = {"frequency": frequency, "amplitude": amplitude,
                          **scaled(drive_parameters(drive), amplitude)}
            folder = run_deck(self.folder / f"{name}_pair_{index}", BENCHES / "model_pair.spice", self.corner,
                              parameters, self.pair_lines)
            records.append(pair_record(folder, amplitude, frequency))
        return model.PairCurve(records, frequency, drive)

    def load(self, name, code, tune, frequency, amplitude, common_mode, drive=None):
        parameters = {"frequency": frequency, "amplitude": amplitude, "common_mode": common_mode,
                      "tune": tune, **code_bits(code), **scaled(drive_parameters(drive), amplitude)}
        folder = run_deck(self.folder / f"{name}_blocks_{point_label(code, tune)}", BENCHES / "model_blocks.spice",
                          self.corner, parameters)
        admittance = sum(block_admittances(folder, frequency).values())
        return model.Load.from_admittance(admittance, frequency)

    def survey(self, points=POINTS):
        curve = self.pair_curve("survey", SURVEY_FREQUENCY, SURVEY_AMPLITUDES)
        amplitude = float(np.median(SURVEY_AMPLITUDES))
        guesses = {}
        for code, tune in points:
            load = self.load("survey", code, tune, SURVEY_FREQUENCY, amplitude, curve.common_mode(amplitude))
            guesses[code, tune] = model.Oscillator(self.tank_elements, curve, load).solve(SURVEY_FREQUENCY)
        return guesses

    def refine(self, guesses):
        results = {}
        for code in sorted({code for code, _ in guesses}):
            tunes = [tune for other, tune in guesses if other == code]
            points = [guesses[code, tune] for tune in tunes]
            frequency = float(np.mean([point.frequency for point in points]))
            low = min(point.amplitude for point in points) * (1 - REFINED_MARGIN)
            high = max(point.amplitude for point in points) * (1 + REFINED_MARGIN)
            curve = self.pair_curve(f"refined_{code}", frequency, np.linspace(low, high, REFINED_AMPLITUDES))
            for tune in tunes:
                guess = guesses[code, tune]
                load = self.load("refined", code, tune, guess.frequency, guess.amplitude,
                                 curve.common_mode(guess.amplitude))
                results[code, tune] = model.Oscillator(self.tank_elements, curve, load).solve(guess.frequency)
        return results

    def harmonic_oscillators(self, fundamentals):
        """Each point again, its pair and blocks driven with the harmonics that its first balance predicts."""
        oscillators = {}
        for (code, tune), fundamental in fundamentals.items():
            label = point_label(code, tune)
            drive = fundamental.harmonics
            amplitudes = [fundamental.amplitude * share for share in HARMONIC_SPREAD]
            curve = self.pair_curve(f"harmonic_{label}", fundamental.frequency, amplitudes, drive)
            load = self.load("harmonic", code, tune, fundamental.frequency, fundamental.amplitude,
                             curve.common_mode(fundamental.amplitude), drive)
            oscillators[code, tune] = model.Oscillator(self.tank_elements, curve, load)
        return oscillators

    def harmonic(self, fundamentals):
        return solved(self.harmonic_oscillators(fundamentals), fundamentals)

    def circuit(self):
        folder = run_deck(self.folder / "circuit", BENCHES / "model_circuit.spice", self.corner, {})
        return {(code, tune): circuit_point(folder / f"model_circuit_{code[0]}_{tune:g}.dat")
                for code, tune in POINTS}

    def noise(self):
        """One balanced-point run, read later at each point's own f0."""
        folder = run_deck(self.folder / "noise", BENCHES / "model_noise.spice", self.corner, {}, self.tail_lines)
        return noise_records(folder, self.corner)


def figures(results, fundamentals, circuit, noise_for, temperature):
    """Printed figures: every point's model and transistor values, and the worst of each kind.

    The harmonic correction is the final frequency against the balance with a sine drive. Each
    point's Q is the loaded tank's, with the bank, varactor and buffers at that point.
    """
    values, errors, phase_noise = {}, [], []
    for (code, tune), result in results.items():
        label = point_label(code, tune)
        transistors = circuit[code, tune]
        error = 100 * (result.frequency / transistors.frequency - 1)
        errors.append(error)
        values.update({
            f"f_model_{label}_ghz": result.frequency / 1e9,
            f"f_circuit_{label}_ghz": transistors.frequency / 1e9,
            f"error_{label}_pct": error,
            f"harmonic_{label}_pct": 100 * (result.frequency / fundamentals[code, tune].frequency - 1),
            f"swing_model_{label}_vpp": result.swing,
            f"swing_circuit_{label}_vpp": transistors.swing,
            f"cm_model_{label}_v": result.common_mode,
            f"cm_circuit_{label}_v": transistors.common_mode,
            f"q_{label}": result.quality,
        })
        record = noise_for(result.frequency)
        level, factor = model.phase_noise(result, record, temperature, OFFSET)
        gamma, tail = model.noise_terms(record, result.conductance, temperature)
        power = result.amplitude ** 2 * result.conductance / 2
        phase_noise.append((level, factor, result.quality, gamma, tail, power))
    worst = max(phase_noise)
    values.update({
        "freq_error_pct": max(abs(error) for error in errors),
        "pn_1mhz_dbc": worst[0],
        "noise_factor": worst[1],
        "q_loaded": worst[2],
        "noise_pair_gamma": worst[3],
        "noise_tail_term": worst[4],
        "tank_power_uw": 1e6 * worst[5],
    })
    return values


# INTEGRATION

def band_edges(path):
    """The top edge's minimum and the bottom edge's maximum in Hz, from the specification's tuning rows."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        edges = {}
        for edge, (name, key) in BAND_ROWS.items():
            if rows[name]["unit"] != "GHz":
                raise BenchError(f"{path}: row {name} is in {rows[name]['unit']}, not GHz")
            edges[edge] = float(rows[name][key]) * 1e9
    except OSError as error:
        raise BenchError(f"cannot read the band's limits ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: no band edge in the tuning rows ({error!r})") from None
    if not edges["bottom"] < edges["top"]:
        raise BenchError(f"{path}: the bottom edge's limit is not below the top edge's")
    return edges


def edge_frequency(oscillator, tank, guess):
    """The balance solved again on a changed tank, with the point's pair curve and block load."""
    return oscillator.with_tank(tank.elements()).solve(guess).frequency


def edge_shifts(oscillator, tank, base):
    """One edge's shift in MHz for one step up of each coil and wiring quantity, keyed by quantity and step."""
    coil = tank.coil
    steps = {
        ("coil_l", "pct"): replace(tank, coil=replace(coil, inductance=coil.inductance * (1 + COIL_STEP))),
        ("coil_cp", "ff"): replace(tank, coil=replace(coil, port_capacitance=coil.port_capacitance + CAPACITANCE_STEP)),
        ("wire_c", "ff"): replace(tank, wiring=tank.wiring + CAPACITANCE_STEP),
        ("feed_l", "100ph"): replace(tank, feed=tank.feed + FEED_STEP),
    }
    return {key: (edge_frequency(oscillator, changed, base.frequency) - base.frequency) / 1e6
            for key, changed in steps.items()}


def feed_limit(oscillator, tank, base, limit, search=FEED_SEARCH, steps=FEED_SEARCH_STEPS):
    """Feed a side that puts the top edge on its limit, by bisection over the search range.

    Every edge falls as the feed grows. The range runs below zero, so that an edge already
    under its limit gives a negative feed, the inductance it is short of. An edge still above
    its limit at either end of the range gives that end.
    """
    def margin(feed):
        return edge_frequency(oscillator, replace(tank, feed=feed), base.frequency) - limit

    low, high = search
    if margin(high) >= 0:
        return high
    if margin(low) < 0:
        return low
    for _ in range(steps):
        middle = (low + high) / 2
        if margin(middle) >= 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def integration_figures(tank, oscillators, results, band):
    """Both band edges, their shifts for each coil and wiring step, the translated coil B and the largest feed."""
    translated = replace(tank, coil=model.translated(tank.coil))
    values = {}
    for edge, point in EDGES.items():
        oscillator, base = oscillators[point], results[point]
        values[f"edge_{edge}_ghz"] = base.frequency / 1e9
        try:
            values[f"edge_{edge}_translated_ghz"] = edge_frequency(oscillator, translated, base.frequency) / 1e9
            for (quantity, step), shift in edge_shifts(oscillator, tank, base).items():
                values[f"d_{quantity}_{edge}_mhz_{step}"] = shift
            if edge == "top":
                values["feed_max_nh"] = 1e9 * feed_limit(oscillator, tank, base, band["top"])
        except model.ModelError as error:
            raise model.ModelError(f"{edge} edge on a changed tank: {error}") from None
    return values


def run(folder, corner):
    band = band_edges(LIMITS)
    bench = Bench(folder, corner)
    circuit = bench.circuit()
    fundamentals = bench.refine(bench.survey())
    oscillators = bench.harmonic_oscillators(fundamentals)
    results = solved(oscillators, fundamentals)
    values = figures(results, fundamentals, circuit, bench.noise(), corner.temperature)
    values.update(integration_figures(bench.tank, oscillators, results, band))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lcvco.modelbench",
        description="Run the behavioural model against the whole circuit at one signoff corner.")
    parser.add_argument("folder", type=Path, help="run folder, $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    return measure.print_figures("model", lambda: run(args.folder, Corner.from_environment()),
                                 (BenchError, model.ModelError, measure.MeasurementError, OSError))


if __name__ == "__main__":
    sys.exit(main())
