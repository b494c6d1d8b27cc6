import sys

import gdstk

from common import between, box, CONTACTED, LICON, mos_row, port, Rect, strap, TANK, via_cuts, write


# One row of 24 fingers: tankp's twelve on the left and tankn's twelve on the right, sharing
# every source and drain strip on vtune, with the middle strip on the axis.
FINGERS = 12
WIDTH = 4.0
VARACTOR_LENGTH = 0.35
# Each 4 um finger is contacted at both ends, which gives 48 * (4 / 0.35) / 12 = 46 ohm of
# distributed gate resistance. With 11 fF of gate at vtune = 0 that is a Q of 125 at 2.44 GHz,
# where one end alone would give 31.
SPINE = 10.2  # |x| of the tank spines' inner edge, as on the bank
STACK = 0.8  # met1 to met4 landing on a spine, two by two cuts on every level
BUS = 0.5  # met2 vtune bus, which carries the differential current across the axis
TAP_GAP = 1.0  # diffusion to the tap strip, 0.44 um of met1 between the vss rail and the gate strap
MCON_PITCH = 0.36


def strap_bar(cell, bar):
    """Strap a group's gate bar with mcons along its li and met1 over them, out to its spine.

    li alone along the 7.8 um bar would put about 50 ohm in series with all twelve fingers.
    """
    span = FINGERS * (VARACTOR_LENGTH + CONTACTED) - CONTACTED

    # Extra mcons sit at the pitch either side of the pad's own, inside the li that covers the licons.
    licons = int((span - 0.12 - LICON) / (2 * LICON) + 1e-6) + 1
    reach = ((licons - 1) * 2 * LICON + LICON) / 2 + 0.08
    count = int((reach - LICON / 2) / MCON_PITCH + 1e-6)
    for step in range(-count, count + 1):
        if step:
            x = bar.x + step * MCON_PITCH
            box(cell, "mcon", x - LICON / 2, bar.pad.y0 + 0.06, x + LICON / 2, bar.pad.y1 - 0.06)
    sign = -1 if bar.x < 0 else 1
    inner = bar.x - sign * (count * MCON_PITCH + LICON / 2 + 0.06)
    return box(cell, "met1", *between(inner, sign * SPINE, bar.pad.y0, bar.pad.y1))


def vco_varactor():
    cell = gdstk.Cell("vco_varactor")

    # FINGER ROW
    order = "A" * FINGERS + " " + "B" * FINGERS
    y = TAP_GAP + 0.505
    row = mos_row(cell, "nfet_01v8_lvt", WIDTH, VARACTOR_LENGTH, order, 0, y,
                  gates=("top", "bottom"), tap={"bottom": TAP_GAP})
    diffusion = row.diffusion

    # VTUNE BUS
    middle = (diffusion.y0 + diffusion.y1) / 2
    vtune = box(cell, "met2", row.strips[0] - 0.13, middle - BUS / 2, row.strips[-1] + 0.13, middle + BUS / 2)
    for strip in row.strips:
        via_cuts(cell, "met1", Rect(strip - 0.13, vtune.y0, strip + 0.13, vtune.y1))

    # GATES TO THE SPINES
    for bars in row.bars.values():
        for bar in bars:
            wire = strap_bar(cell, bar)
            sign = -1 if bar.x < 0 else 1
            centre = (wire.y0 + wire.y1) / 2
            strap(cell, "met1", between(sign * SPINE, sign * (SPINE + STACK), centre - STACK / 2, centre + STACK / 2),
                  to="met4")

    # VSS RAIL
    rail = row.rails["bottom"]
    box(cell, "met1", -SPINE - TANK, rail.y0, SPINE + TANK, rail.y1)

    # TANK SPINES
    (_, bottom), (_, top) = cell.bounding_box()
    for sign, net in ((-1, "tankp"), (1, "tankn")):
        x0, x1 = sorted((sign * SPINE, sign * (SPINE + TANK)))
        box(cell, "met4", x0, bottom, x1, top)
        port(cell, "met4", net, (x0 + x1) / 2, (bottom + top) / 2)

    # PORTS
    port(cell, "met2", "vtune", 0, middle)
    port(cell, "met1", "vss", 0, (rail.y0 + rail.y1) / 2)
    return cell


if __name__ == "__main__":
    sys.exit(write(vco_varactor))
