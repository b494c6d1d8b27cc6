import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lcvco import measure

ROOT = Path(__file__).resolve().parents[1]
VARACTOR = ROOT / "cells" / "vco_varactor.spice"
FREQUENCY = 2.44e9  # Hz
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
FINGER = {"w": 4.0, "l": 0.35}  # um, the deck's finger
DISTRIBUTED = 12  # a channel fed from both source and drain acts as R/12 in series with its gate capacitance
PHASES = 2001
COLUMNS = ("gate_v", "tune_v", "gds", "cgs", "cgd", "common_mode", "amplitude")


class Loss(NamedTuple):
    tune: float  # V, the worst vtune
    conductance: float  # S, differential, across the tank
    quality: float  # of the whole varactor at that vtune


def fingers_per_side(path=VARACTOR):
    """Fingers on each tank node, which must be equal and of the deck's size."""
    counts = {"tankp": 0, "tankn": 0}
    for line in Path(path).read_text().splitlines():
        words = line.lower().split()
        if not words or not words[0].startswith("x") or DEVICE not in words:
            continue
        if len(words) < 6 or words[2] not in counts:
            raise measure.MeasurementError(f"{path}: varactor finger off the tank nodes: '{line.strip()}'")
        size = dict(re.findall(r"(\w+)=([\d.e+-]+)", line.lower()))
        if any(float(size.get(key, "nan")) != value for key, value in FINGER.items()):
            raise measure.MeasurementError(f"{path}: finger not w=4 l=0.35: '{line.strip()}'")
        counts[words[2]] += 1
    if counts["tankp"] != counts["tankn"] or not counts["tankp"]:
        raise measure.MeasurementError(f"{path}: {counts['tankp']} fingers on tankp and {counts['tankn']} on tankn")
    return counts["tankp"]


def finger_conductance(gds, capacitance, frequency=FREQUENCY):
    """Parallel conductance of a finger's channel, R/12 in series with the gate-to-channel capacitance."""
    omega = 2 * math.pi * frequency
    gds = np.asarray(gds, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    conductance = np.zeros_like(gds)
    on = (gds > 0) & (capacitance > 0)
    series = 1 / (DISTRIBUTED * gds[on])
    reactance = omega * capacitance[on] * series
    conductance[on] = omega * capacitance[on] * reactance / (1 + reactance ** 2)
    return conductance


def cycle_conductance(gate, conductance, common_mode, amplitude, phases=PHASES):
    """Conductance at the fundamental of a gate swung by a cosine about the common mode.

    The channel dissipates R C^2 (dv/dt)^2, which the local small-signal conductance weights by
    sin^2 of the phase, so the loss counts most where the gate crosses the common mode.
    """
    gate = np.asarray(gate, dtype=float)
    if not (gate[0] <= common_mode - amplitude and common_mode + amplitude <= gate[-1]):
        raise measure.MeasurementError(
            f"the gate sweep {gate[0]:.3f} V to {gate[-1]:.3f} V does not cover "
            f"{common_mode:.3f} V +- {amplitude:.3f} V")
    phase = np.linspace(0, math.pi, phases)
    local = np.interp(common_mode + amplitude * np.cos(phase), gate, conductance)
    weight = 2 * np.sin(phase) ** 2
    return float(np.sum((local * weight)[1:] + (local * weight)[:-1]) * (phase[1] - phase[0]) / 2 / math.pi)


def read_sweep(path):
    waves = measure.read_wrdata(path, required=COLUMNS)
    for name in ("common_mode", "amplitude"):
        if np.ptp(waves[name]) > 1e-9:
            raise measure.MeasurementError(f"{path}: {name} is not constant over the sweep")
    if waves["amplitude"][0] <= 0:
        raise measure.MeasurementError(f"{path}: amplitude {waves['amplitude'][0]:g} V")
    if np.any(waves["gds"] < -1e-12):
        raise measure.MeasurementError(f"{path}: negative channel conductance {waves['gds'].min():.3g} S")
    return waves


def loss_by_tune(waves, fingers, frequency=FREQUENCY):
    """Differential conductance across the tank at each vtune: at the common mode, and over a cycle.

    The kit reports cgs and cgd as derivatives of the gate charge, which are negative, so the
    gate-to-channel capacitance is -(cgs + cgd). The overlap is not in it and adds no loss.
    """
    common_mode, amplitude = float(waves["common_mode"][0]), float(waves["amplitude"][0])
    capacitance = -(waves["cgs"] + waves["cgd"])
    if capacitance.max() <= 0:
        raise measure.MeasurementError("the gate-to-channel capacitance is nowhere positive")
    omega = 2 * math.pi * frequency
    rows = []
    for tune in np.unique(np.round(waves["tune_v"], 9)):
        at = np.abs(waves["tune_v"] - tune) < 1e-6
        gate = waves["gate_v"][at]
        order = np.argsort(gate)
        gate = gate[order]
        if gate.size < 2 or np.any(np.diff(gate) <= 0):
            raise measure.MeasurementError(f"the gate sweep at vtune = {tune:.3f} V is not a rising grid")
        conductance = finger_conductance(waves["gds"][at][order], capacitance[at][order], frequency)
        quasi = float(np.interp(common_mode, gate, conductance))
        cycle = cycle_conductance(gate, conductance, common_mode, amplitude)
        held = float(np.interp(common_mode, gate, np.maximum(capacitance[at][order], 0)))

        # A side's fingers in parallel, the two sides in series through vtune
        rows.append((float(tune), fingers / 2 * quasi, fingers / 2 * cycle, fingers / 2 * held * omega))
    return rows


def worst(rows, column):
    tune, *values = max(rows, key=lambda row: row[column])
    conductance = values[column - 1]
    return Loss(tune, conductance, values[2] / conductance if conductance > 0 else math.inf)


def loss_figures(folder, varactor=VARACTOR):
    waves = read_sweep(Path(folder) / "varactor_loss.dat")
    rows = loss_by_tune(waves, fingers_per_side(varactor))
    cycle, quasi = worst(rows, 2), worst(rows, 1)
    if cycle.conductance <= 0:
        raise measure.MeasurementError("the channel has no loss at any vtune")
    return {
        "r_loss_kohm": 1e-3 / cycle.conductance,
        "g_loss_us": 1e6 * cycle.conductance,
        "loss_vtune_v": cycle.tune,
        "g_quasi_us": 1e6 * quasi.conductance,
        "quasi_vtune_v": quasi.tune,
        "q_quasi": quasi.quality,
        "common_mode_v": float(waves["common_mode"][0]),
        "amplitude_v": float(waves["amplitude"][0]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lcvco.varactorloss",
        description="Estimate the varactor's channel loss across the tank from one finger's sweep.")
    parser.add_argument("folder", type=Path, help="folder holding varactor_loss.dat")
    args = parser.parse_args(argv)
    return measure.print_figures("varactor_loss", lambda: loss_figures(args.folder))


if __name__ == "__main__":
    sys.exit(main())
