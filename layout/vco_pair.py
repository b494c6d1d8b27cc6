import sys

import gdstk

from common import box, CONTACTED, LENGTH, mos_row, port, Rect, strap, TANK, via_cuts, write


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

# The tank's circulating current flows between the coils and the capacitors. The pair's
# drains carry only the commutated 0.45 mA tail current, so its wires are narrow and only the
# ports are wide.
BUS = 0.34  # met2 drain bus, twice the 0.16 um that 0.45 mA needs at 2.8 mA/um
WIRE = 0.26  # met2 links and crossings, which carry the same current
THIN = 0.14  # met2 to the gates, which carry only their own charge
PAD = Rect(-0.16, -0.145, 0.16, 0.145)  # via from a gate pad to met2, about its centre
STACK = Rect(-0.185, -0.165, 0.185, 0.165)  # via stack up to met3
SPINE = 10.2  # |x| of the tank spines' inner edge, as on the bank
TAB = 2.0  # met2 from the ntail strap to the cell's lower edge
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

    # LINKS
    # Each link climbs over the source strip between the two middle B or A groups of its half.
    for sign in (-1, 1):
        x = sign * link
        box(cell, "met2", x - WIRE / 2, nmos_busses["own"][0], x + WIRE / 2, pmos_busses["own"][1])

    # NTAIL TAB
    # The strap reaches the cell's lower edge, where the tail's own tab meets it.
    (_, bottom), (_, top) = cell.bounding_box()
    box(cell, "met2", -TAB / 2, bottom, TAB / 2, ntail.y1)

    # TANK SPINES
    # Each spine meets its own PMOS bus, and crosses the other one.
    for sign in (-1, 1):
        net = side_nets(sign)[0]
        x0, x1 = sorted((sign * SPINE, sign * (SPINE + TANK)))
        box(cell, "met4", x0, bottom, x1, top)
        y0, y1 = pmos_busses["own"]
        strap(cell, "met2", (x0, y0, x1, y1), to="met4")
        port(cell, "met4", net, (x0 + x1) / 2, (bottom + top) / 2)

    # SUPPLIES
    rail = pmos.rails["top"]
    port(cell, "met1", "vdd", 0, (rail.y0 + rail.y1) / 2)
    port(cell, "met2", "ntail", 0, (ntail.y0 + ntail.y1) / 2)
    port(cell, "met1", "vss", 0, (nmos.rails["bottom"].y0 + nmos.rails["bottom"].y1) / 2)
    return cell


if __name__ == "__main__":
    sys.exit(write(vco_pair))
