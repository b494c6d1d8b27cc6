import argparse
import sys
from collections import defaultdict
from pathlib import Path

from lcvco.model import ModelError, spice_value

GROUND = "vss"
MODEL_NODES = ("tankp", "tankn", "ntail")  # the model reads the top cell's elements on these
THRESHOLD = 0.5e-15  # F, the smallest line load written
MACRO = "vco_core"


class LinesError(ValueError):
    """An extraction or schematic that the script cannot read, or leaves that do not fit the macro."""


def subcircuit(text, source, name=None):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    ports, lines, inside, found = None, [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise LinesError(f"{source}: a subcircuit inside {found}")
            if len(words) < 2:
                raise LinesError(f"{source}: cannot read '{line}'")
            if name is None or words[1] == name:
                ports, inside, found = words[2:], True, words[1]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise LinesError(f"{source}: no subcircuit {name or ''}".rstrip())
    if inside:
        raise LinesError(f"{source}: subcircuit {found} has no .ends")
    return found, ports, lines


def capacitors(text, source):
    """Cell name and capacitance between each unordered pair of nets, summed."""
    cell, ports, lines = subcircuit(text, source)
    found = defaultdict(float)
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) != 4:
            raise LinesError(f"{source}: cannot read '{line}'")
        first, second = words[1], words[2]
        if first == second:
            raise LinesError(f"{source}: {words[0]} has both ends on {first}")
        try:
            value = spice_value(words[3])
        except ModelError as error:
            raise LinesError(f"{source}: {error}") from None
        if value <= 0:
            raise LinesError(f"{source}: {words[0]} has value {words[3]}")
        found[tuple(sorted((first, second)))] += value
    if not found:
        raise LinesError(f"{source}: no capacitors in {cell}")
    return cell, ports, dict(found)


def instances(text, source, name=MACRO):
    """Instance name, nets and cell of each subcircuit instance of the macro's schematic."""
    _, ports, lines = subcircuit(text, source, name)
    placed = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        if len(words) < 3:
            raise LinesError(f"{source}: cannot read '{line}'")
        placed.append((words[0], words[1:-1], words[-1]))
    if not placed:
        raise LinesError(f"{source}: {name} places no cells")
    return ports, placed


def leaves_total(placed, leaves):
    """The leaves' own capacitance on the macro's net names (x1/n becomes x1_n, as in a flat extraction)."""
    total = defaultdict(float)
    for instance, nets, cell in placed:
        if cell not in leaves:
            raise LinesError(f"no extraction of {cell}, which {instance} places")
        ports, found = leaves[cell]
        if len(ports) != len(nets):
            raise LinesError(f"{cell} has {len(ports)} ports and {instance} connects {len(nets)}")
        names = dict(zip(ports, nets))
        for (first, second), value in found.items():
            ends = tuple(sorted(names.get(net, f"{instance}_{net}") for net in (first, second)))
            if ends[0] != ends[1]:
                total[ends] += value
    return dict(total)


def line_loads(flat, leaves, top_nets):
    """Capacitance that the flat extraction holds beyond its leaves', as the top cell can carry it.

    The top cell reaches only its own nets, so a coupling to a leaf's inner net loads the top net
    to ground. The model reads the top cell's elements on the tank nodes and ntail and knows no
    other net, so a coupling from one of them to any net but vss (or tankp to tankn) goes to
    vss at each top-cell end. Returns the loads above the threshold and the sum left out.
    """
    loads = defaultdict(float)
    for pair in sorted(set(flat) | set(leaves)):
        extra = flat.get(pair, 0.0) - leaves.get(pair, 0.0)
        if extra <= 0:
            continue
        ends = [net for net in pair if net in top_nets]
        if len(ends) == 2 and (GROUND in pair or set(pair) == {"tankp", "tankn"}
                               or not set(pair) & set(MODEL_NODES)):
            loads[pair] += extra
            continue
        for net in ends:
            if net != GROUND:
                loads[(net, GROUND)] += extra
    kept = {pair: value for pair, value in loads.items() if value > THRESHOLD}
    left = sum(value for pair, value in loads.items() if value <= THRESHOLD)
    return kept, left


def write_lines(kept, left):
    """The generated netlist lines, for an .include inside the top cell."""
    text = ["* Generated by python3 -m lcvco.lines (make lines), do not edit. The capacitance that vco_core's",
            "* flat extraction (signoff/vco_core.toml) holds beyond its leaves' own (signoff/vco.toml),",
            f"* every load above {THRESHOLD * 1e15:g} fF. Smaller loads, {left * 1e15:.2f} fF in all, are left out.",
            "* Couplings from tankp, tankn or ntail to other nets, and to the leaves' inner nets, go to vss."]
    for first, second in sorted(kept, key=lambda pair: (GROUND in pair, pair)):
        a, b = (second, first) if first == GROUND else (first, second)
        text.append(f"cline_{a}_{b} {a} {b} {kept[(first, second)] * 1e15:.3f}f")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lcvco.lines",
                                     description="Write the macro's line loads for the leaf-joined top cell.")
    parser.add_argument("--flat", type=Path, required=True, help="vco_core extracted whole, capacitance only")
    parser.add_argument("--leaves", type=Path, nargs="+", required=True, help="each leaf extracted alone")
    parser.add_argument("--schematic", type=Path, default=Path("cells/vco_core.spice"))
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        cell, _, flat = capacitors(args.flat.read_text(), args.flat)
        if cell != MACRO:
            raise LinesError(f"{args.flat}: holds {cell}, not {MACRO}")
        ports, placed = instances(args.schematic.read_text(), args.schematic)
        leaves = {}
        for path in args.leaves:
            name, leaf_ports, found = capacitors(path.read_text(), path)
            leaves[name] = (leaf_ports, found)
        top_nets = set(ports) | {net for _, nets, _ in placed for net in nets}
        kept, left = line_loads(flat, leaves_total(placed, leaves), top_nets)
    except (OSError, LinesError) as error:
        print(f"lines: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(write_lines(kept, left))
    return 0


if __name__ == "__main__":
    sys.exit(main())
