import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def elements(text, start=None, end=None):
    """Element lines of a netlist as tuples, optionally only those between two lines."""
    lines = text.splitlines()
    if start is not None:
        lines = lines[lines.index(start) + 1:lines.index(end)]
    return [tuple(line.split()) for line in lines if re.match(r"[xcr]", line, re.IGNORECASE)]


def test_loopgain_deck_repeats_the_top_cell():
    top = elements((ROOT / "cells/vco.spice").read_text(), ".subckt vco vdd vss en iref b2 b1 b0 vtune outp outn",
                   ".ends vco")
    deck = elements((ROOT / "benches/loopgain.spice").read_text())

    # The deck's pair sits behind meters and its ground is node 0.
    rename = {"pairp": "tankp", "pairn": "tankn", "0": "vss"}
    deck = {tuple(rename.get(field, field) for field in element) for element in deck}
    missing = [element for element in top if element not in deck]
    assert not missing, f"elements of cells/vco.spice that benches/loopgain.spice lacks: {missing}"


def test_macro_places_the_leaves_of_the_top_cell():
    top = elements((ROOT / "cells/vco.spice").read_text(), ".subckt vco vdd vss en iref b2 b1 b0 vtune outp outn",
                   ".ends vco")
    macro = elements((ROOT / "cells/vco_core.spice").read_text(),
                     ".subckt vco_core tankp tankn vdd vss en iref b2 b1 b0 vtune outp outn", ".ends vco_core")

    # The coils, the estimated wire loads and the varactor's loss estimate stay in the top cell.
    leaves = [element for element in top
              if element[-1] != "vco_tank" and not element[0].lower().startswith(("c", "r"))]
    assert sorted(macro) == sorted(leaves)


def test_loopgain_deck_includes_the_line_loads():
    top = (ROOT / "cells/vco.spice").read_text().splitlines()
    deck = (ROOT / "benches/loopgain.spice").read_text().splitlines()
    assert ".include vco_lines.spice" in top
    wrapper = deck.index(".subckt vco_lines tankp tankn ntail nbias en iref b2 b1 b0 vtune outp outn vdd vss")
    assert deck[wrapper + 1:wrapper + 3] == [".include $ROOT/cells/vco_lines.spice", ".ends vco_lines"]
    assert "xlines tankp tankn ntail nbias en iref b2 b1 b0 vtune outp outn vdd 0 vco_lines" in deck

    # every net of the generated loads is a port of the wrapper
    ports = set(deck[wrapper].split()[2:])
    for line in (ROOT / "cells/vco_lines.spice").read_text().splitlines():
        if not line.startswith("*"):
            assert set(line.split()[1:3]) <= ports, line


def test_flat_top_cell_carries_the_same_tank():
    top = elements((ROOT / "cells/vco.spice").read_text(), ".subckt vco vdd vss en iref b2 b1 b0 vtune outp outn",
                   ".ends vco")
    flat = elements((ROOT / "cells/vco_macro.spice").read_text(),
                    ".subckt vco_macro vdd vss en iref b2 b1 b0 vtune outp outn", ".ends vco_macro")

    # Everything but the leaves, which the flat macro holds as vco_core.
    tank = [element for element in top if element[-1] not in ("vco_pair", "vco_tail", "vco_bank", "vco_varactor",
                                                               "vco_buffer")]
    core = ("xcore", "tankp", "tankn", "vdd", "vss", "en", "iref", "b2", "b1", "b0", "vtune", "outp", "outn", "vco_core")
    assert sorted(flat) == sorted(tank + [core])
