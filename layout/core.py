import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import gdstk

GRID = 0.005  # um

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ("li", "met1", "met2", "met3", "met4")

# Cut between each metal and the next: size, spacing, enclosure on every side, enclosure
# on one of two adjacent sides (the larger of the two metals' rules).
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.03, 0.06),
    "met1": ("via", 0.15, 0.17, 0.055, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.065, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.065, 0.09),
}

# DEVICES
class Device(NamedTuple):
    implant: str
    tap_implant: str
    well: str | None
    threshold: str | None


DEVICES = {
    "nfet_01v8": Device("nsdm", "psdm", None, None),
    "nfet_01v8_lvt": Device("nsdm", "psdm", None, "lvtn"),
    "pfet_01v8": Device("psdm", "nsdm", "nwell", None),
    "pfet_01v8_lvt": Device("psdm", "nsdm", "nwell", "lvtn"),
}

# MOSFET ROW RULES
CONTACTED = 0.33  # diffusion between two gates, licon and its spacing to both
LICON = 0.17
ENDCAP = 0.13  # poly past the diffusion at an end without contact
BAR_GAP = 0.155  # diffusion to the poly bar, so its licons clear a pfet's psdm by 0.235 (licon.9)
BAR = 0.33
POLY_SPACE = 0.21
IMPLANT = 0.125
THRESHOLD = 0.18
WELL = 0.3
TAP = 0.41  # tap strip, 0.12 around its licons
RAIL = 0.6  # met1 over a tap strip


class Rect(NamedTuple):
    x0: float
    y0: float
    x1: float
    y1: float

    def overlap(self, other):
        x0, y0 = max(self.x0, other.x0), max(self.y0, other.y0)
        x1, y1 = min(self.x1, other.x1), min(self.y1, other.y1)
        return Rect(x0, y0, x1, y1) if x0 < x1 and y0 < y1 else None


class Bar(NamedTuple):
    letter: str  # the device of the fingers that it joins
    x: float  # centre, where its met1 pad sits
    pad: Rect  # met1 pad, None on a dummy


class Row(NamedTuple):
    strips: list  # x of every source and drain strip, left to right
    sides: list  # the (letter, group) fingers either side of each strip, None past an end
    diffusion: Rect
    bars: dict  # "top" and "bottom" bars
    rails: dict  # met1 over the tap strip at each end that has one


# DRAWING HELPERS

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer]))
    return Rect(snap(x0), snap(y0), snap(x1), snap(y1))


def cuts(cell, layer, area, size, space, margin=(0.0, 0.0)):
    """Fill an area with a centred array of square cuts, kept margin (x, y) inside its edges."""
    pitch = size + space
    x0, y0, x1, y1 = area.x0 + margin[0], area.y0 + margin[1], area.x1 - margin[0], area.y1 - margin[1]
    columns = math.floor((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = math.floor((y1 - y0 - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in {area}")
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)


def via_cuts(cell, metal, area):
    """Cuts from metal to the metal above, with the larger enclosure across the narrower side."""
    layer, size, space, enclosure, one_side = CUTS[metal]
    width, height = area.x1 - area.x0, area.y1 - area.y0
    roomy = size + 2 * one_side - 1e-6
    if width >= roomy and height >= roomy:
        margin = (one_side, one_side)
    elif width < height:
        margin = (enclosure, one_side)
    else:
        margin = (one_side, enclosure)
    cuts(cell, layer, area, size, space, margin)


def strap(cell, metal, area, to=None, at=None):
    """A wire on one metal, with the via stack to another metal over `at` (default: all of it)."""
    area = box(cell, metal, *area)
    if to is not None:
        stack = Rect(*(at or area))
        low, high = sorted((METALS.index(metal), METALS.index(to)))
        for lower, upper in zip(METALS[low:high], METALS[low + 1:high + 1]):
            box(cell, lower, *stack)
            box(cell, upper, *stack)
            via_cuts(cell, lower, stack)
    return area


def port(cell, metal, text, x, y):
    layer, texttype = LABELS[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


# MOSFET ROW

def strip_contact(cell, x, y0, y1):
    """met1 over a source or drain strip from y0 to y1, with its mcons."""
    cuts(cell, "mcon", Rect(x - LICON / 2, y0, x + LICON / 2, y1), LICON, 0.19, (0, 0.06))
    return box(cell, "met1", x - 0.13, y0, x + 0.13, y1)


def fingers_of(order):
    """Split a finger order such as '. AA BB .' into (letter, group) per finger.

    Letters in one word share a gate bar, and every '.' is a dummy of its own.
    """
    fingers = []
    for group, word in enumerate(order.split()):
        if len(set(word)) != 1:
            raise ValueError(f"gate group '{word}' mixes devices")
        for index, letter in enumerate(word):
            fingers.append((letter, (group, index) if letter == "." else (group, 0)))
    return fingers


def mos_row(cell, kind, width, length, order, x, y, gates=("top",), tap=None, strip_metal=True):
    """Draw a row of fingers centred on x with its diffusion starting at y.

    gates names the ends whose poly is contacted. tap maps an end to a gap: a tap strip of the
    body's polarity that far past that end of the diffusion, with a met1 rail over it.
    A dummy's gate is tied by li to its outer diffusion. With strip_metal false the source and
    drain strips stop at li, and the caller puts met1 only where it needs it (strip_contact).
    """
    device = DEVICES[kind]
    fingers = fingers_of(order)
    count = len(fingers)
    pitch = length + CONTACTED
    strips = [snap(x - count * pitch / 2 + index * pitch) for index in range(count + 1)]
    half = CONTACTED / 2
    top = y + width
    diffusion = box(cell, "diff", strips[0] - half, y, strips[-1] + half, top)
    box(cell, device.implant, diffusion.x0 - IMPLANT, y - IMPLANT, diffusion.x1 + IMPLANT, top + IMPLANT)
    if device.threshold:
        box(cell, device.threshold, diffusion.x0 - THRESHOLD, y - THRESHOLD,
            diffusion.x1 + THRESHOLD, top + THRESHOLD)

    # source and drain strips
    for strip in strips:
        column = Rect(strip - LICON / 2, y, strip + LICON / 2, top)
        cuts(cell, "licon", column, LICON, LICON, (0, 0.08))
        box(cell, "li", *column)
        if strip_metal:
            strip_contact(cell, strip, y, top)

    # gates and their bars
    bottom_end = y - (BAR_GAP if "bottom" in gates else ENDCAP)
    top_end = top + (BAR_GAP if "top" in gates else ENDCAP)
    for index in range(count):
        box(cell, "poly", strips[index] + half, bottom_end, strips[index + 1] - half, top_end)
    bars = {}
    for end in gates:
        bar_y = top + BAR_GAP if end == "top" else y - BAR_GAP - BAR
        contact = Rect(diffusion.x0, bar_y + 0.08, diffusion.x1, bar_y + 0.08 + LICON)
        box(cell, "npc", diffusion.x0, contact.y0 - 0.1, diffusion.x1, contact.y1 + 0.1)
        bars[end] = []
        start = 0
        previous = None
        while start < count:
            stop = start + 1
            while stop < count and fingers[stop] == fingers[start]:
                stop += 1
            letter = fingers[start][0]
            left, right = strips[start] + half, strips[stop] - half
            centre = (left + right) / 2
            left, right = min(left, centre - BAR / 2), max(right, centre + BAR / 2)
            if previous is not None and left - previous < POLY_SPACE - 1e-6:
                raise ValueError(f"gate bars at {end} {left - previous:.3f} um apart, poly needs {POLY_SPACE}: "
                                 "join the groups, or put a dummy or a longer group between them")
            previous = right
            box(cell, "poly", left, bar_y, right, bar_y + BAR)
            cuts(cell, "licon", Rect(left, contact.y0, right, contact.y1), LICON, LICON, (0.06, 0))
            licons = math.floor((right - left - 0.12 - LICON) / (2 * LICON) + 1e-6) + 1
            reach = ((licons - 1) * 2 * LICON + LICON) / 2 + 0.08
            box(cell, "li", centre - reach, contact.y0, centre + reach, contact.y1)
            pad = None
            if letter == ".":
                # tie to the outer diffusion
                outer = start if start == 0 or fingers[start - 1][0] == "." else stop
                box(cell, "li", strips[outer] - LICON / 2, min(contact.y0, top), strips[outer] + LICON / 2,
                    max(contact.y1, y))
                box(cell, "li", min(strips[outer] - LICON / 2, centre), contact.y0,
                    max(strips[outer] + LICON / 2, centre), contact.y1)
            else:
                mcon = Rect(centre - LICON / 2, contact.y0, centre + LICON / 2, contact.y1)
                box(cell, "mcon", *mcon)
                pad = box(cell, "met1", mcon.x0 - 0.06, mcon.y0 - 0.06, mcon.x1 + 0.06, mcon.y1 + 0.06)
            bars[end].append(Bar(letter, snap(centre), pad))
            start = stop

    # tap strips and well
    rails = {}
    outline = diffusion
    for end, gap in (tap or {}).items():
        tap_y = top + gap if end == "top" else y - gap - TAP
        strip = box(cell, "tap", diffusion.x0, tap_y, diffusion.x1, tap_y + TAP)
        box(cell, device.tap_implant, strip.x0 - IMPLANT, strip.y0 - IMPLANT, strip.x1 + IMPLANT, strip.y1 + IMPLANT)
        cuts(cell, "licon", strip, LICON, LICON, (0.12, 0.12))
        box(cell, "li", *strip)
        cuts(cell, "mcon", strip, LICON, 0.19, (0.12, 0.12))
        middle = (strip.y0 + strip.y1) / 2
        rails[end] = box(cell, "met1", strip.x0, middle - RAIL / 2, strip.x1, middle + RAIL / 2)
        outline = Rect(outline.x0, min(outline.y0, strip.y0), outline.x1, max(outline.y1, strip.y1))
    if device.well:
        box(cell, device.well, outline.x0 - WELL, outline.y0 - WELL, outline.x1 + WELL, outline.y1 + WELL)

    sides = [(fingers[index - 1] if index > 0 else None, fingers[index] if index < count else None)
             for index in range(count + 1)]
    return Row(strips, sides, diffusion, bars, rails)


# MIM UNIT

MIM_PLATE = 0.2  # met3 bottom plate past the capm
MIM_CUTS = 0.3  # via3 inside the capm
MIM_TOP = 0.195  # met4 top plate inside the capm, just covering Magic's contacts grown from the via3


def mim(cell, x, y, size):
    """A cap_mim_m3_1 with its capm's lower left corner at (x, y). Returns the capm and the met4 top plate."""
    capm = box(cell, "capm", x, y, x + size, y + size)
    box(cell, "met3", x - MIM_PLATE, y - MIM_PLATE, x + size + MIM_PLATE, y + size + MIM_PLATE)
    cuts(cell, "via3", capm, 0.2, 0.2, (MIM_CUTS, MIM_CUTS))
    top = box(cell, "met4", x + MIM_TOP, y + MIM_TOP, x + size - MIM_TOP, y + size - MIM_TOP)
    return capm, top


# VCO_PAIR

# A and B fingers share drains in pairs, in ABBA and its mirror BAAB, so both devices have
# one centroid and the row maps A onto B about the cell's axis.
PAIR_ORDER = "ABBABAAB"
DRAINS = {"A": "tankp", "B": "tankn"}
GATES = {"A": "tankn", "B": "tankp"}
NMOS_WIDTH = 3.125  # 8 fingers, 25 um a side
PMOS_WIDTH = 3.75  # 40 fingers, 150 um a side
# A PMOS finger is 25 squares of 48 ohm poly. Contacted at both ends its distributed gate
# resistance is 48 * 25 / 12 = 100 ohm, which with about 6 fF of gate gives 0.6 ps, 0.15% of
# the 410 ps period at 2.44 GHz.
LENGTH = 0.15

# The tank's circulating current flows between the coils and the capacitors. The pair's
# drains carry only the commutated 0.45 mA tail current, so its wires are narrow and only the
# ports are wide.
BUS = 0.34  # met2 drain bus, twice the 0.16 um that 0.45 mA needs at 2.8 mA/um
WIRE = 0.26  # met2 links and crossings, which carry the same current
THIN = 0.14  # met2 to the gates, which carry only their own charge
PAD = Rect(-0.16, -0.145, 0.16, 0.145)  # via from a gate pad to met2, about its centre
STACK = Rect(-0.185, -0.165, 0.185, 0.165)  # via stack up to met3
TANK = 2.0  # met4 port landing, 30 mA rms at 90 C by the technology LEF, three times the tank's 9 mA
SUPPLY = 1.2  # met4 vdd strap
# Every source and drain strip has met1 along its whole width. With li alone the resistance
# extraction put about 100 ohm between each finger's drain and its bus.
EDGE_BAND = (0.05, 0.38)  # jumper landings, measured in from the diffusion's end
MIDDLE_BUS = 0.58  # bus, in from the diffusion's end


def pair_order(repeats):
    pairs = PAIR_ORDER * repeats
    return ". " + " ".join(letter * 2 for letter in pairs) + " ."


def side_nets(x):
    """Nets of (own, other) on the side of x: own is the one whose port is on that side."""
    return ("tankp", "tankn") if x < 0 else ("tankn", "tankp")


def drain_net(sides):
    """Net of a strip inside a pair of fingers, None for a source."""
    left, right = sides
    if left is None or left != right:
        return None
    return DRAINS[left[0]]


def centred(x, y, area=STACK):
    return Rect(x + area.x0, y + area.y0, x + area.x1, y + area.y1)


def middle_band(row):
    diffusion = row.diffusion
    return centred(0, (diffusion.y0 + diffusion.y1) / 2)[1::2]


def pad_stack(cell, bar, metal):
    area = centred(bar.x, (bar.pad.y0 + bar.pad.y1) / 2, STACK if metal == "met3" else PAD)
    strap(cell, "met1", area, to=metal)
    return area


def plan_columns(row, pads, reserved, directs=0):
    """Give every pad of one end and half a source strip to climb, and a jumper its drain.

    pads: (bar, net, jumps) from the axis outward. A stub may climb either beside its pad, a
    jumper only on the side of a neighbouring drain of its net. Two nets never share a strip,
    and reserved holds strips already taken. Up to directs stubs with no strip left may drop
    straight to their bus on met3 (column None). The outer choice is tried first, so mirrored
    halves get mirrored plans. Returns None where no plan exists.
    """
    if not pads:
        return []
    (bar, net, jumps), rest = pads[0], pads[1:]
    pitch = row.strips[1] - row.strips[0]
    nets = {round(strip, 3): drain_net(sides) for strip, sides in zip(row.strips, row.sides)}
    outward = -1 if bar.x < 0 else 1
    for direction in (outward, -outward):
        column = round(bar.x + direction * pitch, 3)
        target = round(bar.x + 2 * direction * pitch, 3)
        if abs(column) < pitch / 2 or nets.get(column, "drain") is not None:
            continue
        if jumps and nets.get(target) != net:
            continue
        if reserved.get(column, net) != net:
            continue
        plan = plan_columns(row, rest, {**reserved, column: net}, directs)
        if plan is not None:
            return [(bar, net, column, target if jumps else None)] + plan
    if not jumps and directs > 0:
        plan = plan_columns(row, rest, reserved, directs - 1)
        if plan is not None:
            return [(bar, net, None, None)] + plan
    return None


def route_row(cell, row, busses, reach, source_reach, gates, reserved=None):
    """Wire a row's drains to its met2 busses and its gate pads to their nets.

    busses maps "own" and "other" to y ranges. The busses run from 0.3 um off the axis to
    |x| = reach. A gate pad at the end nearer its net's bus is tied to that bus by a stub, and a
    pad at the far end is tied on met2 to a neighbouring drain of its net. Every stub and jumper
    climbs over a source strip beside its pad, so that neither passes over the other net.
    reserved maps |x| of source strips that links take to their end and net.
    """
    diffusion = row.diffusion
    lower = min(busses, key=lambda role: busses[role][0])
    for sign in (-1, 1):
        x0, x1 = sorted((sign * 0.3, sign * reach))
        for y0, y1 in busses.values():
            box(cell, "met2", x0, y0, x1, y1)

    # drains and sources
    for strip, sides in zip(row.strips, row.sides):
        net = drain_net(sides)
        if net is None:
            end = diffusion.y1 if source_reach > diffusion.y1 else diffusion.y0
            box(cell, "met1", strip - 0.13, min(end, source_reach), strip + 0.13, max(end, source_reach))
            continue
        y0, y1 = busses["own" if net == side_nets(strip)[0] else "other"]
        via_cuts(cell, "met1", Rect(strip - 0.13, y0, strip + 0.13, y1))

    # gate pads
    thin = THIN / 2
    for end, bars in row.bars.items():
        if end == "bottom":
            band = (diffusion.y0 + EDGE_BAND[0], diffusion.y0 + EDGE_BAND[1])
        else:
            band = (diffusion.y1 - EDGE_BAND[1], diffusion.y1 - EDGE_BAND[0])
        pads = []
        for bar in bars:
            if bar.pad is None:
                continue
            net = gates[bar.letter]
            role = "own" if net == side_nets(bar.x)[0] else "other"
            near = (role == lower) == (end == "bottom")
            pads.append((bar, net, not near))

        for sign in (-1, 1):
            side = sorted((pad for pad in pads if pad[0].x * sign > 0), key=lambda pad: abs(pad[0].x))
            taken = {sign * x: net for (at, x), net in (reserved or {}).items() if at == end}
            plan = next(filter(None, (plan_columns(row, side, taken, directs) for directs in range(len(side) + 1))),
                        None)
            if plan is None:
                raise ValueError(f"no column plan for the {end} pads of the row at y = {diffusion.y0}")
            for bar, net, column, target in plan:
                y0, y1 = busses["own" if net == side_nets(bar.x)[0] else "other"]
                if column is None:
                    stack = pad_stack(cell, bar, "met3")
                    landing = Rect(stack.x0, y0 - 0.03, stack.x1, y1 + 0.03)
                    box(cell, "met2", *landing)
                    box(cell, "met3", stack.x0, min(stack.y0, landing.y0), stack.x1, max(stack.y1, landing.y1))
                    via_cuts(cell, "met2", landing)
                    continue
                centre = pad_stack(cell, bar, "met2")
                centre = (centre.y0 + centre.y1) / 2
                box(cell, "met2", min(bar.x, column) - thin, centre - thin, max(bar.x, column) + thin, centre + thin)
                if target is not None:
                    y0, y1 = band
                    middle = (y0 + y1) / 2
                    box(cell, "met2", min(column, target) - thin, middle - thin, max(column, target) + thin,
                        middle + thin)
                    box(cell, "met2", target + PAD.x0, middle + PAD.y0, target + PAD.x1, middle + PAD.y1)
                    via_cuts(cell, "met1", Rect(target - 0.13, y0, target + 0.13, y1))
                    y0 = y1 = middle
                box(cell, "met2", column - thin, min(centre, y0), column + thin, max(centre, y1))


def axis_crossing(cell, low, high, middle, step):
    """Join the halves of both nets, whose busses swap between low and high at the axis.

    The net that is low on the left climbs along the axis on met2. The other comes down at
    x = -step and +step and crosses over it on met3 at middle.
    """
    half = WIRE / 2
    box(cell, "met2", -0.3, low[0], half, low[1])
    box(cell, "met2", -half, low[0], half, high[1])
    box(cell, "met2", -half, high[0], 0.3, high[1])
    for x, (y0, y1) in ((-step, high), (step, low)):
        box(cell, "met2", x - half, min(y0, middle[0]), x + half, max(y1, middle[1]))
        strap(cell, "met2", (x + STACK.x0, middle[0], x + STACK.x1, middle[1]), to="met3")
    box(cell, "met3", -step + STACK.x0, middle[0], step + STACK.x1, middle[1])


def vco_pair():
    cell = gdstk.Cell("vco_pair")
    pitch = LENGTH + CONTACTED

    # NMOS ROW
    nmos_y = 3.0
    nmos = mos_row(cell, "nfet_01v8_lvt", NMOS_WIDTH, LENGTH, pair_order(1), 0, nmos_y,
                   gates=("top", "bottom"), tap={"bottom": 1.7})
    top_n = nmos.diffusion.y1
    ntail = Rect(nmos.diffusion.x0, nmos_y - 1.45, nmos.diffusion.x1, nmos_y - 0.7)
    strap(cell, "met1", ntail, to="met2")
    link = round(4 * pitch, 3)
    nmos_busses = {"own": (top_n - MIDDLE_BUS - BUS, top_n - MIDDLE_BUS),
                   "other": (nmos_y + MIDDLE_BUS, nmos_y + MIDDLE_BUS + BUS)}
    route_row(cell, nmos, nmos_busses, reach=nmos.diffusion.x1, source_reach=ntail.y0, gates=GATES,
              reserved={("top", sign * link): side_nets(sign)[0] for sign in (-1, 1)})
    axis_crossing(cell, nmos_busses["other"], nmos_busses["own"], middle_band(nmos), 2 * pitch)

    # PMOS ROW
    pmos_y = top_n + 1.6
    pmos = mos_row(cell, "pfet_01v8", PMOS_WIDTH, LENGTH, pair_order(5), 0, pmos_y,
                   gates=("top", "bottom"), tap={"top": 1.6})
    top_p = pmos.diffusion.y1
    pmos_busses = {"own": (pmos_y + MIDDLE_BUS, pmos_y + MIDDLE_BUS + BUS),
                   "other": (top_p - MIDDLE_BUS - BUS, top_p - MIDDLE_BUS)}
    route_row(cell, pmos, pmos_busses, reach=pmos.diffusion.x1, source_reach=pmos.rails["top"].y1,
              gates=GATES, reserved={("bottom", sign * link): side_nets(sign)[0] for sign in (-1, 1)})
    axis_crossing(cell, pmos_busses["own"], pmos_busses["other"], middle_band(pmos), 2 * pitch)

    # LINKS AND PORTS
    # Each link climbs over the source strip between the two middle B or A groups of its half.
    for sign in (-1, 1):
        x = sign * link
        box(cell, "met2", x - WIRE / 2, nmos_busses["own"][0], x + WIRE / 2, pmos_busses["own"][1])
        y0, y1 = pmos_busses["own"]
        centre_x, centre_y = sign * (pmos.diffusion.x1 + 0.5 + TANK / 2), (y0 + y1) / 2
        x0, x1 = sorted((sign * pmos.diffusion.x1, centre_x))
        box(cell, "met2", x0, y0, x1, y1)
        strap(cell, "met4", centred(centre_x, centre_y, Rect(-TANK / 2, -TANK / 2, TANK / 2, TANK / 2)),
              to="met2", at=centred(centre_x, centre_y, Rect(-0.3, -0.3, 0.3, 0.3)))
        port(cell, "met4", side_nets(sign)[0], centre_x, centre_y)

    # SUPPLIES
    rail = pmos.rails["top"]
    strap(cell, "met4", (rail.x0, rail.y0, rail.x1, rail.y0 + SUPPLY), to="met1", at=rail)
    port(cell, "met4", "vdd", 0, rail.y0 + SUPPLY / 2)
    port(cell, "met2", "ntail", 0, (ntail.y0 + ntail.y1) / 2)
    port(cell, "met1", "vss", 0, (nmos.rails["bottom"].y0 + nmos.rails["bottom"].y1) / 2)
    return cell


# VCO_TAIL

# Each letter pair is one schematic finger of 20 um, drawn as two 10 um fingers about a shared
# drain. The four reference units sit symmetric about the centre among the 18 tail units, so
# both devices share one centroid and a gradient along the row does not move the 1:4.5 ratio.
TAIL_UNITS = 22
REFERENCE_UNITS = (4, 8, 13, 17)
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

    # PORTS
    port(cell, "met2", "ntail", 0, (ntail.y0 + ntail.y1) / 2)
    port(cell, "met2", "nbias", 0, (nbias.y0 + nbias.y1) / 2)
    port(cell, "met2", "en", switch_x, (enable.y0 + enable.y1) / 2)
    port(cell, "met2", "iref", switch_x, (iref.y0 + iref.y1) / 2)
    port(cell, "met1", "vss", 0, (vss.y0 + vss.y1) / 2)
    return cell


# VCO_BANK

UNIT_MIM = 4.0  # w = l of a switched unit, which the 15 fF step sets
FIXED_MIM = 1.0  # w = l of the fixed pair, trimmed on the extracted core to the kit's smallest MIM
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


def between(x0, x1, y0, y1):
    """A rectangle from x0 to x1 in either order."""
    return Rect(min(x0, x1), y0, max(x0, x1), y1)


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

    # TANK SPINES
    height = middle + FIXED_MIM / 2 + MIM_PLATE
    for sign, net in ((-1, "tankp"), (1, "tankn")):
        x0, x1 = sorted((sign * edge, sign * (edge + TANK)))
        box(cell, "met4", x0, 0, x1, height)
        port(cell, "met4", net, (x0 + x1) / 2, height - 1.0)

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
    return cell


# MAIN

CELLS = {"vco_pair": vco_pair, "vco_tail": vco_tail, "vco_bank": vco_bank}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/core.py", description="Write the core cells' GDS.")
    parser.add_argument("--output", type=Path, default=Path("build/gds"), help="folder for CELL.gds")
    args = parser.parse_args(argv)

    args.output.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(CELLS[name]())
        library.write_gds(args.output / f"{name}.gds")
        print(f"wrote {args.output / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
