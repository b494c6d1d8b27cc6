import sys

import gdstk

from common import port, TANK, write
from vco_pair import SPINE
from vco_wiring import extent, floorplan, TRACKS, SUPPLY, vco_wiring


def vco_core():
    cell = gdstk.Cell("vco_core")
    plan = floorplan()
    for place in plan.values():
        cell.add(place.reference())
    cell.add(gdstk.Reference(vco_wiring(plan)))
    bottom, top = extent(plan)

    # TANK PINS
    # The coils attach at the spines' upper ends.
    for net, sign in (("tankp", -1), ("tankn", 1)):
        port(cell, "met4", net, sign * (SPINE + TANK / 2), top - 0.5)

    # PIN EDGE
    for net, x in TRACKS.items():
        port(cell, "met4", net, x, bottom + 0.2)
    _, _, iref, _ = plan["tail"].shape("iref", "met2")
    port(cell, "met3", "iref", iref - 0.5, bottom + 0.2)
    port(cell, "met4", "vdd", -sum(SUPPLY) / 2, bottom + 0.5)
    port(cell, "met4", "vss", sum(SUPPLY) / 2, bottom + 0.5)
    return cell


if __name__ == "__main__":
    sys.exit(write(vco_core))
