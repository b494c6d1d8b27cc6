import sys

import gdstk

from common import (
    box, cuts, LENGTH, LICON, mim, MIM_PLATE, mos_row, port, Rect, strap, strip_contact, TAP, via_cuts, WELL, write,
)


# Every gate runs as one poly line from its nfet through the channel to its pfet, and the channel
# holds the poly contacts and the li tracks. The MIM lies over the enable devices and the
# transmission gate, whose nets are static or the gate node itself, and over neither mid nor out.
MIM = 4.3  # w = l of the coupling cap
SPINE = (-12.2, -10.2)  # x of the met4 tank spine, as in vco_bank
LONG = 2.0  # feedback transmission gate
PAIR = 0.35  # pfet_01v8_lvt, the shortest that the kit bins
VSS_TAP = 0.125  # its implant on the cell's edge
N_BOTTOM = VSS_TAP + TAP + 0.3  # the implants just clear
FIRST_N = 2.0  # widths of the first inverter's one finger
FIRST_P = 4.5
OUTPUT_N = 1.25  # and of the output inverter's two
OUTPUT_P = 3.75
N_TOP = N_BOTTOM + max(FIRST_N, OUTPUT_N)  # top of the tallest nfet
CHANNEL = 1.4
P_BOTTOM = N_TOP + CHANNEL
P_TOP = P_BOTTOM + max(FIRST_P, OUTPUT_P)
MIM_BOTTOM = 1.4  # every met3 1.34 um from the capm of a bank placed below, and the capm from its met3
VDD_TAP = P_TOP + 0.3
EN_BUS = (0.19, 0.47)  # met2 over the vss rail
TRACKS = {"enb": P_BOTTOM - 1.08, "en": P_BOTTOM - 0.72, "gate": P_BOTTOM - 0.36}  # y in the channel

# x of the columns
ENABLE_X = -8.9
GATE_X = -7.33  # strip shared by the clamp and the transmission gate
MID_X = GATE_X + LONG + 2 * 0.165  # the transmission gate's other strip
FIRST_X = -3.9
OUTPUT_X = -1.795  # out strip, which puts the well's edge 0.65 um from the axis, half the well spacing


def tap_strip(cell, implant, x0, x1, y):
    """Tap strip with its bottom edge at y under a supply rail."""
    strip = box(cell, "tap", x0, y, x1, y + TAP)
    box(cell, implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP + 0.125)
    cuts(cell, "licon", strip, LICON, LICON, (0.12, 0.12))
    box(cell, "li", *strip)
    cuts(cell, "mcon", strip, LICON, 0.19, (0.12, 0.12))
    return strip


def poly_contact(cell, x, y, reach, across=False, metal=True):
    """A poly pad with its licon centred on (x, y), joined by poly to the line at x = reach.

    The li patch runs along y, or along x where across is set, so that it can join an li track.
    """
    half = 0.165
    box(cell, "poly", x - half, y - 0.135, x + half, y + 0.135)
    box(cell, "poly", min(x, reach), y - 0.135, max(x, reach), y + 0.135)
    box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    if across:
        box(cell, "li", x - half, y - 0.085, x + half, y + 0.085)
    else:
        box(cell, "li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    if not metal:
        return None
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return box(cell, "met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)


def link(cell, x, y0, y1, half=0.13):
    return box(cell, "met1", x - half, min(y0, y1), x + half, max(y0, y1))


def vco_buffer():
    cell = gdstk.Cell("vco_buffer")
    height = VDD_TAP + TAP + 0.18  # the well's edge
    vss = box(cell, "met1", SPINE[0], 0, 0, VSS_TAP + TAP + 0.125)
    vdd = box(cell, "met1", SPINE[0], VDD_TAP - 0.125, 0, height)

    # NFETS
    enable_n = mos_row(cell, "nfet_01v8", 0.42, LENGTH, "E", ENABLE_X, N_BOTTOM, gates=(), strip_metal=False)
    clamp = mos_row(cell, "nfet_01v8", 0.42, LENGTH, "C", GATE_X - 0.24, N_BOTTOM, gates=())
    pass_n = mos_row(cell, "nfet_01v8", 0.42, LONG, "F", (GATE_X + MID_X) / 2, N_BOTTOM, gates=())
    first_n = mos_row(cell, "nfet_01v8_lvt", FIRST_N, LENGTH, "A", FIRST_X, N_BOTTOM, gates=(), strip_metal=False)
    output_n = mos_row(cell, "nfet_01v8_lvt", OUTPUT_N, LENGTH, "BB", OUTPUT_X, N_BOTTOM, gates=())
    nfets = (enable_n, clamp, pass_n, first_n, output_n)

    # PFETS
    enable_p = mos_row(cell, "pfet_01v8", 0.84, LENGTH, "E", ENABLE_X, P_BOTTOM, gates=(), strip_metal=False)
    pass_p = mos_row(cell, "pfet_01v8", 0.42, LONG, "F", (GATE_X + MID_X) / 2, P_BOTTOM, gates=())
    first_p = mos_row(cell, "pfet_01v8_lvt", FIRST_P, PAIR, "A", FIRST_X, P_BOTTOM, gates=(), strip_metal=False)
    output_p = mos_row(cell, "pfet_01v8_lvt", OUTPUT_P, PAIR, "BB", OUTPUT_X, P_BOTTOM, gates=())
    pfets = (enable_p, pass_p, first_p, output_p)

    # IMPLANTS, WELL AND TAPS
    # One implant over each tier, because separate rows 0.27 um apart leave their implants too close.
    west = min(row.diffusion.x0 for row in nfets)
    east = max(row.diffusion.x1 for row in nfets)
    box(cell, "nsdm", west - 0.125, N_BOTTOM - 0.125, east + 0.125, N_TOP + 0.125)
    tap_strip(cell, "psdm", west, east, VSS_TAP)
    low = min(row.diffusion.x0 for row in pfets)
    high = max(row.diffusion.x1 for row in pfets)
    box(cell, "psdm", low - 0.125, P_BOTTOM - 0.125, high + 0.125, P_TOP + 0.125)
    tap_strip(cell, "nsdm", low, high, VDD_TAP)
    box(cell, "nwell", low - WELL, P_BOTTOM - WELL, high + WELL, height)
    box(cell, "lvtn", first_p.diffusion.x0 - 0.18, N_BOTTOM - 0.18, output_p.diffusion.x1 + 0.18, P_TOP + 0.18)

    # SOURCES
    for row in (enable_n, enable_p):
        strip_contact(cell, row.strips[1], row.diffusion.y0, row.diffusion.y1)
    for row, strips in ((enable_n, [1]), (clamp, [0]), (output_n, [0, 2])):
        for index in strips:
            link(cell, row.strips[index], vss.y1, row.diffusion.y0)
    for row, strips in ((enable_p, [1]), (output_p, [0, 2])):
        for index in strips:
            link(cell, row.strips[index], row.diffusion.y1, vdd.y0)

    # GATE LINES
    # Each nfet finger climbs to a poly line and each pfet finger drops to it, 0.13 um past the diffusion.
    joint = N_TOP + 0.6
    for nfet, pfet in ((enable_n, enable_p), (first_n, first_p)):
        x = nfet.strips[0] + (nfet.strips[1] - nfet.strips[0]) / 2
        width = pfet.strips[1] - pfet.strips[0] - 0.33
        box(cell, "poly", x - LENGTH / 2, nfet.diffusion.y1, x + LENGTH / 2, joint)
        box(cell, "poly", x - width / 2, joint - 0.1, x + width / 2, pfet.diffusion.y0)
    fingers_n = [(output_n.strips[index] + output_n.strips[index + 1]) / 2 for index in range(2)]
    fingers_p = [(output_p.strips[index] + output_p.strips[index + 1]) / 2 for index in range(2)]
    for x in fingers_n:
        box(cell, "poly", x - LENGTH / 2, output_n.diffusion.y1, x + LENGTH / 2, joint + 0.27)
    for x in fingers_p:
        box(cell, "poly", x - PAIR / 2, joint, x + PAIR / 2, output_p.diffusion.y0)
    box(cell, "poly", fingers_p[0] - PAIR / 2, joint, fingers_p[1] + PAIR / 2, joint + 0.27)

    # Clamp gate up to its contact, the pass gates to theirs through narrow stubs.
    clamp_x = GATE_X - 0.24
    box(cell, "poly", clamp_x - LENGTH / 2, clamp.diffusion.y1, clamp_x + LENGTH / 2, TRACKS["enb"] + 0.135)
    stub_n = GATE_X + 0.665
    box(cell, "poly", stub_n - 0.165, pass_n.diffusion.y1, stub_n + 0.165, TRACKS["en"] + 0.135)
    stub_p = MID_X - 0.665
    box(cell, "poly", stub_p - 0.165, TRACKS["gate"] - 0.135, stub_p + 0.165, pass_p.diffusion.y0)

    # DRAIN LINKS
    enb_x = enable_n.strips[0]
    box(cell, "li", enb_x - 0.085, enable_n.diffusion.y1, enb_x + 0.085, enable_p.diffusion.y0)
    link(cell, GATE_X, pass_n.diffusion.y0, pass_p.diffusion.y1)
    link(cell, MID_X, pass_n.diffusion.y0, pass_p.diffusion.y1)
    # The first inverter's strips stay on li beside its gate, and its drains meet 0.35 um clear of
    # the gate line. The inverter's gain multiplies any capacitance from mid to the gate node.
    mid_n, mid_p = first_n.strips[1], first_p.strips[1]
    mid_x = FIRST_X + 0.65
    box(cell, "li", first_n.strips[0] - 0.085, VSS_TAP + TAP, first_n.strips[0] + 0.085, N_BOTTOM)
    box(cell, "li", first_p.strips[0] - 0.085, first_p.diffusion.y1, first_p.strips[0] + 0.085, VDD_TAP)
    strip_contact(cell, mid_n, first_n.diffusion.y1 - 0.4, first_n.diffusion.y1)
    strip_contact(cell, mid_p, P_BOTTOM, P_BOTTOM + 0.4)
    link(cell, mid_n, first_n.diffusion.y1 - 0.4, TRACKS["enb"] + 0.1)
    link(cell, mid_p, P_BOTTOM - 0.35, P_BOTTOM + 0.4)
    box(cell, "met1", mid_p - 0.13, P_BOTTOM - 0.35, mid_x + 0.13, P_BOTTOM - 0.15)
    link(cell, mid_x, TRACKS["enb"] - 0.1, P_BOTTOM - 0.15)
    link(cell, OUTPUT_X, output_n.diffusion.y0, output_p.diffusion.y1)

    # EN AND ENB ON LI
    # Both are static, and under the bottom plate li couples to it about a third as much as met2.
    enable_x = ENABLE_X + 0.33
    poly_contact(cell, enable_x, TRACKS["en"], ENABLE_X, across=True)
    poly_contact(cell, stub_n, TRACKS["en"], stub_n, across=True, metal=False)
    box(cell, "li", enable_x, TRACKS["en"] - 0.085, stub_n, TRACKS["en"] + 0.085)
    poly_contact(cell, clamp_x - 0.33, TRACKS["enb"], clamp_x, across=True, metal=False)
    poly_contact(cell, stub_p, TRACKS["gate"], stub_p, metal=False)
    box(cell, "li", enb_x - 0.085, TRACKS["enb"] - 0.085, stub_p + 0.085, TRACKS["enb"] + 0.085)
    box(cell, "li", stub_p - 0.085, TRACKS["enb"], stub_p + 0.085, TRACKS["gate"])

    # en leaves on met2 along the vss rail to the axis, where it meets the mirrored copy's.
    pad = Rect(enable_x - 0.16, TRACKS["en"] - 0.145, enable_x + 0.16, TRACKS["en"] + 0.145)
    via_cuts(cell, "met1", pad)
    enable = box(cell, "met2", pad.x0, EN_BUS[0], 0, EN_BUS[1])
    box(cell, "met2", pad.x0, enable.y0, pad.x1, pad.y1)

    # mid to the output inverter
    box(cell, "met1", MID_X - 0.13, TRACKS["enb"] - 0.1, mid_x + 0.13, TRACKS["enb"] + 0.1)
    output_pad = poly_contact(cell, fingers_p[0] - PAIR / 2 - 0.3, joint + 0.135, fingers_p[0])
    box(cell, "met1", mid_x, output_pad.y0, output_pad.x1, output_pad.y1)

    # COUPLING CAP AND GATE NODE
    # The bottom plate drops to the shared strip of the clamp and the pass gates just below the
    # capm, and reaches the first inverter through a met3 tab, so the gate node runs beside no track.
    plate_x = SPINE[1] + MIM_PLATE
    capm, top = mim(cell, plate_x, MIM_BOTTOM + MIM_PLATE, MIM)
    box(cell, "met4", SPINE[1], top.y0, top.x0, top.y1)
    strap(cell, "met1", (GATE_X - 0.185, capm.y0 - 0.435, GATE_X + 0.185, capm.y0 - 0.065), to="met3")
    first_x = FIRST_X - 0.4
    poly_contact(cell, first_x, TRACKS["gate"], FIRST_X)
    stack = strap(cell, "met1", (first_x - 0.185, TRACKS["gate"] - 0.185, first_x + 0.185, TRACKS["gate"] + 0.185),
                  to="met3")
    box(cell, "met3", capm.x1, stack.y0, stack.x1, stack.y1)

    # SPINE AND PORTS
    box(cell, "met4", SPINE[0], 0, SPINE[1], height)
    port(cell, "met4", "in", sum(SPINE) / 2, height / 2)
    port(cell, "met1", "out", OUTPUT_X, joint + 0.135)
    port(cell, "met2", "en", -1.0, (enable.y0 + enable.y1) / 2)
    port(cell, "met1", "vdd", -1.0, (vdd.y0 + vdd.y1) / 2)
    port(cell, "met1", "vss", -1.0, (vss.y0 + vss.y1) / 2)
    return cell


if __name__ == "__main__":
    sys.exit(write(vco_buffer))
