import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# DEVICES, CORNERS AND SWEEP

DEVICES = {
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "n"),
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "n"),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "p"),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", "p"),
}
CORNERS = {
    "typical": ("tt", 27.0),
    "slow_cold": ("ss", -40.0),
    "fast_hot": ("ff", 85.0),
}
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5)  # um
SHORTEST = {"pfet_01v8_lvt": 0.35}  # um, the kit has no shorter bin for this device
DRAIN_VOLTAGES = (0.9, 0.3)  # V
WIDTH = 10.0  # um, the lvt device has no bin narrower than 0.42 um
DIFFUSION = 0.29  # um, source and drain extension for ad, as, pd, ps
SUPPLY = 1.8
STEP = 0.01
POINTS = int(round(SUPPLY / STEP)) + 1
CURRENT_FLOOR = 1e-9  # A/um, rows below are dropped

OP_PARAMETERS = ("gm", "id", "gds", "cgg", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd", "vth", "vdsat")

COLUMNS = (
    "l_um",
    "vds_V",
    "vgs_V",
    "gm_id_per_V",
    "id_w_A_per_um",
    "ft_Hz",
    "cgg_w_F_per_um",
    "cgd_w_F_per_um",
    "cdd_w_F_per_um",
    "gds_w_S_per_um",
    "vth_V",
    "vdsat_V",
)

DEFAULT_TABLES = Path(__file__).resolve().parent.parent / "tables"


class GmidError(Exception):
    pass


class RawFormatError(GmidError):
    pass


# NGSPICE DECK

def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise GmidError(f"combined SKY130 library not found at {path}")
    return path


def instance_name(device_index, length_index, vds_index):
    return f"x{device_index}_{length_index}_{vds_index}"


def vector_name(device, instance, parameter):
    model = DEVICES[device][0]
    return f"@m.{instance}.m{model}[{parameter}]"


def lengths(device):
    shortest = SHORTEST.get(device, LENGTHS[0])
    return tuple(length for length in LENGTHS if length >= shortest)


def instances():
    for device_index, device in enumerate(DEVICES):
        for length_index, length in enumerate(lengths(device)):
            for vds_index, vds in enumerate(DRAIN_VOLTAGES):
                yield device, length, vds, instance_name(device_index, length_index, vds_index)


def make_deck(corner, raw_path):
    process, temperature = CORNERS[corner]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = [
        f"* gm/ID sweep, corner {corner}",
        f".lib {library_path()} {process}",
        f".temp {temperature:g}",
        "",
        "* Sources",
        "vsweep ov 0 0",
        f"vsup sup 0 {SUPPLY:g}",
        "egate pg sup ov 0 -1",
    ]
    for vds_index, vds in enumerate(DRAIN_VOLTAGES):
        lines.append(f"vdn{vds_index} dn{vds_index} 0 {vds:g}")
        lines.append(f"vdp{vds_index} dp{vds_index} 0 {SUPPLY - vds:g}")

    lines += ["", "* Transistors"]
    geometry = f"w={WIDTH:g} nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    saves = []
    for device, length, vds, instance in instances():
        model, polarity = DEVICES[device]
        vds_index = DRAIN_VOLTAGES.index(vds)
        if polarity == "n":
            nodes = f"dn{vds_index} ov 0 0"
        else:
            nodes = f"dp{vds_index} pg sup sup"
        lines.append(f"{instance} {nodes} {model} l={length:g} {geometry}")
        saves += [vector_name(device, instance, parameter) for parameter in OP_PARAMETERS]

    lines += ["", ".control", "set num_threads=1"]
    for start in range(0, len(saves), 6):
        lines.append("save " + " ".join(saves[start:start + 6]))
    lines += [
        f"dc vsweep 0 {SUPPLY:g} {STEP:g}",
        "set filetype=ascii",
        f"write {raw_path}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(corner, log_path=None):
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        folder = Path(folder)
        raw_path = folder / "sweep.raw"
        deck_path = folder / "sweep.sp"
        deck_path.write_text(make_deck(corner, raw_path.name))

        # The kit's start-up settings must be read before the netlist, so they go in a local .spiceinit
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder,
            capture_output=True,
            text=True,
        )
        output = result.stdout + result.stderr
        if log_path is not None:
            Path(log_path).write_text(output)
        if result.returncode != 0:
            raise GmidError(f"ngspice failed for corner {corner} (exit {result.returncode}):\n{output[-2000:]}")
        for marker in ("could not find a valid modelname", "Error", "error:"):
            if marker in output:
                line = next(text for text in output.splitlines() if marker in text)
                raise GmidError(f"ngspice reported a problem for corner {corner}: {line.strip()}")
        return parse_raw(raw_path)


# RAW FILE PARSER

def parse_raw(path):
    """Read an ngspice ASCII raw file into a dict of numpy arrays, scale first."""
    path = Path(path)
    if not path.is_file():
        raise RawFormatError(f"raw file {path} does not exist")
    lines = path.read_text().splitlines()

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, separator, value = lines[index].partition(":")
        if not separator:
            raise RawFormatError(f"{path}:{index + 1}: unexpected header line {lines[index]!r}")
        header[key.strip()] = value.strip()
        index += 1
    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFormatError(f"{path}: header has no '{key}' line")
    if header["Flags"] != "real":
        raise RawFormatError(f"{path}: only real data is supported, flags are {header['Flags']!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError as error:
        raise RawFormatError(f"{path}: bad variable or point count") from error
    if index + 1 + count >= len(lines):
        raise RawFormatError(f"{path}: file ends inside the variable list")

    names = []
    for number, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(number):
            raise RawFormatError(f"{path}: bad variable line {line!r}")
        name = fields[1]

        # ngspice writes op parameters that are currents or voltages as i(@...) or v(@...)
        if name[:3] in ("i(@", "v(@") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    index += 1 + count
    if lines[index].strip() != "Values:":
        raise RawFormatError(f"{path}: expected 'Values:' but found {lines[index]!r}")

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise RawFormatError(
            f"{path}: expected {points} points of {count} values, found {len(tokens)} tokens"
        )
    data = np.empty((points, count))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFormatError(f"{path}: point {point} is labelled {row[0]!r}")
        try:
            data[point] = [float(value) for value in row[1:]]
        except ValueError as error:
            raise RawFormatError(f"{path}: point {point} has a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise RawFormatError(f"{path}: non-finite values")
    return {name: data[:, column] for column, name in enumerate(names)}


# TABLE ROWS

def figures(vectors, device, instance):
    """Per-width figures of one instance from its op vectors (magnitudes, so pfet reads like nfet)."""
    def vector(parameter):
        name = vector_name(device, instance, parameter)
        if name not in vectors:
            raise RawFormatError(f"vector {name} is missing from the sweep")
        return vectors[name]

    current = np.abs(vector("id"))
    gm = vector("gm")

    # The op values cgg, cgd and cdd are intrinsic only, so overlap and drain junction are added back
    cgg = vector("cgg") + vector("cgso") + vector("cgdo") + vector("cgbo")
    cgd = vector("cgdo") - vector("cgd")
    cdd = vector("cdd") + vector("cgdo") + vector("capbd")
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, np.nan)
    return {
        "gm_id_per_V": gm_id,
        "id_w_A_per_um": current / WIDTH,
        "ft_Hz": gm / (2 * math.pi * cgg),
        "cgg_w_F_per_um": cgg / WIDTH,
        "cgd_w_F_per_um": cgd / WIDTH,
        "cdd_w_F_per_um": cdd / WIDTH,
        "gds_w_S_per_um": vector("gds") / WIDTH,
        "vth_V": np.abs(vector("vth")),
        "vdsat_V": np.abs(vector("vdsat")),
    }


def table_rows(vectors, device):
    scale = next(iter(vectors.values()))
    if len(scale) != POINTS:
        raise GmidError(f"sweep has {len(scale)} points instead of {POINTS}")
    rows = []
    for name, length, vds, instance in instances():
        if name != device:
            continue
        values = figures(vectors, device, instance)
        for point, vgs in enumerate(scale):
            if values["id_w_A_per_um"][point] < CURRENT_FLOOR:
                continue
            row = {"l_um": length, "vds_V": vds, "vgs_V": vgs}
            row.update({key: values[key][point] for key in values})
            rows.append(row)
    return rows


def significant(value):
    if not math.isfinite(value):
        raise GmidError(f"non-finite value {value} in a table row")
    text = f"{value:.4g}"
    return "0" if text in ("-0", "0") else text


def build_command(corner, output):
    return f"python3 -m lcvco.gmid build --corner {corner} --output {output}"


def write_table(path, rows, device, corner, command):
    process, temperature = CORNERS[corner]
    polarity = DEVICES[device][1]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    notes = [
        f"# generated by lcvco/gmid.py, rebuild with: {command}",
        f"# {DEVICES[device][0]}, process {process}, {temperature:g} C, W = {WIDTH:g} um, nf = 1, "
        f"ad = as = {area:g} um2, pd = ps = {perimeter:g} um, source tied to body",
        "# Per-width figures are per um of drawn W. Capacitances are positive small-signal values with "
        "overlap included: cgg = dQg/dVg, cgd = -dQg/dVd, cdd = dQd/dVd with the drain junction.",
        "# ft = gm / (2 pi cgg). Rows below 1 nA/um are dropped.",
    ]
    if polarity == "p":
        notes.append("# For this pfet, vgs_V and vds_V are VSG and VSD, and id, vth and vdsat are magnitudes.")
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(notes) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([significant(float(row[column])) for column in COLUMNS])


def table_path(folder, device, corner):
    return Path(folder) / f"gmid_{device}_{corner}.csv"


def build(corner, output):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    vectors = run_corner(corner)
    command = build_command(corner, output.as_posix())
    written = []
    for device in DEVICES:
        path = table_path(output, device, corner)
        write_table(path, table_rows(vectors, device), device, corner, command)
        written.append(path)
    return written


# LOOKUP

_cache = {}


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"table {path} does not exist")
    key = (path.resolve(), path.stat().st_mtime_ns)
    if key in _cache:
        return _cache[key]
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.reader(lines)
    try:
        header = next(reader)
    except StopIteration:
        raise GmidError(f"table {path} has no header row") from None
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise GmidError(f"table {path} lacks columns {missing}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise GmidError(f"table {path}: data row {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise GmidError(f"table {path}: data row {number} is not numeric") from error
    if not rows:
        raise GmidError(f"table {path} has no data rows")
    data = np.array(rows)
    table = {name: data[:, column] for column, name in enumerate(header)}
    _cache[key] = table
    return table


def curve(device, corner, length_um, vds, tables):
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}, expected one of {sorted(DEVICES)}")
    if corner not in CORNERS:
        raise GmidError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")
    table = read_table(table_path(tables, device, corner))
    selected = np.isclose(table["l_um"], length_um, rtol=0, atol=1e-6) & np.isclose(
        table["vds_V"], vds, rtol=0, atol=1e-6
    )
    if not selected.any():
        raise GmidError(f"no rows for {device} {corner} at L = {length_um} um and VDS = {vds} V")
    order = np.argsort(table["vgs_V"][selected])
    return {name: values[selected][order] for name, values in table.items()}


def interpolate(rows, position):
    """Values at a fractional row index, with the current interpolated geometrically."""
    lower = min(int(math.floor(position)), len(rows["vgs_V"]) - 2)
    fraction = position - lower
    result = {}
    for name, values in rows.items():
        if name == "id_w_A_per_um":
            result[name] = float(values[lower] * (values[lower + 1] / values[lower]) ** fraction)
        else:
            result[name] = float(values[lower] + fraction * (values[lower + 1] - values[lower]))
    return result


def lookup(device, corner, length_um, gm_id, vds=0.9, tables=DEFAULT_TABLES):
    """Figures at a given gm/ID on the falling branch that ends at the top of the VGS sweep."""
    rows = curve(device, corner, length_um, vds, tables)
    ratio = rows["gm_id_per_V"]

    # The pfet curves have a hump in weak inversion, so the branch is traced down from the top of the sweep
    end = len(ratio) - 1
    start = end
    while start > 0 and ratio[start - 1] > ratio[start]:
        start -= 1
    if end == start:
        raise GmidError(f"{device} {corner} L = {length_um}: gm/ID has no falling branch")
    if not ratio[end] <= gm_id <= ratio[start]:
        raise GmidError(
            f"gm/ID = {gm_id} is outside {ratio[end]:.4g} to {ratio[start]:.4g} "
            f"for {device} {corner} L = {length_um} um VDS = {vds} V"
        )
    branch = ratio[start:end + 1]
    position = start + float(np.interp(-gm_id, -branch, np.arange(len(branch))))
    result = interpolate(rows, position)
    result["gm_id_per_V"] = float(gm_id)
    return result


def lookup_current(device, corner, length_um, id_per_width, vds=0.9, tables=DEFAULT_TABLES):
    """Figures at a given ID/W (A/um), interpolated in log current."""
    rows = curve(device, corner, length_um, vds, tables)
    current = rows["id_w_A_per_um"]
    if np.any(np.diff(current) <= 0):
        raise GmidError(f"{device} {corner} L = {length_um}: current is not rising with VGS")
    if not current[0] <= id_per_width <= current[-1]:
        raise GmidError(
            f"ID/W = {id_per_width:.4g} A/um is outside {current[0]:.4g} to {current[-1]:.4g} "
            f"for {device} {corner} L = {length_um} um VDS = {vds} V"
        )
    position = float(np.interp(math.log(id_per_width), np.log(current), np.arange(len(current))))
    result = interpolate(rows, position)
    result["id_w_A_per_um"] = float(id_per_width)
    return result


def sizing_line(device, corner, length_um, vds, figures):
    return (
        f"{device} {corner} L={length_um:g}um VDS={vds:g}V: gm/ID={figures['gm_id_per_V']:.3g}/V "
        f"VGS={figures['vgs_V']:.3f}V ID/W={figures['id_w_A_per_um'] * 1e6:.4g}uA/um "
        f"Cgg/W={figures['cgg_w_F_per_um'] * 1e15:.4g}fF/um Cgd/W={figures['cgd_w_F_per_um'] * 1e15:.4g}fF/um "
        f"Cdd/W={figures['cdd_w_F_per_um'] * 1e15:.4g}fF/um fT={figures['ft_Hz'] * 1e-9:.4g}GHz "
        f"vth={figures['vth_V']:.3f}V vdsat={figures['vdsat_V']:.3f}V"
    )


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lcvco.gmid")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="simulate one corner or all and write the CSV tables")
    build_parser.add_argument("--corner", required=True, choices=sorted(CORNERS) + ["all"])
    build_parser.add_argument("--output", default="tables")

    lookup_parser = commands.add_parser("lookup", help="print the figures at a gm/ID or an ID/W")
    lookup_parser.add_argument("--device", required=True, choices=sorted(DEVICES))
    lookup_parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    lookup_parser.add_argument("--length", required=True, type=float, help="um")
    lookup_parser.add_argument("--vds", type=float, default=0.9, help="V (VSD for the pfet)")
    target = lookup_parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--gm-id", type=float, help="1/V")
    target.add_argument("--id-w", type=float, help="A/um")
    lookup_parser.add_argument("--tables", default=str(DEFAULT_TABLES))

    options = parser.parse_args(arguments)
    try:
        if options.command == "build":
            corners = list(CORNERS) if options.corner == "all" else [options.corner]
            for corner in corners:
                for path in build(corner, options.output):
                    print(f"wrote {path}")
        else:
            if options.gm_id is not None:
                result = lookup(options.device, options.corner, options.length, options.gm_id, options.vds, options.tables)
            else:
                result = lookup_current(options.device, options.corner, options.length, options.id_w, options.vds, options.tables)
            print(sizing_line(options.device, options.corner, options.length, options.vds, result))
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
