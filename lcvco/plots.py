import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import gdstk  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

from lcvco import measure  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class PlotError(Exception):
    pass


def corner_folder(run, bench, corner):
    folder = Path(run) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def settled_waves(path):
    waves = measure.read_wrdata(path, required=measure.TANK)
    time, settled = measure.settled_oscillation(waves)
    return waves, time, settled


# TUNING BANDS

def plot_bands(run, label, path):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for offset, corner in zip((-0.2, 0, 0.2), CORNERS):
        bands = measure.read_tuning(corner_folder(run, "tuning", corner)).bands
        for code, (low, high) in enumerate(np.array(bands) / 1e9):
            axes.plot([code + offset] * 2, [low, high], color=COLOURS[corner], linewidth=4,
                      label=corner if code == 0 else None)
    axes.axhspan(2.36, 2.52, color="0.9", zorder=0, label="required band")
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency, vtune 0 to vdd (GHz)")
    axes.set_xticks(list(measure.CODES))
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title("Tuning bands per code", fontsize=10)
    save(figure, path, label)


# WAVEFORMS AT TYPICAL

def plot_function(run, label, path):
    waves, time, settled = settled_waves(corner_folder(run, "function", "typical") / "function.dat")
    shown = time > settled.end - 2e-9
    nanoseconds = 1e9 * (time[shown] - time[shown][0])
    diff = waves[measure.TANK[0]] - waves[measure.TANK[1]]
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(nanoseconds, diff[shown], color="tab:blue")
    axes[0].set_ylabel("tankp - tankn (V)")
    axes[1].plot(nanoseconds, waves["outp"][shown], label="outp")
    axes[1].plot(nanoseconds, waves["outn"][shown], label="outn")
    axes[1].set_ylabel("clock (V)")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(fontsize=8, loc="upper right")
    axes[0].set_title("Code 011, vtune = vdd/2, typical", fontsize=10)
    save(figure, path, label)


# START-UP

def envelope(time, signal, width=0.4e-9):
    edges = np.arange(time[0], time[-1], width)
    bins = np.digitize(time, edges)
    peaks = [np.abs(signal[bins == index]).max() for index in range(1, len(edges)) if np.any(bins == index)]
    return edges[1:len(peaks) + 1] - width / 2, np.array(peaks)


def plot_startup(run, label, path):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        waves, time, _ = settled_waves(corner_folder(run, "startup", corner) / "startup_0.dat")
        diff = waves[measure.TANK[0]] - waves[measure.TANK[1]]
        centres, peaks = envelope(time, diff)
        axes.semilogy(1e9 * centres, peaks, color=COLOURS[corner], label=corner)
    axes.set_xlim(0, 40)
    axes.set_ylim(1e-4, 3)
    axes.set_xlabel("time (ns), en rises at 1 ns")
    axes.set_ylabel("|tankp - tankn| peak (V)")
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title("Start-up envelope at code 000 from a 1 mV kick", fontsize=10)
    save(figure, path, label)


# DRAWN CELLS

LAYOUT_LAYERS = {  # GDS layer and datatype: name, colour, drawn from the bottom up
    (65, 20): ("diff", "tab:green"),
    (66, 20): ("poly", "tab:red"),
    (67, 20): ("li", "tab:purple"),
    (68, 20): ("met1", "tab:blue"),
    (69, 20): ("met2", "tab:pink"),
    (70, 20): ("met3", "tab:cyan"),
    (89, 44): ("capm", "tab:brown"),
    (71, 20): ("met4", "tab:orange"),
}


def plot_layout(gds, label, path):
    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise PlotError(f"cannot read {gds}: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise PlotError(f"{gds} holds {len(tops)} top cells, expected one")
    cell = tops[0]
    polygons = cell.get_polygons()
    if not polygons:
        raise PlotError(f"{gds} has no polygons")
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = 6.0 / max(x1 - x0, y1 - y0)  # inch per um, longer side 6 inch
    figure, axes = plt.subplots(figsize=(max(3.0, scale * (x1 - x0)) + 1.5, max(2.0, scale * (y1 - y0)) + 0.8))
    for key, (name, colour) in LAYOUT_LAYERS.items():
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        for index, points in enumerate(shapes):
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor=colour, alpha=0.35,
                                   linewidth=0.2, label=name if index == 0 else None))
    for text in cell.labels:
        axes.text(*text.origin, text.text, fontsize=7, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um", fontsize=10)
    save(figure, path, label)


def save(figure, path, label, generator="lcvco/plots.py"):
    figure.text(0.01, 0.01, label, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    text = f"Generated by {generator} from {label}"
    figure.savefig(path, dpi=90, metadata={"Software": generator, "Description": text})
    plt.close(figure)


DRAWN_CELLS = ("vco_pair", "vco_tail", "vco_bank", "vco_varactor", "vco_buffer", "vco_wiring", "vco_core")

PLOTS = {
    "tuning_bands.png": plot_bands,
    "function_typical.png": plot_function,
    "startup.png": plot_startup,
}


def draw(plots, source, label, output):
    for name, plot in plots.items():
        plot(source, label, output / name)
        print(f"wrote {output / name}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet figures from a sign-off run folder")
    parser.add_argument("--run", help="folder holding BENCH/CORNER, such as build/signoff/vco/spec")
    parser.add_argument("--layout", help="folder holding the drawn cells' CELL.gds, drawn instead of the run")
    parser.add_argument("--label", required=True, help="the run or commit that made the input, printed on each figure")
    parser.add_argument("--output", required=True)
    options = parser.parse_args(arguments)
    if not options.label.strip():
        parser.error("--label must name the run")
    if (options.run is None) == (options.layout is None):
        parser.error("give exactly one of --run and --layout")
    output = Path(options.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        if options.layout:
            for cell in DRAWN_CELLS:
                plot_layout(Path(options.layout) / f"{cell}.gds", options.label, output / f"{cell}.png")
                print(f"wrote {output / cell}.png")
            return 0
        draw(PLOTS, options.run, options.label, output)
    except (PlotError, measure.MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
