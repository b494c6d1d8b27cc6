import sys

import gdstk

from common import box, mos_row, port, Rect, strap, via_cuts, write


# Each letter pair is one schematic finger of 20 um, drawn as two 10 um fingers about a shared
# drain. The four reference units sit symmetric about the centre among the 18 tail units, so
# both devices share one centroid and a gradient along the row does not move the 1:4.5 ratio.
TAIL_UNITS = 22
REFERENCE_UNITS = (4, 8, 13, 17)
TAB = 2.0  # met2 from the ntail bus to the cell's lower edge, as on the pair
MIRROR_WIDTH = 10.0
MIRROR_LENGTH = 0.5
SWITCH_WIDTH = 4.0
SWITCH_LENGTH = 0.15
TAIL_DRAINS = {"T": "ntail", "R": "nbias"}


def tail_order():
    units = ["R" if unit in REFERENCE_UNITS else "T" for unit in range(TAIL_UNITS)]
    return ". " + " ".join(letter * 2 for letter in units) + " ."


def shared_drain(sides):
    """Letter of the two fingers that share a strip as their drain, None for a source."""
    left, right = sides
    return left[0] if left is not None and left == right and left[0] != "." else None


def vco_tail():
    cell = gdstk.Cell("vco_tail")

    # MIRROR ROW
    y = 0.0
    mirror = mos_row(cell, "nfet_01v8", MIRROR_WIDTH, MIRROR_LENGTH, tail_order(), 0, y,
                     gates=("top",), tap={"bottom": 0.5})
    diffusion = mirror.diffusion
    top = diffusion.y1
    vss = mirror.rails["bottom"]
    ntail = box(cell, "met2", diffusion.x0, y + 1.0, diffusion.x1, y + 3.0)
    nbias = box(cell, "met2", diffusion.x0, top + 0.6, diffusion.x1 + 2.0, top + 1.2)
    for strip, sides in zip(mirror.strips, mirror.sides):
        letter = shared_drain(sides)
        if letter is None:
            strap(cell, "met1", (strip - 0.13, vss.y0, strip + 0.13, y))
        elif TAIL_DRAINS[letter] == "ntail":
            via_cuts(cell, "met1", Rect(strip - 0.13, ntail.y0, strip + 0.13, ntail.y1))
    for bar in mirror.bars["top"]:
        if bar.pad is None:
            continue
        # A reference bar sits over its own drain strip, which the pad's met1 joins, so the unit is a diode.
        strap(cell, "met1", (bar.pad.x0, top, bar.pad.x1, nbias.y1) if bar.letter == "R"
              else (bar.pad.x0, bar.pad.y0, bar.pad.x1, nbias.y1),
              to="met2", at=(bar.pad.x0, nbias.y0, bar.pad.x1, nbias.y1))

    # ENABLE SWITCH
    # Beside the row, in the reference's drain path: drains to iref, sources to nbias.
    switch_x = diffusion.x1 + 4.0
    switch = mos_row(cell, "nfet_01v8_lvt", SWITCH_WIDTH, SWITCH_LENGTH, "EE EE", switch_x, y,
                     gates=("top",), tap={"bottom": 0.5})
    source_bus = box(cell, "met2", switch.diffusion.x0 - 2.3, y + 0.3, switch.diffusion.x1, y + 1.3)
    iref = box(cell, "met2", switch.diffusion.x0, y + 2.3, switch.diffusion.x1, y + 3.3)
    for strip, sides in zip(switch.strips, switch.sides):
        bus = iref if shared_drain(sides) else source_bus
        via_cuts(cell, "met1", Rect(strip - 0.13, bus.y0, strip + 0.13, bus.y1))
    box(cell, "met2", source_bus.x0, source_bus.y0, source_bus.x0 + 1.0, nbias.y1)
    box(cell, "met2", diffusion.x1, nbias.y0, source_bus.x0 + 1.0, nbias.y1)
    enable = box(cell, "met2", switch.diffusion.x0, SWITCH_WIDTH + 0.6, switch.diffusion.x1, SWITCH_WIDTH + 1.2)
    for bar in switch.bars["top"]:
        strap(cell, "met1", (bar.pad.x0, bar.pad.y0, bar.pad.x1, enable.y1), to="met2",
              at=(bar.pad.x0, enable.y0, bar.pad.x1, enable.y1))
    box(cell, "met1", vss.x1, vss.y0, switch.rails["bottom"].x0, vss.y1)

    # NTAIL TAB
    # The bus reaches the cell's lower edge over the vss rail, where the pair's own tab meets it.
    (_, bottom), _ = cell.bounding_box()
    box(cell, "met2", -TAB / 2, bottom, TAB / 2, ntail.y1)

    # PORTS
    port(cell, "met2", "ntail", 0, (ntail.y0 + ntail.y1) / 2)
    port(cell, "met2", "nbias", 0, (nbias.y0 + nbias.y1) / 2)
    port(cell, "met2", "en", switch_x, (enable.y0 + enable.y1) / 2)
    port(cell, "met2", "iref", switch_x, (iref.y0 + iref.y1) / 2)
    port(cell, "met1", "vss", 0, (vss.y0 + vss.y1) / 2)
    return cell


if __name__ == "__main__":
    sys.exit(write(vco_tail))
