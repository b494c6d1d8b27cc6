import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasurementError(ValueError):
    """A waveform file that cannot be read, or a measurement with no answer."""


@dataclass(frozen=True)
class Oscillation:
    frequency: float  # Hz
    swing: float  # V peak to peak
    start: float  # s, first rising crossing of the window
    end: float  # s, last rising crossing of the window


class Peak(NamedTuple):
    value: float  # V, with its sign
    time: float  # s


class LoopGain(NamedTuple):
    gain: float
    frequency: float  # Hz, where the tank admittance is real


# WRDATA READER

def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two adjacent columns under the same name, real part
    first, and comes back as one complex array.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = lines[0][1]
    body = lines[1:]
    if not body:
        raise MeasurementError(f"{path}: header but no data")
    columns = _vector_columns(path, header)

    table = np.empty((len(body), len(header)))
    for row, (number, fields) in enumerate(body):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields under a header of {len(header)} columns")
        try:
            table[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric field in '{' '.join(fields)}'") from None
        if not np.all(np.isfinite(table[row])):
            raise MeasurementError(f"{path}:{number}: value that is not finite")

    vectors = {}
    for name, where in columns.items():
        if len(where) == 1:
            vectors[name] = table[:, where[0]]
        else:
            vectors[name] = table[:, where[0]] + 1j * table[:, where[1]]

    missing = [name for name in required if name not in vectors]
    if missing:
        raise MeasurementError(
            f"{path}: no vector {', '.join(missing)} (found {', '.join(vectors)})")
    return vectors


def _vector_columns(path, header):
    columns = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in columns:
            raise MeasurementError(
                f"{path}: vector {name} appears twice in the header (is wr_singlescale set?)")
        if column + 1 < len(header) and header[column + 1] == name:
            columns[name] = (column, column + 1)
            column += 2
        else:
            columns[name] = (column,)
            column += 1
    if len(columns[header[0]]) != 1:
        raise MeasurementError(f"{path}: the scale {header[0]} is written as a complex vector")
    return columns


# HELPERS

def _samples(scale, *signals, kind=float):
    scale = np.asarray(scale)
    if np.iscomplexobj(scale) or scale.ndim != 1 or scale.size < 2:
        raise MeasurementError("the scale must be a real 1-D record of at least two points")
    scale = scale.astype(float)
    if np.any(np.diff(scale) < 0):
        raise MeasurementError("the scale must not decrease")

    arrays = []
    for signal in signals:
        signal = np.asarray(signal)
        if signal.shape != scale.shape:
            raise MeasurementError(f"a signal has shape {signal.shape} against {scale.shape} for its scale")
        if kind is float and np.iscomplexobj(signal):
            raise MeasurementError("a real signal was expected, got a complex one")
        arrays.append(signal.astype(kind))
    if not all(np.all(np.isfinite(array)) for array in [scale, *arrays]):
        raise MeasurementError("a record holds a value that is not finite")
    return scale, *arrays


def _crossings(scale, signal, level, rising):
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    x0, x1 = scale[index], scale[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def _window(time, signal, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(
            f"window {start:.6g} s to {end:.6g} s is not inside the record ({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_signal = np.concatenate(
        ([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return window_time, window_signal


def _check_fraction(fraction):
    if not 0 < fraction <= 1:
        raise MeasurementError(f"fraction must lie in (0, 1], got {fraction}")


# MEASUREMENTS

def oscillation(time, diff, cycles=20, floor=0.01):
    """Frequency and peak-to-peak swing over the last whole cycles of a record."""
    time, diff = _samples(time, diff)
    rising = _crossings(time, diff, 0.0, rising=True)
    if rising.size < cycles + 1:
        raise MeasurementError(
            f"found {rising.size} rising zero crossings, {cycles + 1} are needed for {cycles} cycles")

    start, end = rising[-cycles - 1], rising[-1]
    swing = clock_swing(time, diff, start, end)
    if swing < floor:
        raise MeasurementError(f"swing of {swing:.3g} V is below {floor:.3g} V, no oscillation")
    return Oscillation(frequency=cycles / (end - start), swing=swing, start=start, end=end)


def duty(time, clock, threshold, start, end):
    """Percent of time above threshold over the whole clock periods inside a window."""
    time, clock = _samples(time, clock)
    rising = _crossings(time, clock, threshold, rising=True)
    falling = _crossings(time, clock, threshold, rising=False)
    rising = rising[(rising >= start) & (rising <= end)]
    if rising.size < 2:
        raise MeasurementError(
            f"clock has {rising.size} rising crossings of {threshold:.3g} V in the window, at least 2 are needed")

    first, last = rising[0], rising[-1]
    falling = falling[(falling > first) & (falling < last)]
    if falling.size != rising.size - 1:
        raise MeasurementError(
            f"clock has {falling.size} falling crossings in {rising.size - 1} periods")
    high = np.sum(falling - rising[:-1])
    return 100 * high / (last - first)


def clock_swing(time, clock, start, end):
    time, clock = _samples(time, clock)
    _, window = _window(time, clock, start, end)
    return float(window.max() - window.min())


def mean_over(time, signal, start, end):
    """Time average by the trapezoid rule, for non-uniform steps."""
    time, signal = _samples(time, signal)
    window_time, window = _window(time, signal, start, end)
    area = np.sum((window[1:] + window[:-1]) * np.diff(window_time)) / 2
    return float(area / (end - start))


def _from(time, signal, start):
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError(f"the record ends before {start:.6g} s")
    return time[after], signal[after]


def startup_time(time, diff, t_enable, final_swing, fraction=0.9):
    """Delay from enable until the envelope first reaches fraction of the settled swing.

    The envelope has one point per half cycle, twice the largest |diff| between zero
    crossings, and is interpolated linearly between points.
    """
    time, diff = _samples(time, diff)
    _check_fraction(fraction)
    if not final_swing > 0:
        raise MeasurementError(f"final swing must be above zero, got {final_swing}")
    time, diff = _from(time, diff, t_enable)

    # half-cycle peaks
    positive = diff > 0
    edges = np.flatnonzero(positive[1:] != positive[:-1]) + 1
    bounds = zip(np.r_[0, edges], np.r_[edges, diff.size])
    peaks = np.array([first + np.argmax(np.abs(diff[first:stop])) for first, stop in bounds])
    envelope_time = time[peaks]
    envelope = 2 * np.abs(diff[peaks])

    target = fraction * final_swing
    reached = np.flatnonzero(envelope >= target)
    if not reached.size:
        raise MeasurementError(
            f"envelope reaches {envelope.max():.3g} V, never {target:.3g} V ({fraction:g} of {final_swing:.3g} V)")
    index = reached[0]
    if index == 0:
        return float(envelope_time[0] - t_enable)
    crossing = np.interp(target, envelope[index - 1:index + 1], envelope_time[index - 1:index + 1])
    return float(crossing - t_enable)


def settling_time(time, error, t_start, tolerance):
    """Delay from t_start until |error| last leaves the tolerance band and stays inside it."""
    time, error = _samples(time, error)
    if not tolerance > 0:
        raise MeasurementError(f"tolerance must be above zero, got {tolerance}")
    time, error = _from(time, error, t_start)
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if not outside.size:
        return 0.0
    index = outside[-1]
    if index == time.size - 1:
        raise MeasurementError(
            f"still {error[-1]:.3g} V from the target at the end of the record, tolerance {tolerance:.3g} V")

    # linear crossing of the band edge between the last sample outside and the next one
    outer, inner = np.abs(error[index:index + 2])
    fraction = (outer - tolerance) / (outer - inner)
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    return float(crossing - t_start)


def first_peak(time, diff, t_start, t_stop, floor=0.0):
    """First local extremum of diff inside a window whose magnitude is above floor."""
    time, diff = _samples(time, diff)
    inside = (time >= t_start) & (time <= t_stop)
    window_time, window = time[inside], diff[inside]

    # Flat steps are skipped, so a peak that lasts several samples counts once, at its start.
    slope = np.sign(np.diff(window))
    moving = np.flatnonzero(slope)
    turns = moving[:-1][slope[moving[1:]] != slope[moving[:-1]]] + 1
    turns = turns[np.abs(window[turns]) > floor]
    if not turns.size:
        raise MeasurementError(
            f"no local extremum above {floor:.3g} V between {t_start:.6g} s and {t_stop:.6g} s")
    index = turns[0]
    return Peak(value=float(window[index]), time=float(window_time[index]))


def _band_limits(bands):
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or not len(bands):
        raise MeasurementError(f"bands must be pairs of frequencies, got shape {bands.shape}")
    if not np.all(np.isfinite(bands)):
        raise MeasurementError("a band edge is not finite")
    return bands.min(axis=1), bands.max(axis=1)


def band_overlap(bands):
    """Smallest intersection of adjacent codes' bands, negative for a gap."""
    low, high = _band_limits(bands)
    if low.size < 2:
        raise MeasurementError("overlap needs at least two bands")
    overlaps = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return float(overlaps.min())


def band_edges(bands):
    low, high = _band_limits(bands)
    return float(low.min()), float(high.max())


def loop_gain(freq, y_active, y_passive):
    """-Re(Y_active)/Re(Y_passive) where the total tank admittance is real."""
    freq, y_active, y_passive = _samples(freq, y_active, y_passive, kind=complex)
    susceptance = (y_active + y_passive).imag
    crossings = np.concatenate([
        _crossings(freq, susceptance, 0.0, rising=True),
        _crossings(freq, susceptance, 0.0, rising=False),
    ])
    if crossings.size != 1:
        raise MeasurementError(
            f"the tank susceptance crosses zero {crossings.size} times in the sweep, exactly one is needed")

    resonance = crossings[0]
    active = np.interp(resonance, freq, y_active.real)
    passive = np.interp(resonance, freq, y_passive.real)
    if not passive > 0:
        raise MeasurementError(f"passive conductance is {passive:.3g} S at resonance, it must be above zero")
    return LoopGain(gain=float(-active / passive), frequency=float(resonance))


def phasor(time, signal, start, end, frequency):
    """Complex amplitude of one frequency over a window of whole cycles of it.

    A cos(2 pi f t + phi) gives A exp(j phi).
    """
    time, signal = _samples(time, signal)
    cycles = (end - start) * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasurementError(f"the window holds {cycles:.4g} cycles, a whole number is needed")
    window_time, window = _window(time, signal, start, end)
    product = window * np.exp(-2j * math.pi * frequency * window_time)
    return complex(np.sum((product[1:] + product[:-1]) * np.diff(window_time)) / (end - start))


def fundamental_admittance(time, voltage, current, start, end, frequency):
    """Current over voltage at the fundamental, from phasors over a window of whole cycles."""
    drive = phasor(time, voltage, start, end, frequency)
    if abs(drive) == 0:
        raise MeasurementError("the voltage has no fundamental")
    return phasor(time, current, start, end, frequency) / drive


def knee_voltage(vds, current, reference_vds, fraction=0.9):
    """VDS where the drain current first reaches fraction of its value at reference_vds."""
    vds, current = _samples(vds, current)
    _check_fraction(fraction)
    if not vds[0] <= reference_vds <= vds[-1]:
        raise MeasurementError(f"reference VDS {reference_vds} V is outside the sweep")
    reference = np.interp(reference_vds, vds, current)
    if reference == 0:
        raise MeasurementError(f"drain current is zero at the reference VDS {reference_vds} V")

    # A source current can come with either sign, so work on the magnitude's direction.
    magnitude = current * np.sign(reference)
    target = fraction * abs(reference)
    index = np.flatnonzero(magnitude >= target)[0]
    if index == 0:
        raise MeasurementError(
            f"current is already {fraction:g} of its reference value at the sweep's first point {vds[0]} V")
    return float(np.interp(target, magnitude[index - 1:index + 1], vds[index - 1:index + 1]))


# BENCH FIGURES

TANK = ("xvco.tankp", "xvco.tankn")
SUPPLY = ("vsupply#branch", "viref#branch")
KNEE_REFERENCE_VDS = 0.6
KICK_TARGET = 1e-3
KICK_TOLERANCE = 0.1
T_ENABLE = 1.05e-9                  # en source edge plus half its 100 ps rise
CODES = range(8)
TUNE_ENDS = ("low", "high")         # vtune at 0 and at vdd


def settled_oscillation(waves):
    time = waves["time"]
    return time, oscillation(time, waves[TANK[0]] - waves[TANK[1]])


def supply_current(time, waves, start, end):
    """Mean current drawn from vdd plus the current sourced into iref."""
    drawn = -np.asarray(waves[SUPPLY[0]]) + np.asarray(waves[SUPPLY[1]])
    return mean_over(time, drawn, start, end)


def switch_nodes(bit):
    return (f"xvco.xbank.sp{bit}", f"xvco.xbank.sn{bit}")


ALL_SWITCH_NODES = tuple(name for bit in range(3) for name in switch_nodes(bit))


def node_range(time, waves, nodes, start, end):
    """Highest and lowest level that any of the nodes reaches inside a window."""
    windows = [_window(*_samples(time, waves[name]), start, end)[1] for name in nodes]
    return max(float(window.max()) for window in windows), min(float(window.min()) for window in windows)


def rail_excursion(high, low, supply):
    """How far a node range passes beyond vdd or below ground, negative while inside."""
    return max(high - supply, -low)


def clock_figures(waves):
    """Frequency, tank swing, clocks and supply current of a settled run at the function point."""
    time, settled = settled_oscillation(waves)
    window = (settled.start, settled.end)
    vdd = mean_over(time, waves["vdd"], *window)
    swings = {name: clock_swing(time, waves[name], *window) for name in ("outp", "outn")}
    duties = [duty(time, waves[name], vdd / 2, *window) for name in ("outp", "outn")]
    figures = {
        "f_mid_ghz": settled.frequency / 1e9,
        "clock_swing_pct": 100 * min(swings.values()) / vdd,
        "outp_swing_pct": 100 * swings["outp"] / vdd,
        "outn_swing_pct": 100 * swings["outn"] / vdd,
        "duty_pct": max(duties, key=lambda value: abs(value - 50)),
        "tank_swing_vpp": settled.swing,
        "total_ma": 1e3 * supply_current(time, waves, *window),
    }
    return time, window, figures


def function_figures(folder):
    waves = read_wrdata(folder / "function.dat",
                        required=TANK + ("outp", "outn", "xvco.ntail", "vdd") + SUPPLY)
    knee = read_wrdata(folder / "tail.dat", required=("v-sweep", "vknee#branch"))
    time, window, figures = clock_figures(waves)
    knee_vds = knee_voltage(knee["v-sweep"], knee["vknee#branch"], KNEE_REFERENCE_VDS)
    for side in ("outp", "outn"):
        del figures[f"{side}_swing_pct"]
    figures["tail_headroom_mv"] = 1e3 * (mean_over(time, waves["xvco.ntail"], *window) - knee_vds)
    figures["iref_ua"] = 1e6 * mean_over(time, waves[SUPPLY[1]], *window)
    return figures


def flat_function_figures(folder):
    """The function bench's figures on the flat macro, whose tail has no copy for the knee sweep."""
    waves = read_wrdata(folder / "flat_function.dat", required=TANK + ("outp", "outn", "vdd") + SUPPLY)
    return clock_figures(waves)[2]


def edge_record(path):
    """Differential tank voltage that the en edge leaves alone, from the probe run with no kick."""
    waves = read_wrdata(path, required=("edge_diff",))
    return _samples(waves["time"], waves["edge_diff"])


def startup_figures(folder, codes=(0, 7)):
    """Start-up delay and the kick's own first peak, which is the main run less the en edge's part."""
    imbalances, delays, edges = [], [], []
    for code in codes:
        waves = read_wrdata(folder / f"startup_{code}.dat", required=TANK)
        time, settled = settled_oscillation(waves)
        diff = waves[TANK[0]] - waves[TANK[1]]
        edge_time, edge = edge_record(folder / f"startup_edge_{code}.dat")
        kick_part = diff - np.interp(time, edge_time, edge)
        kick = first_peak(time, kick_part, T_ENABLE, min(edge_time[-1], settled.start), floor=KICK_TARGET / 10)
        imbalances.append(abs(kick.value))
        delays.append(startup_time(time, diff, T_ENABLE, settled.swing))
        edges.append(float(np.max(np.abs(_from(edge_time, edge, T_ENABLE)[1]))))
    figures = {
        "imbalance_mv": 1e3 * max(imbalances, key=lambda value: abs(value - KICK_TARGET)),
        "edge_mv": 1e3 * max(edges),
    }

    # A start-up time from a kick of the wrong size is no measure of the row.
    if abs(figures["imbalance_mv"] / 1e3 - KICK_TARGET) <= KICK_TOLERANCE * KICK_TARGET:
        figures["startup_ns"] = 1e9 * max(delays)
    return figures


class TuningRuns(NamedTuple):
    bands: list  # Hz, frequency at both vtune ends of every code
    swings: list  # V peak to peak, every run
    currents: list  # A, every run
    excursions: list  # V, off units' switch nodes beyond the rails, every run with an off unit
    tank_excursions: list  # V, tank nodes beyond the rails, every run
    device_peaks: list  # V, largest tank node to rail voltage, every run


def device_peak(high, low, supply):
    """Largest voltage between a node range and either rail.

    Every device on a tank node has its other terminal at a rail or between: the varactor's
    channel at vtune (0 or vdd at the tuning ends), the PMOS pair's sources at vdd and the
    NMOS pair's at the tail.
    """
    return max(high, supply - low)


def read_tuning(folder):
    runs = TuningRuns([], [], [], [], [], [])
    for code in CODES:
        off_bits = [bit for bit in range(3) if (code >> bit) & 1 == 0]
        off_nodes = tuple(name for bit in off_bits for name in switch_nodes(bit))
        band = []
        for end in TUNE_ENDS:
            waves = read_wrdata(folder / f"tuning_{code}_{end}.dat",
                                required=TANK + SUPPLY + ("vdd",) + ALL_SWITCH_NODES)
            time, run = settled_oscillation(waves)
            window = (run.start, run.end)
            band.append(run.frequency)
            runs.swings.append(run.swing)
            runs.currents.append(supply_current(time, waves, *window))
            supply = mean_over(time, waves["vdd"], *window)
            high, low = node_range(time, waves, TANK, *window)
            runs.tank_excursions.append(rail_excursion(high, low, supply))
            runs.device_peaks.append(device_peak(high, low, supply))
            if off_nodes:
                high, low = node_range(time, waves, off_nodes, *window)
                runs.excursions.append(rail_excursion(high, low, supply))
        runs.bands.append(band)
    return runs


def tuning_figures(folder):
    runs = read_tuning(folder)
    low, high = band_edges(runs.bands)
    return {
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "overlap_mhz": band_overlap(runs.bands) / 1e6,
        "swing_vpp": min(runs.swings),
        "idd_ma": 1e3 * max(runs.currents),
        "switch_excursion_mv": 1e3 * max(runs.excursions),
        "tank_excursion_mv": 1e3 * max(runs.tank_excursions),
        "device_peak_v": max(runs.device_peaks),
    }


RUNNING_CODES = ("011", "100", "000", "111", "000")  # held between en's first rise and its fall
CODE_DRIVES = ("b2_drive", "b1_drive", "b0_drive")
FINAL_CYCLES = 20
FREQUENCY_BAND = 1e-3
SWING_BAND = 0.05
STEP_SKEW = 0.5e-9  # s, bit edges closer than this are one step


class Cycles(NamedTuple):
    start: np.ndarray  # s, rising zero crossing
    end: np.ndarray  # s, the next one
    frequency: np.ndarray  # Hz
    swing: np.ndarray  # V peak to peak


class Settling(NamedTuple):
    time: float  # s from the step
    dip: float  # smallest cycle swing over the final swing


def cycles_between(time, diff, start, end):
    """Every whole cycle between rising zero crossings inside a window."""
    time, diff = _samples(time, diff)
    rising = _crossings(time, diff, 0.0, rising=True)
    rising = rising[(rising >= start) & (rising <= end)]
    if rising.size < 2:
        raise MeasurementError(
            f"{rising.size} rising zero crossings between {start:.6g} s and {end:.6g} s, no whole cycle")
    bounds = np.searchsorted(time, rising, side="right")
    swings = np.array([np.ptp(diff[first:stop]) for first, stop in zip(bounds[:-1], bounds[1:])])
    return Cycles(start=rising[:-1], end=rising[1:], frequency=1 / np.diff(rising), swing=swings)


def settling_after_step(time, diff, step, end, final_cycles=FINAL_CYCLES):
    """Settling of the cycles from a code step to the end of its segment.

    The final frequency and swing are the means over the segment's last cycles. The settling
    time runs to the end of the last cycle outside either band, or to the start of the first
    whole cycle if none is.
    """
    run = cycles_between(time, diff, step, end)
    if run.frequency.size <= final_cycles:
        raise MeasurementError(
            f"{run.frequency.size} whole cycles between {step:.6g} s and {end:.6g} s, "
            f"more than {final_cycles} are needed")
    frequency = run.frequency[-final_cycles:].mean()
    swing = run.swing[-final_cycles:].mean()
    if not swing > 0:
        raise MeasurementError(f"no swing in the last cycles before {end:.6g} s")

    outside = np.flatnonzero((np.abs(run.frequency / frequency - 1) > FREQUENCY_BAND)
                             | (np.abs(run.swing / swing - 1) > SWING_BAND))
    if not outside.size:
        settled = run.start[0]
    elif outside[-1] >= run.frequency.size - final_cycles:
        raise MeasurementError(
            f"the step at {step:.6g} s has not settled before the last {final_cycles} cycles of its segment")
    else:
        settled = run.end[outside[-1]]
    return Settling(time=float(settled - step), dip=float(run.swing.min() / swing))


def enable_edges(time, drive, level):
    """First rise, fall and second rise of the en drive."""
    rising = _crossings(time, drive, level, rising=True)
    falling = _crossings(time, drive, level, rising=False)
    if rising.size != 2 or falling.size != 1 or not rising[0] < falling[0] < rising[1]:
        raise MeasurementError(
            f"en must rise, fall and rise again, it rises {rising.size} and falls {falling.size} times")
    return rising[0], falling[0], rising[1]


def code_segments(time, waves, level, start, end):
    """Boundaries of the spans of one code between start and end, and the code in each.

    Each bit's drive is read at its mid-level crossings, and a code is written b2 b1 b0.
    """
    edges = np.sort(np.concatenate([
        np.concatenate((_crossings(time, waves[name], level, rising=True),
                        _crossings(time, waves[name], level, rising=False)))
        for name in CODE_DRIVES]))
    if np.any((edges <= start) | (edges >= end)):
        raise MeasurementError(
            f"a code pin steps outside the span of en from {start:.6g} s to {end:.6g} s")
    groups = np.split(edges, np.flatnonzero(np.diff(edges) > STEP_SKEW) + 1) if edges.size else []
    steps = [float(group.mean()) for group in groups]
    bounds = [start, *steps, end]
    codes = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        middle = (first + last) / 2
        codes.append("".join("1" if np.interp(middle, time, waves[name]) > level else "0"
                             for name in CODE_DRIVES))
    return bounds, tuple(codes)


def off_switch_nodes(code):
    return tuple(name for bit in range(3) if code[2 - bit] == "0" for name in switch_nodes(bit))


def running_figures(folder):
    """Settling after each bank code step, the swing's dip and the restart after en low and high again."""
    waves = read_wrdata(folder / "running.dat",
                        required=TANK + ("vdd", "en_drive") + CODE_DRIVES + ALL_SWITCH_NODES)
    time, supply = _samples(waves["time"], waves["vdd"])
    diff = waves[TANK[0]] - waves[TANK[1]]
    level = mean_over(time, supply, time[0], time[-1]) / 2
    enable, disable, restart = enable_edges(time, waves["en_drive"], level)
    bounds, codes = code_segments(time, waves, level, enable, disable)
    if codes != RUNNING_CODES:
        raise MeasurementError(f"the code runs {', '.join(codes)}, the bench expects {', '.join(RUNNING_CODES)}")

    # code segments
    settles, dips, excursions = {}, [], []
    for index, code in enumerate(codes):
        start, end = bounds[index], bounds[index + 1]
        if off_switch_nodes(code):
            high, low = node_range(time, waves, off_switch_nodes(code), start, end)
            excursions.append(rail_excursion(high, low, mean_over(time, supply, start, end)))
        if index:
            settling = settling_after_step(time, diff, start, end)
            settles[f"settle_{codes[index - 1]}_{code}_ns"] = 1e9 * settling.time
            dips.append(settling.dip)

    # restart, with the kick read apart from the en edge as in the start-up bench
    after = oscillation(*_from(time, diff, restart))
    edge_time, edge = edge_record(folder / "running_edge.dat")
    shift = restart - enable
    kick_part = diff - np.interp(time - shift, edge_time, edge)
    kick = first_peak(time, kick_part, restart, min(edge_time[-1] + shift, after.start), floor=KICK_TARGET / 10)

    figures = {
        "code_settle_ns": max(settles.values()),
        **settles,
        "dip_pct": 100 * min(dips),
        "switch_excursion_mv": 1e3 * max(excursions),
        "restart_imbalance_mv": 1e3 * abs(kick.value),
    }
    if abs(abs(kick.value) - KICK_TARGET) <= KICK_TOLERANCE * KICK_TARGET:
        figures["restart_ns"] = 1e9 * startup_time(time, diff, restart, after.swing)
    return figures


CODE_STEP_RUNS = 8
CODE_STEP = ("011", "100")
PHASE_GAP = 0.25  # of a period, widest gap allowed between the phases that the steps landed at
PHASE_CYCLES = 4


class StepExcursion(NamedTuple):
    phase: float  # of a period, from the tank's last rising zero crossing before the step
    turned_off: float  # V beyond either rail, nodes of the units that turned off
    turned_on: float  # V, units that turned on


def step_phase(time, diff, step, cycles=PHASE_CYCLES):
    """Where a step lands in the tank's period, from the mean period of the cycles before it."""
    time, diff = _samples(time, diff)
    rising = _crossings(time, diff, 0.0, rising=True)
    before = rising[rising <= step]
    if before.size < cycles + 1:
        raise MeasurementError(
            f"{before.size} rising zero crossings before the step at {step:.6g} s, {cycles + 1} are needed")
    period = float(np.mean(np.diff(before[-cycles - 1:])))
    return (step - before[-1]) / period % 1.0


def changed_switch_nodes(before, after, value):
    """Switch nodes of the bits that go from value to its opposite between two codes."""
    return tuple(name for bit in range(3)
                 if before[2 - bit] == value and after[2 - bit] != value for name in switch_nodes(bit))


def step_excursion(waves, expected=CODE_STEP):
    """Phase of one code step and how far the switch nodes of the units it changes leave the rails."""
    time, supply = _samples(waves["time"], waves["vdd"])
    level = mean_over(time, supply, time[0], time[-1]) / 2
    bounds, codes = code_segments(time, waves, level, time[0], time[-1])
    if codes != expected:
        raise MeasurementError(f"the code runs {', '.join(codes)}, the bench expects {', '.join(expected)}")
    step, end = bounds[1], bounds[2]
    diff = waves[TANK[0]] - waves[TANK[1]]
    oscillation(*_from(time, diff, step))
    phase = step_phase(time, diff, step)
    rails = mean_over(time, supply, step, end)
    edges = []
    for value in ("1", "0"):
        nodes = changed_switch_nodes(*codes, value)
        if not nodes:
            raise MeasurementError(f"no unit turns {'off' if value == '1' else 'on'} in the step {' to '.join(codes)}")
        edges.append(rail_excursion(*node_range(time, waves, nodes, step, end), rails))
    return StepExcursion(phase, *edges)


def phase_gap(phases):
    """Widest gap between phases around one period."""
    ordered = np.sort(np.asarray(phases, dtype=float) % 1.0)
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1])))))


def code_step_figures(folder):
    """Switch nodes beyond the rails after a code step, worst of the steps placed over one period."""
    steps = []
    for run in range(CODE_STEP_RUNS):
        waves = read_wrdata(folder / f"code_step_{run}.dat",
                            required=TANK + ("vdd",) + CODE_DRIVES + ALL_SWITCH_NODES)
        steps.append(step_excursion(waves))
    gap = phase_gap([step.phase for step in steps])
    if gap > PHASE_GAP:
        raise MeasurementError(
            f"the steps landed at phases {', '.join(f'{360 * step.phase:.0f}' for step in steps)} degrees, "
            f"which leave a gap of {360 * gap:.0f} degrees")
    worst_off = max(steps, key=lambda step: step.turned_off)
    worst_on = max(steps, key=lambda step: step.turned_on)
    return {
        "switch_excursion_mv": 1e3 * max(worst_off.turned_off, worst_on.turned_on),
        "off_excursion_mv": 1e3 * worst_off.turned_off,
        "off_phase_deg": 360 * worst_off.phase,
        "on_excursion_mv": 1e3 * worst_on.turned_on,
        "on_phase_deg": 360 * worst_on.phase,
        "phase_gap_deg": 360 * gap,
        **{f"phase_{run}_deg": 360 * step.phase for run, step in enumerate(steps)},
    }


def band_edge_figures(folder, record="edge"):
    """Frequency at the two points that set the band edges: code 000 at the top of vtune and 111 at the bottom.

    The band-edge bench takes vtune at the rails, and the window bench 0.3 V inside them.
    """
    figures = {}
    for edge in ("top", "bottom"):
        waves = read_wrdata(folder / f"{record}_{edge}.dat", required=TANK)
        figures[f"f_{edge}_ghz"] = settled_oscillation(waves)[1].frequency / 1e9
    if not figures["f_top_ghz"] > figures["f_bottom_ghz"]:
        raise MeasurementError(
            f"code 000 at the top of vtune runs at {figures['f_top_ghz']:.6g} GHz, not above code 111 at the "
            f"bottom ({figures['f_bottom_ghz']:.6g} GHz)")
    return figures


FLAT_EDGES = {1: "bottom", 0: "top"}  # edge_bit: code 111 from vtune = 0, code 000 from vtune = vdd


def flat_band_edge_figures(folder, edge_bit):
    """Frequency at the vtune rail and at the window's end of one band edge, and the swings there.

    edge_bit is the corner's parameter as signoff sets it in SIGNOFF_EDGE_BIT.
    """
    try:
        edge = FLAT_EDGES.get(float(edge_bit))
    except (TypeError, ValueError):
        edge = None
    if edge is None:
        raise MeasurementError(f"edge_bit must be 1 (bottom) or 0 (top), got {edge_bit!r}")
    figures, tank, clocks = {}, [], []
    for point in ("rail", "window"):
        waves = read_wrdata(folder / f"edge_{point}.dat", required=TANK + ("outp", "outn", "vdd"))
        time, settled = settled_oscillation(waves)
        window = (settled.start, settled.end)
        vdd = mean_over(time, waves["vdd"], *window)
        figures[f"f_{edge}_{point}_ghz"] = settled.frequency / 1e9
        tank.append(settled.swing)
        clocks += [100 * clock_swing(time, waves[name], *window) / vdd for name in ("outp", "outn")]

    # The window's end lies inside the band, nearer its middle than the rail.
    rail, inside = figures[f"f_{edge}_rail_ghz"], figures[f"f_{edge}_window_ghz"]
    if (inside <= rail) if edge == "bottom" else (inside >= rail):
        raise MeasurementError(f"the {edge} edge runs at {rail:.6g} GHz at the rail and {inside:.6g} GHz "
                               f"at the window's end, which is not nearer the band's middle")
    figures["tank_swing_vpp"] = min(tank)
    figures["clock_swing_pct"] = min(clocks)
    return figures


def window_code_figures(folder):
    """Band, overlap and mean Kvco of every code between the two ends of the tuning window."""
    bands, slopes = [], []
    for code in CODES:
        ends = []
        for end in TUNE_ENDS:
            waves = read_wrdata(folder / f"window_{code}_{end}.dat", required=TANK + ("vdd", "vtune"))
            time, run = settled_oscillation(waves)
            ends.append((mean_over(time, waves["vtune"], run.start, run.end), run.frequency))
        (low_tune, low), (high_tune, high) = ends
        if not high_tune - low_tune > 0.1:
            raise MeasurementError(
                f"code {code:03b}: vtune runs from {low_tune:.4g} V to {high_tune:.4g} V, not across a window")
        bands.append((low, high))
        slopes.append((high - low) / (high_tune - low_tune))
    low, high = band_edges(bands)
    return {
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "overlap_mhz": band_overlap(bands) / 1e6,
        "kvco_min_mhz_v": min(slopes) / 1e6,
        "kvco_max_mhz_v": max(slopes) / 1e6,
    }


def pair_figures(folder, record="pair.dat"):
    """Differential capacitance and conductance of the pair over the last 10 cycles of its drive."""
    waves = read_wrdata(folder / record, required=("time", "vdiff", "idiff"))
    time = waves["time"]
    drive = oscillation(time, waves["vdiff"], cycles=10)
    admittance = fundamental_admittance(time, waves["vdiff"], waves["idiff"],
                                        drive.start, drive.end, drive.frequency)
    return {
        "c_diff_ff": 1e15 * admittance.imag / (2 * math.pi * drive.frequency),
        "g_diff_us": 1e6 * admittance.real,
    }


def pair_conductance_figures(folder):
    """The pair's conductance with its sign turned, so a pair that cancels loss reads above zero."""
    figures = pair_figures(folder, "pair_conductance.dat")
    return {"g_negative_us": -figures["g_diff_us"], "c_diff_ff": figures["c_diff_ff"]}


def loopgain_figures(folder):
    """The deck injects 1 A across the tank, so its total admittance is 1/vdiff."""
    waves = read_wrdata(folder / "loopgain.dat", required=("frequency", "vdiff", "ipair"))
    vdiff = waves["vdiff"]
    if not np.iscomplexobj(vdiff) or np.any(vdiff == 0):
        raise MeasurementError("vdiff must be a complex AC record with no zero")
    active = waves["ipair"] / vdiff
    result = loop_gain(waves["frequency"], active, 1 / vdiff - active)
    return {"loop_gain": result.gain, "f_zero_ghz": result.frequency / 1e9}


BUFFER_DRIVE = 2.44e9  # Hz, the sine on the input capacitance copy
BUFFER_DRIVE_START = 10e-9  # s, after the copy's bias has settled
BUFFER_DRIVE_CYCLES = 20


def buffer_figures(folder):
    waves = read_wrdata(folder / "buffer.dat",
                        required=("tankp", "tankn", "clkp", "clkn", "vbuf", "vbuf#branch", "sin", "vsin#branch"))
    time = waves["time"]
    tank = oscillation(time, waves["tankp"] - waves["tankn"])
    window = (tank.start, tank.end)
    vdd = mean_over(time, waves["vbuf"], *window)
    swings = [clock_swing(time, waves[name], *window) for name in ("clkp", "clkn")]

    # The source's branch current flows into its positive node, so the buffer takes its negative.
    end = BUFFER_DRIVE_START + BUFFER_DRIVE_CYCLES / BUFFER_DRIVE
    admittance = fundamental_admittance(time, waves["sin"], -waves["vsin#branch"],
                                        BUFFER_DRIVE_START, end, BUFFER_DRIVE)
    cin = admittance.imag / (2 * math.pi * BUFFER_DRIVE)
    return {
        "f_ghz": tank.frequency / 1e9,
        "clock_swing_pct": 100 * min(swings) / vdd,
        "duty_pct": duty(time, waves["clkp"], vdd / 2, *window),
        "duty_n_pct": duty(time, waves["clkn"], vdd / 2, *window),
        "ibuf_ma": -1e3 * mean_over(time, waves["vbuf#branch"], *window),
        "cin_ff": 1e15 * cin,
        "cin_diff_ff": 1e15 * cin / 2,
    }


VARACTOR_DRIVE = 2.44e9  # Hz
VARACTOR_START = 2e-9  # s, after vtune has settled through its 1 kOhm
VARACTOR_CYCLES = 20
VARACTOR_TUNES = {"vt0": "0", "vtmid": "m", "vtvdd": "v"}  # figure suffix, instance letter


def drive_current(waves, letter):
    """Differential current into one varactor, from the branch currents of its p and n drives."""
    return (waves[f"vn{letter}#branch"] - waves[f"vp{letter}#branch"]) / 2


def varactor_figures(folder):
    # The AC drives are 1 V and 1 V at 180 degrees, so Q is the ratio of the current's parts.
    small = read_wrdata(folder / "varactor_ac.dat", required=("frequency", "vpm#branch", "vnm#branch"))
    if not np.iscomplexobj(small["vpm#branch"]):
        raise MeasurementError("the AC record must be complex")
    mid = drive_current(small, "m")[0]
    figures = {"q_mid": float(mid.imag / mid.real)}

    required = [name for letter in VARACTOR_TUNES.values()
                for name in (f"p{letter}", f"n{letter}", f"vp{letter}#branch", f"vn{letter}#branch")]
    waves = read_wrdata(folder / "varactor.dat", required=tuple(required))
    window = (VARACTOR_START, VARACTOR_START + VARACTOR_CYCLES / VARACTOR_DRIVE)
    for suffix, letter in VARACTOR_TUNES.items():
        voltage = waves[f"p{letter}"] - waves[f"n{letter}"]
        admittance = fundamental_admittance(waves["time"], voltage, drive_current(waves, letter),
                                            *window, VARACTOR_DRIVE)
        figures[f"c_{suffix}_ff"] = 1e15 * admittance.imag / (2 * math.pi * VARACTOR_DRIVE)
        figures[f"q_ls_{suffix}"] = admittance.imag / admittance.real
    figures["span_ff"] = figures["c_vt0_ff"] - figures["c_vtvdd_ff"]
    return figures


BANK_CODES = tuple(f"{code:03b}" for code in CODES)


def bank_admittance(folder, code):
    """Differential admittance of the bank over the AC sweep of one code."""
    waves = read_wrdata(folder / f"bank_cap_{code}.dat",
                        required=("frequency", "tankp", "tankn", "vp#branch", "vn#branch"))
    if not np.iscomplexobj(waves["vp#branch"]):
        raise MeasurementError(f"bank_cap_{code}.dat must hold a complex AC record")
    current = (waves["vn#branch"] - waves["vp#branch"]) / 2
    return waves["frequency"].real, current / (waves["tankp"] - waves["tankn"])


def bank_cap_figures(folder):
    figures, capacitances = {}, []
    for code in BANK_CODES:
        frequency, admittance = bank_admittance(folder, code)
        capacitance = 1e15 * admittance.imag / (2 * math.pi * frequency)
        quality = admittance.imag / admittance.real
        figures[f"c{code}_ff"] = capacitance[-1]
        capacitances.append(capacitance[-1])
        if code == "000":
            figures["q000"] = quality[-1]
        if code == "111":
            figures["q111"] = quality[-1]
            figures["g111_us"] = 1e6 * admittance.real[-1]
            figures[f"q111_{frequency[0] / 1e6:.0f}mhz"] = quality[0]
    steps = np.diff(capacitances)
    figures.update({
        "step_ff": (capacitances[-1] - capacitances[0]) / 7,
        "step_min_ff": float(steps.min()),
        "step_max_ff": float(steps.max()),
    })

    # The op runs at code 111, and each drive's branch current flows into its positive node.
    op = read_wrdata(folder / "bank_cap_op.dat", required=("vp#branch", "vn#branch"))
    figures["tank_load_pa"] = -1e12 * float(op["vp#branch"][0] + op["vn#branch"][0])
    return figures


def powerdown_figures(folder):
    waves = read_wrdata(folder / "powerdown.dat", required=SUPPLY + ("outp", "outn"))
    return {
        "idd_off_ua": 1e6 * float(-waves[SUPPLY[0]][0] + waves[SUPPLY[1]][0]),
        "outp_off_v": float(waves["outp"][0]),
        "outn_off_v": float(waves["outn"][0]),
    }


BIAS_TOLERANCE = 0.01  # V, first buffer input against its output


def bufferstart_figures(folder):
    waves = read_wrdata(folder / "bufferstart.dat", required=("xbuffer.gate", "xbuffer.mid"))
    error = waves["xbuffer.gate"] - waves["xbuffer.mid"]
    delay = settling_time(waves["time"], error, T_ENABLE, BIAS_TOLERANCE)
    return {"bias_settle_ns": 1e9 * delay}


MIRROR_RATIO = 4.5
MIRROR_VDS = 0.35   # V, just below the tail's mean drain voltage at slow_cold, the lowest corner


def mirror_ratio(vds, tail, reference, at):
    """Tail current over the reference current at the drain voltage at."""
    vds, tail, reference = _samples(vds, tail, reference)
    if not vds[0] <= at <= vds[-1]:
        raise MeasurementError(f"drain voltage {at} V is outside the sweep")
    if np.any(reference <= 0):
        raise MeasurementError("the reference current must flow into iref throughout the sweep")
    return float(np.interp(at, vds, tail / reference))


def mirror_figures(folder):
    """vdrain holds the tail's drain, so the tail current leaves it as a negative branch current."""
    sweep = read_wrdata(folder / "mirror.dat", required=("v-sweep", "vdrain#branch", "viref#branch"))
    ratio = mirror_ratio(sweep["v-sweep"], -sweep["vdrain#branch"], sweep["viref#branch"], MIRROR_VDS)
    return {
        "ratio": ratio,
        "ratio_error_pct": 100 * abs(ratio / MIRROR_RATIO - 1),
        "tail_ua": 1e6 * float(np.interp(MIRROR_VDS, sweep["v-sweep"], -sweep["vdrain#branch"])),
    }


BENCHES = {
    "band_edges": band_edge_figures,
    "bank_cap": bank_cap_figures,
    "buffer": buffer_figures,
    "bufferstart": bufferstart_figures,
    "code_step": code_step_figures,
    "function": function_figures,
    "flat_band_edges": lambda folder: flat_band_edge_figures(folder, os.environ.get("SIGNOFF_EDGE_BIT")),
    "flat_function": flat_function_figures,
    "flat_startup": lambda folder: startup_figures(folder, codes=(7,)),
    "pair": pair_figures,
    "pair_conductance": pair_conductance_figures,
    "powerdown": powerdown_figures,
    "running": running_figures,
    "loopgain": loopgain_figures,
    "mirror": mirror_figures,
    "startup": startup_figures,
    "startup_sampled": lambda folder: startup_figures(folder, codes=(7,)),
    "varactor": varactor_figures,
    "tuning": tuning_figures,
    "window": lambda folder: band_edge_figures(folder, "window"),
    "window_codes": window_code_figures,
}


# COMMAND LINE

def print_figures(label, compute, errors=(MeasurementError,)):
    """Print figures as name = value, every one computed and finite before any is printed."""
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lcvco.measure",
        description="Print a bench's figures from the waveforms that its deck wrote.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", type=Path, help="folder holding the deck's wrdata files")
    args = parser.parse_args(argv)

    return print_figures(args.bench, lambda: BENCHES[args.bench](args.folder))


if __name__ == "__main__":
    sys.exit(main())
