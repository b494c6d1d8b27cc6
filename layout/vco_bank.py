import sys

import gdstk

from common import (
    between, box, LENGTH, mim, MIM_PLATE, mos_row, port, Rect, strap, TANK, via_cuts, WELL, write,
)


UNIT_MIM = 4.0  # w = l of a switched unit, which the 15 fF step sets
FIXED_MIM = 1.15  # w = l of the fixed pair, which centres the band on the extracted macro
BITS = (2, 2, 2, 2, 1, 1, 0)  # bit of each unit row from the bottom, rows of one bit share a bottom plate
LINES = {"b2": -2.0, "b2_inv": -1.2, "b1": -0.4, "b1_inv": 0.4, "b0": 1.2, "b0_inv": 2.0}  # met3
LINE = 0.4
SWITCH = 6.0  # one finger, so the switch maps onto itself about the axis with sp and sn swapped
MINIMUM = 0.42  # pull-downs, holds and the inverters' nfets
INVERTER_P = 0.84
ROW = 8.4
INNER = 6.0  # |x| of the units' capm edge, over 1.34 um from the met3 of the hold's tank contact
SIDE = 2.6  # |x| of the pull-down and hold column
GROUND = 3.6  # |x| of the vss met1 column
ISLAND = (4.1, 4.6)  # |x| of the hold's via stack to the met4 top plate
TAB = 4.9  # |x| where a bottom plate's met3 tab ends
# The fixed pair's lower band carries tankp and its upper band tankn. Both must see the same
# surroundings, and with the bit lines' end 0.4 um below the lower band tankp took 2% more
# capacitance than tankn.
FIXED_GAP = 3.7  # bit lines' end to the fixed pair's lower band


def vco_bank():
    cell = gdstk.Cell("vco_bank")
    pitch = max(ROW, UNIT_MIM + 1.6)
    column = INNER + UNIT_MIM / 2
    edge = INNER + UNIT_MIM + MIM_PLATE
    last = (len(BITS) - 1) * pitch
    end = last + 8.0  # bit lines' end, over the top row's gate wire

    # UNIT ROWS
    rails = []
    for index, bit in enumerate(BITS):
        y = index * pitch
        switch = mos_row(cell, "nfet_01v8_lvt", SWITCH, LENGTH, "S", 0, y + 1.0, gates=("top",),
                         tap={"bottom": 0.45})
        tap = switch.rails["bottom"]
        rails.append(box(cell, "met1", -GROUND - 0.25, tap.y0, GROUND + 0.25, tap.y1))

        # gate wires
        high = box(cell, "met2", -SIDE - 0.2, y + 7.6, SIDE + 0.2, y + 8.0)
        low = box(cell, "met2", -SIDE - 0.2, y + 1.15, SIDE + 0.2, y + 1.55)
        for wire, line in ((high, f"b{bit}"), (low, f"b{bit}_inv")):
            x = LINES[line]
            via_cuts(cell, "met2", Rect(x - LINE / 2, wire.y0, x + LINE / 2, wire.y1))
        pad = switch.bars["top"][0].pad
        strap(cell, "met1", (pad.x0, pad.y0, pad.x1, high.y1), to="met2", at=(pad.x0, high.y0, pad.x1, high.y1))

        for sign in (-1, 1):
            hold = mos_row(cell, "nfet_01v8", MINIMUM, LENGTH, "H", sign * SIDE, y + 2.25, gates=("bottom",))
            pull = mos_row(cell, "nfet_01v8", MINIMUM, LENGTH, "P", sign * SIDE, y + 4.5, gates=("top",))
            inner, outer = sorted(hold.strips, key=abs)
            pad = hold.bars["bottom"][0].pad
            strap(cell, "met1", (pad.x0, low.y0, pad.x1, pad.y1), to="met2", at=(pad.x0, low.y0, pad.x1, low.y1))
            pad = pull.bars["top"][0].pad
            strap(cell, "met1", (pad.x0, pad.y0, pad.x1, high.y1), to="met2", at=(pad.x0, high.y0, pad.x1, high.y1))
            box(cell, "met1", *between(outer - sign * 0.13, sign * GROUND, y + 4.5, y + 4.92))
            box(cell, "met1", inner - 0.13, y + 2.25, inner + 0.13, y + 4.92)

            # tank to the hold
            via_cuts(cell, "met1", Rect(outer - 0.13, y + 2.25, outer + 0.13, y + 2.67))
            near, far = (sign * value for value in ISLAND)
            box(cell, "met2", *between(outer - sign * 0.13, far, y + 2.21, y + 2.71))
            strap(cell, "met2", between(near, far, y + 2.21, y + 2.71), to="met4")
            box(cell, "met4", *between(near, sign * (INNER + 0.5), y + 2.21, y + 2.71))

            # switch node to the bottom plate
            capm, top = mim(cell, sign * column - UNIT_MIM / 2, y + 4.0 - UNIT_MIM / 2, UNIT_MIM)
            wire = box(cell, "met2", *between(sign * 0.11, sign * (INNER - 0.3), y + 2.95, y + 3.55))
            for strip in (sign * 0.24, inner):
                via_cuts(cell, "met1", Rect(strip - 0.13, wire.y0, strip + 0.13, wire.y1))
            box(cell, "met3", *between(sign * TAB, sign * (INNER - MIM_PLATE), y + 2.9, y + 3.6))
            via_cuts(cell, "met2", between(sign * TAB, sign * (INNER - 0.3), wire.y0, wire.y1))
            if index + 1 < len(BITS) and BITS[index + 1] == bit:
                box(cell, "met3", capm.x0 - MIM_PLATE, capm.y1, capm.x1 + MIM_PLATE, capm.y0 + pitch)
            box(cell, "met4", *between(top.x1 if sign > 0 else top.x0, sign * edge, top.y0, top.y1))
    for sign in (-1, 1):
        box(cell, "met1", sign * GROUND - 0.25, rails[0].y0, sign * GROUND + 0.25, last + 4.92)

    # FIXED PAIR
    # Each fixed cap's bottom plate crosses the axis on met3 and meets a met4 stub of the other
    # cap's top plate, tankn in the upper band and tankp in the lower one.
    middle = max(end + FIXED_GAP + 1.3, last + 5.5 + (UNIT_MIM + FIXED_MIM) / 2)
    bottom = middle - FIXED_MIM / 2
    reach = column - FIXED_MIM / 2 - 1.4  # met3 end, clear of the other capm by Magic's 1.34 um
    for sign, band in ((-1, (0.15, 0.75)), (1, (-0.75, -0.15))):
        capm, top = mim(cell, sign * column - FIXED_MIM / 2, bottom, FIXED_MIM)
        y0, y1 = middle + band[0], middle + band[1]
        box(cell, "met3", *between(sign * (column - FIXED_MIM / 2 - MIM_PLATE), -sign * reach, y0, y1))
        y0, y1 = middle - band[1], middle - band[0]
        # The stub runs to the plate's centre, because a small plate meets the band over less than
        # the 0.3 um met4 width.
        box(cell, "met4", *between(sign * column, sign * (reach - 0.8), y0, y1))
        via_cuts(cell, "met3", between(sign * reach, sign * (reach - 0.8), y0, y1))
        box(cell, "met4", *between(top.x1 if sign > 0 else top.x0, sign * edge, top.y0, top.y1))


    # BIT INVERTERS
    # Each sits between its bit's two lines, input on the left and output on the right.
    pfets = []
    for bit in range(3):
        left, right = LINES[f"b{bit}"], LINES[f"b{bit}_inv"]
        x = (left + right) / 2
        nmos = mos_row(cell, "nfet_01v8", MINIMUM, LENGTH, "N", x, -0.73, gates=("bottom",))
        pmos = mos_row(cell, "pfet_01v8", INVERTER_P, LENGTH, "P", x, -2.85, gates=("top",),
                       tap={"bottom": 0.45})
        source, drain = nmos.strips
        box(cell, "met1", source - 0.13, nmos.diffusion.y1, source + 0.13, rails[0].y0 + 0.1)
        supply = pmos.rails["bottom"]
        box(cell, "met1", source - 0.13, supply.y1 - 0.1, source + 0.13, pmos.diffusion.y0)
        pfets.append(pmos.diffusion)

        # input
        low, high = pmos.bars["top"][0].pad, nmos.bars["bottom"][0].pad
        box(cell, "met1", left - LINE / 2, low.y0, high.x1, high.y1)
        strap(cell, "met1", (left - LINE / 2, -1.5, left + LINE / 2, -1.1), to="met3")

        # output
        for row in (nmos, pmos):
            via_cuts(cell, "met1", Rect(drain - 0.13, row.diffusion.y0, drain + 0.13, row.diffusion.y1))
        box(cell, "met2", drain - 0.13, pmos.diffusion.y0, drain + 0.13, nmos.diffusion.y1)
        strap(cell, "met2", (drain - 0.13, -1.5, right + LINE / 2, -1.1), to="met3",
              at=(right - LINE / 2, -1.5, right + LINE / 2, -1.1))
    west, east = min(pfet.x0 for pfet in pfets), max(pfet.x1 for pfet in pfets)
    box(cell, "met1", west, supply.y0, east, supply.y1)
    box(cell, "nwell", west - WELL, supply.y0 - WELL, east + WELL, pfets[0].y1 + WELL)

    # BIT LINES AND PORTS
    for line, x in LINES.items():
        start = -1.5 if line.endswith("_inv") else supply.y0
        box(cell, "met3", x - LINE / 2, start, x + LINE / 2, end)
        if not line.endswith("_inv"):
            port(cell, "met3", line, x, supply.y0 + 0.2)
    port(cell, "met1", "vdd", 0, (supply.y0 + supply.y1) / 2)
    port(cell, "met1", "vss", 0, (rails[0].y0 + rails[0].y1) / 2)

    # TANK SPINES
    # They run the cell's whole height, so that the spines of the cells above and below meet them.
    (_, bottom), (_, top) = cell.bounding_box()
    for sign, net in ((-1, "tankp"), (1, "tankn")):
        x0, x1 = sorted((sign * edge, sign * (edge + TANK)))
        box(cell, "met4", x0, bottom, x1, top)
        port(cell, "met4", net, (x0 + x1) / 2, top - 1.0)
    return cell


if __name__ == "__main__":
    sys.exit(write(vco_bank))
