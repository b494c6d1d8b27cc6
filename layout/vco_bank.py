import math
import sys

import gdstk

from common import (
    between, box, cuts, LENGTH, mim, MIM_CUTS, MIM_PLATE, MIM_TOP, mos_row, port, Rect, strap, TANK, via_cuts,
    WELL, write,
)


UNIT_MIM = 4.0  # w of a switched unit
UNIT_HEIGHT = 4.5  # l, which the window's bottom edge sets, taller so that the spines stay put
FIXED_MIM = 1.15  # w = l of the fixed pair, which centres the band on the extracted macro
BITS = (2, 2, 2, 2, 1, 1, 0)  # bit of each unit row from the bottom, rows of one bit share a bottom plate
LINES = {"b2": -2.0, "b2_inv": -1.2, "b1": -0.4, "b1_inv": 0.4, "b0": 1.2, "b0_inv": 2.0}  # met3
LINE = 0.4
SWITCH = 6.6  # one finger, so the switch maps onto itself about the axis with sp and sn swapped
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

# GATE RAMPS
# Each bit's switch gates ramp through one res_high_po_0p35 strip into a MOS load, drawn between
# the inverters and the unit rows. The strips run across the cell, the b end on the left.
STRIP = 14.0  # res_high_po body length
HEAD = 2.08  # poly past the body at each end, which holds the 0.19 x 2.0 licon
RAMP_BITS = (2, 1, 0)  # strip of each bit from the bottom
RAMP_PITCH = 2.2  # strips' centres, RPM 1.27 wide and 0.93 apart
RAMP_BOTTOM = 0.6  # lowest RPM edge
LOADS = {2: (-6.95, 2.5), 1: (0.0, 3.3), 0: (6.95, 3.3)}  # x and finger width of each bit's load
LOAD_FINGERS = "CCC"
LOAD_LENGTH = 1.0
LOAD_Y = 7.7  # loads' diffusion, 0.84 um of tap and gap below it clear the strips
BASE = 12.1  # lowest unit row
RESISTOR = {"polyres": (66, 13), "rpm": (86, 20)}


def unit_mim(cell, x, y):
    """A unit's cap_mim_m3_1, UNIT_MIM wide and UNIT_HEIGHT tall, drawn as common.mim draws a square one."""
    capm = box(cell, "capm", x, y, x + UNIT_MIM, y + UNIT_HEIGHT)
    box(cell, "met3", x - MIM_PLATE, y - MIM_PLATE, x + UNIT_MIM + MIM_PLATE, y + UNIT_HEIGHT + MIM_PLATE)
    cuts(cell, "via3", capm, 0.2, 0.2, (MIM_CUTS, MIM_CUTS))
    top = box(cell, "met4", x + MIM_TOP, y + MIM_TOP, x + UNIT_MIM - MIM_TOP, y + UNIT_HEIGHT - MIM_TOP)
    return capm, top


def marker(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *RESISTOR[layer]))


def ramp_strip(cell, y, left_line, right_line):
    """One res_high_po_0p35 strip along x at height y, its left head joined to a met3 line below y
    and its right head to one above. Returns the met3 ends of the two lines."""
    half = STRIP / 2
    reach = half + HEAD
    box(cell, "poly", -reach, y - 0.175, reach, y + 0.175)
    marker(cell, "polyres", -half, y - 0.175, half, y + 0.175)
    marker(cell, "rpm", -reach - 0.2, y - 0.635, reach + 0.2, y + 0.635)
    box(cell, "psdm", -reach - 0.11, y - 0.285, reach + 0.11, y + 0.285)
    box(cell, "npc", -reach - 0.095, y - 0.27, reach + 0.095, y + 0.27)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * half, sign * (reach - 0.08)))
        box(cell, "licon", x0, y - 0.095, x1, y + 0.095)
        box(cell, "li", *between(sign * (half - 0.08), sign * reach, y - 0.175, y + 0.175))
        cuts(cell, "mcon", Rect(x0, y - 0.085, x1, y + 0.085), 0.17, 0.19)
        x0, x1 = sorted((sign * (half - 0.06), sign * (reach - 0.03)))
        low, high = (y - 0.75, y + 0.145) if sign < 0 else (y - 0.145, y + 0.75)
        box(cell, "met1", x0, low, x1, high)
        wire = (y - 0.75, y - 0.35) if sign < 0 else (y + 0.35, y + 0.75)
        strap(cell, "met1", (x0, *wire[:1], x1, wire[1]), to="met2")
        line = left_line if sign < 0 else right_line
        box(cell, "met2", *between(x0 if sign < 0 else x1, line - sign * LINE / 2, *wire))
        via_cuts(cell, "met2", Rect(line - LINE / 2, wire[0], line + LINE / 2, wire[1]))
    return y - 0.35, y + 0.35


def vco_bank():
    cell = gdstk.Cell("vco_bank")
    pitch = max(ROW, UNIT_MIM + 1.6)
    column = INNER + UNIT_MIM / 2
    edge = INNER + UNIT_MIM + MIM_PLATE
    last = BASE + (len(BITS) - 1) * pitch
    end = last + 8.0  # bit lines' end, over the top row's gate wire

    # UNIT ROWS
    rails = []
    for index, bit in enumerate(BITS):
        y = BASE + index * pitch
        switch = mos_row(cell, "nfet_01v8_lvt", SWITCH, LENGTH, "S", 0, y + 0.7, gates=("top",),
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
            capm, top = unit_mim(cell, sign * column - UNIT_MIM / 2, y + 4.0 - UNIT_HEIGHT / 2)
            wire = box(cell, "met2", *between(sign * 0.11, sign * (INNER - 0.3), y + 2.95, y + 3.55))
            for strip in (sign * 0.24, inner):
                via_cuts(cell, "met1", Rect(strip - 0.13, wire.y0, strip + 0.13, wire.y1))
            box(cell, "met3", *between(sign * TAB, sign * (INNER - MIM_PLATE), y + 2.9, y + 3.6))
            via_cuts(cell, "met2", between(sign * TAB, sign * (INNER - 0.3), wire.y0, wire.y1))
            if index + 1 < len(BITS) and BITS[index + 1] == bit:
                box(cell, "met3", capm.x0 - MIM_PLATE, capm.y1, capm.x1 + MIM_PLATE, capm.y0 + pitch)
            box(cell, "met4", *between(top.x1 if sign > 0 else top.x0, sign * edge, top.y0, top.y1))

    # GATE RAMPS
    ends = {}
    for index, bit in enumerate(RAMP_BITS):
        x = LINES[f"b{bit}"]
        ends[bit] = ramp_strip(cell, RAMP_BOTTOM + 0.635 + index * RAMP_PITCH, x, x)
    loads = []
    for bit, (x, width) in LOADS.items():
        load = mos_row(cell, "nfet_01v8_lvt", width, LOAD_LENGTH, LOAD_FINGERS, x, LOAD_Y, gates=("top",),
                       tap={"bottom": 0.45})
        loads.append(load.rails["bottom"])
        for strip in load.strips:
            box(cell, "met1", strip - 0.13, load.rails["bottom"].y0, strip + 0.13, load.diffusion.y0 + 0.1)
        pad = load.bars["top"][0].pad
        wire = (pad.y0 - 0.05, pad.y1 + 0.06)
        strap(cell, "met1", (pad.x0, wire[0], pad.x1, wire[1]), to="met2")
        line = LINES[f"b{bit}"]
        box(cell, "met2", *between(x, line + math.copysign(LINE / 2, line - x), *wire))
        via_cuts(cell, "met2", Rect(line - LINE / 2, wire[0], line + LINE / 2, wire[1]))
    ground = box(cell, "met1", -edge + 0.5, loads[0].y0, edge - 0.5, loads[0].y1)
    for sign in (-1, 1):
        box(cell, "met1", sign * GROUND - 0.25, ground.y0, sign * GROUND + 0.25, last + 4.92)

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
        box(cell, "met1", source - 0.13, nmos.diffusion.y1, source + 0.13, ground.y0 + 0.1)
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
    # Each bit's line stops at its strip's left head and goes on from the right head as its gates' ramp.
    for line, x in LINES.items():
        if line.endswith("_inv"):
            box(cell, "met3", x - LINE / 2, -1.5, x + LINE / 2, end)
        else:
            below, above = ends[int(line[1])]
            box(cell, "met3", x - LINE / 2, supply.y0, x + LINE / 2, below)
            box(cell, "met3", x - LINE / 2, above, x + LINE / 2, end)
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
