import argparse
import math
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


def between(x0, x1, y0, y1):
    """A rectangle from x0 to x1 in either order."""
    return Rect(min(x0, x1), y0, max(x0, x1), y1)


# SHARED SIZES
LENGTH = 0.15  # shortest channel of the 1.8 V devices
TANK = 2.0  # met4 tank landing, 30 mA rms at 90 C by the technology LEF, three times the tank's 9 mA


# GDS OUT

def write(draw, argv=None):
    """Write the cell that draw() returns, with every cell it places, to OUTPUT/NAME.gds."""
    parser = argparse.ArgumentParser(description=f"Write {draw.__name__}.gds.")
    parser.add_argument("--output", type=Path, default=Path("build/gds"), help="folder for the GDS")
    args = parser.parse_args(argv)

    args.output.mkdir(parents=True, exist_ok=True)
    cell = draw()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = args.output / f"{cell.name}.gds"
    library.write_gds(path)
    print(f"wrote {path}")
    return 0
