import math
import sys
from typing import NamedTuple

import gdstk

from common import box, LAYERS, Rect, strap, write
from vco_bank import vco_bank
from vco_buffer import vco_buffer
from vco_pair import vco_pair
from vco_tail import vco_tail
from vco_varactor import vco_varactor


# Every line to the pin edge runs on met4 down the tank axis, between the spines. The bit lines
# start under the bank, the others come down from the varactor and the buffers. The tracks of the
# lines that pass the bank clear the bit lines' via stacks by 0.4 um. The clocks take the outer
# tracks, 1.0 um from b2 and 2.6 um from vtune, which sits between the bit lines b1 and b0, so a
# clock's line couples to no tuning input across a 0.4 um gap.
TRACKS = {"outp": -3.4, "b2": -2.0, "en": -1.2, "b1": -0.4, "vtune": 0.4, "b0": 1.2, "outn": 3.4}
LINE = 0.4
LANDING = 0.7  # via stack of a line, along it, long enough for the met3 area rule
SUPPLY = (21.0, 22.0)  # |x| of the vdd (left) and vss (right) met4 columns, clear of the pair's well
OUT_STACK = (0.9, 1.6)  # y of the output's via stack on the buffer's out strip, clear of its vss rail


class Place(NamedTuple):
    cell: gdstk.Cell
    y: float
    flip: bool = False  # upside down
    mirror: bool = False  # about the tank axis

    def point(self, x, y):
        return (-x if self.mirror else x, self.y + (-y if self.flip else y))

    def rect(self, area):
        (x0, y0), (x1, y1) = self.point(area.x0, area.y0), self.point(area.x1, area.y1)
        return Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def reference(self):
        return gdstk.Reference(self.cell, (0, self.y), rotation=math.pi if self.mirror else 0,
                               x_reflection=self.flip != self.mirror)

    def label(self, text):
        """Placed position of the cell's own port label."""
        found = [label for label in self.cell.labels if label.text == text]
        return self.point(*found[0].origin)

    def shape(self, text, layer):
        """Placed extent of the widest polygon on layer under the cell's port label."""
        x, y = next(label.origin for label in self.cell.labels if label.text == text)
        found = []
        for polygon in self.cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1], depth=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= x <= x1 and y0 <= y <= y1:
                found.append(Rect(x0, y0, x1, y1))
        if not found:
            raise ValueError(f"no {layer} under {text} in {self.cell.name}")
        return self.rect(max(found, key=lambda area: area.x1 - area.x0))


def taps(cell):
    """y ranges of a cell's tap strips, lowest first."""
    layer, datatype = LAYERS["tap"]
    ranges = {tuple(round(value, 3) for value in (polygon.bounding_box()[0][1], polygon.bounding_box()[1][1]))
              for polygon in cell.get_polygons(layer=layer, datatype=datatype)}
    return sorted(ranges)


def floorplan():
    """Leaves from the pin edge up: tail, pair, bank, varactor, the two buffers.

    The tail is upside down, so that its vss tap strip meets the pair's and its ntail tab the
    pair's. The bank's inverter tap strip meets the pair's vdd tap strip. The varactor is upside
    down on the bank, so that its vss tap strip meets the buffers' own.
    """
    pair, tail, bank, varactor, buffer = vco_pair(), vco_tail(), vco_bank(), vco_varactor(), vco_buffer()
    pair_taps = taps(pair)
    tail_y = pair_taps[0][0] + taps(tail)[0][0]
    bank_y = pair_taps[-1][1] - taps(bank)[0][0]
    (_, _), (_, bank_top) = bank.bounding_box()
    (_, _), (_, varactor_top) = varactor.bounding_box()
    varactor_y = bank_y + bank_top + varactor_top
    buffer_y = varactor_y - taps(varactor)[0][0] - taps(buffer)[0][0]
    return {
        "pair": Place(pair, 0),
        "tail": Place(tail, tail_y, flip=True),
        "bank": Place(bank, bank_y),
        "varactor": Place(varactor, varactor_y, flip=True),
        "bufp": Place(buffer, buffer_y),
        "bufn": Place(buffer, buffer_y, mirror=True),
    }


def extent(plan):
    """Lower and upper edge of the placed leaves."""
    edges = []
    for place in plan.values():
        (_, y0), (_, y1) = place.cell.bounding_box()
        edges += [place.point(0, y0)[1], place.point(0, y1)[1]]
    return min(edges), max(edges)


def line(cell, x, y0, y1):
    return box(cell, "met4", x - LINE / 2, min(y0, y1), x + LINE / 2, max(y0, y1))


def landing(cell, metal, x, y):
    """Via stack from metal up to a line's met4, centred on (x, y)."""
    return strap(cell, metal, (x - LINE / 2, y - LANDING / 2, x + LINE / 2, y + LANDING / 2), to="met4")


def vco_wiring(plan=None):
    cell = gdstk.Cell("vco_wiring")
    plan = plan or floorplan()
    bottom, top = extent(plan)
    tail, pair, bank, varactor = plan["tail"], plan["pair"], plan["bank"], plan["varactor"]

    # BIT LINES
    for bit in ("b2", "b1", "b0"):
        x, y = bank.label(bit)
        start = bank.shape(bit, "met3").y0
        landing(cell, "met3", x, start + LANDING / 2)
        line(cell, x, bottom, start + LANDING)

    # VTUNE
    x, y = varactor.label("vtune")
    landing(cell, "met2", TRACKS["vtune"], y)
    line(cell, TRACKS["vtune"], bottom, y + LANDING / 2)

    # OUTPUTS
    for name, buffer in (("outp", plan["bufp"]), ("outn", plan["bufn"])):
        x, _ = buffer.label("out")
        y = buffer.point(0, sum(OUT_STACK) / 2)[1]
        strap(cell, "met1", (x - 0.18, y - LANDING / 2, x + 0.18, y + LANDING / 2), to="met4")
        box(cell, "met4", min(x, TRACKS[name]) - LINE / 2, y - LANDING / 2, max(x, TRACKS[name]) + LINE / 2,
            y + LANDING / 2)
        line(cell, TRACKS[name], bottom, y + LANDING / 2)

    # ENABLE
    # The buffers' en bus is too narrow for a via2, so its landing is a little taller, and wide
    # enough for the met3 area rule.
    bus = plan["bufp"].shape("en", "met2")
    x = TRACKS["en"]
    middle = (bus.y0 + bus.y1) / 2
    strap(cell, "met2", (x - LANDING / 2, middle - 0.18, x + LANDING / 2, middle + 0.18), to="met4")
    line(cell, x, bottom, middle + 0.18)
    switch = tail.shape("en", "met2")
    middle = (switch.y0 + switch.y1) / 2
    wire = box(cell, "met3", x - LINE / 2, middle - LINE / 2, switch.x0 + 0.4 + LINE, middle + LINE / 2)
    strap(cell, "met3", (x - LINE / 2, wire.y0, x + LINE / 2, wire.y1), to="met4")
    strap(cell, "met2", (switch.x0 + 0.4, wire.y0, wire.x1, wire.y1), to="met3")

    # IREF
    # It stays on met3 beside the switch, past the end of the en wire.
    source = tail.shape("iref", "met2")
    x = source.x1 - 0.5
    middle = (source.y0 + source.y1) / 2
    strap(cell, "met2", (x - LINE / 2, middle - LANDING / 2, x + LINE / 2, middle + LANDING / 2), to="met3")
    box(cell, "met3", x - LINE / 2, bottom, x + LINE / 2, middle + LANDING / 2)

    # SUPPLY COLUMNS
    # vdd runs up the left side and vss up the right, each reached by its rails on met1.
    left = Rect(-SUPPLY[1], bottom, -SUPPLY[0], top)
    right = Rect(SUPPLY[0], bottom, SUPPLY[1], top)
    vdd_rails = [pair.shape("vdd", "met1"), plan["bufp"].shape("vdd", "met1")]
    vss_rails = [tail.shape("vss", "met1"), bank.shape("vss", "met1"), plan["bufn"].shape("vss", "met1")]
    for column, rails, sign in ((left, vdd_rails, -1), (right, vss_rails, 1)):
        box(cell, "met4", column.x0, column.y0, column.x1, max(rail.y1 for rail in rails))
        for rail in rails:
            edge = rail.x0 if sign < 0 else rail.x1
            reach = column.x0 if sign < 0 else column.x1
            box(cell, "met1", min(edge, reach), rail.y0, max(edge, reach), rail.y1)
            strap(cell, "met1", (column.x0, rail.y0, column.x1, rail.y1), to="met4")
    return cell


if __name__ == "__main__":
    sys.exit(write(vco_wiring))
