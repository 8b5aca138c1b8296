import sys
from pathlib import Path

import gdstk

import bias_parts
import draw
from draw import (ACTIV, CONT, LABEL, METAL1, METAL2, METAL3, METAL4, POLY, PSD, VIA1, VIA2, contacts,
                  nofill, rect, ring, snap, square)
from sections import Row, bank, gm_pmos, mos, rail, via34, wells, write

CELL = "bias_core"
SUPPLIES = ("vdd", "vss")
TOP_PORTS = ["vbp", "vbp_rep", "vngm", "vngm_rep", "vcm", "vbt_test"]
LEFT_PORTS = ["code0", "code1", "code2", "code3", "code4", "test_en"]
BOTTOM_PORTS = ["iref", "vdd_test"]
TRACK_PITCH = 0.8  # Metal2 tracks above a row
TRUNK_PITCH = 0.8
ROW_GAP = 0.6  # ring to ring

# NETS of the flat extraction
X, Y, WA, WB = "xdac_x", "xdac_y", "xdac_wa", "xdac_wb"
Q, GP, GZ, GN, GZY = "xdac_q", "xdac_gp", "xdac_gz", "xdac_gn", "xdac_gzy"
VBL, VC, VBT = "xdac_vbl", "xdac_vc", "vbt"
D34, DDV, DQ, DTT = "xdac_d34", "xdac_ddv", "xdac_dq", "xdac_dtt"
BITS = [f"xdac_d{bit}" for bit in range(5)]
OM, SM, MZ = "xcmfb_om", "xcmfb_sm", "xcmfb_mz"
QUIET = {X, Y, WA, WB, Q, GP, GN, "vbp", "vbp_rep", "vcm", "vngm", "vngm_rep", OM}  # kept off each other

# UNIT ARRAY, vertical units (L along y) so that the Metal2 tracks of a row run over its gates
UNITS = {"iref": 43, D34: 34, BITS[0]: 1, BITS[1]: 2, BITS[2]: 4, BITS[3]: 8, BITS[4]: 16,
         DDV: 9, DQ: 9, VBL: 6, VBT: 11, DTT: 21}
UNIT_WIDTH = 2.0
UNIT_LENGTH = 16.0
UNIT_ACTIV = UNIT_LENGTH + 0.68
UNIT_PITCH = 2.8
ROW_PITCH = UNIT_ACTIV + 2.5  # dummy poly, ptap line, dummy poly
HALF_COLUMNS = 28  # active columns -28 to 28, rows -1 to 1, the dummy ring one further out
UNIT_TRACK_PITCH = 1.1
SPARES = 7  # dummies inside the 3 x 57 slots


def array_plan():
    """Net of each slot (column, row). Bit 0 takes the centre. Every other odd count takes a
    zero-sum triple (2a, 0), (-a, 1), (-a, -1) whose point image serves a second odd count; the
    rest are point-symmetric pairs dealt out along the columns by largest deficit, so that each
    net spreads over the whole width."""
    plan = {(0, 0): BITS[0]}
    for a, first, second in ((3, "iref", DTT), (7, DDV, DQ), (11, VBT, "spare")):
        for c, r in ((2 * a, 0), (-a, 1), (-a, -1)):
            plan[(c, r)] = first
            plan[(-c, -r)] = second
    counts = dict(UNITS, spare=SPARES)
    pairs = {net: (count - list(plan.values()).count(net)) // 2 for net, count in counts.items()}
    halves = sorted([(c, 1) for c in range(-HALF_COLUMNS, HALF_COLUMNS + 1)]
                    + [(c, 0) for c in range(1, HALF_COLUMNS + 1)])
    halves = [slot for slot in halves if slot not in plan]
    total = sum(pairs.values())
    if total != len(halves):
        raise ValueError(f"{total} pairs for {len(halves)} places")
    dealt = dict.fromkeys(pairs, 0)
    for k, (c, r) in enumerate(halves):
        net = max((net for net in pairs if dealt[net] < pairs[net]),
                  key=lambda net: (pairs[net] * (k + 1) / total - dealt[net], pairs[net]))
        dealt[net] += 1
        plan[(c, r)] = plan[(-c, -r)] = net
    for c in range(-HALF_COLUMNS - 1, HALF_COLUMNS + 2):
        for r in range(-2, 3):
            if abs(c) > HALF_COLUMNS or abs(r) > 1 or plan[(c, r)] == "spare":
                plan[(c, r)] = "vss"
    return plan


def unit_place(x0, y0, c, r):
    return snap(x0 + 0.9 + (c + HALF_COLUMNS + 1) * UNIT_PITCH), snap(y0 + 1.4 + (r + 2) * ROW_PITCH)


def jumper(x, y, track):
    rect(METAL1, x - 0.1, min(y, track), x + 0.1, max(y, track))
    square(METAL1, x, track, 0.29)
    square(VIA1, x, track, 0.19)


def unit(ux, uy, drain, tracks):
    """One 2/16 unit: source contacts at the bottom, drain at the top, the gate contacted beside
    the Activ; each goes by a Metal1 jumper to its track over the gate."""
    gate = "iref" if drain != "vss" else "vss"
    rect(ACTIV, ux, uy, ux + UNIT_WIDTH, uy + UNIT_ACTIV)
    rect(POLY, ux - 0.18, uy + 0.34, ux + UNIT_WIDTH + 0.18, uy + 0.34 + UNIT_LENGTH)
    rect(POLY, ux + 2.07, uy + 1.4, ux + 2.37, uy + 1.7)
    rect(CONT, ux + 2.14, uy + 1.47, ux + 2.3, uy + 1.63)
    for low in (uy, uy + UNIT_ACTIV - 0.3):
        contacts(ux, low, ux + UNIT_WIDTH, low + 0.3)
        rect(METAL1, ux + 0.15, low + 0.02, ux + 1.85, low + 0.28)
    jumper(ux + 0.4, uy + UNIT_ACTIV - 0.28, tracks[drain])
    jumper(ux + 1.6, uy + 0.02, tracks["vss"])
    rect(METAL1, ux + 2.14, min(uy + 1.42, tracks[gate]), ux + 2.3, max(uy + 1.68, tracks[gate]))
    square(METAL1, ux + 2.22, tracks[gate], 0.29)
    square(VIA1, ux + 2.22, tracks[gate], 0.19)


def unit_array(x0, y0, trunks):
    """The 164 units and their dummy ring inside one ptap ring, with a ptap line between unit
    rows for LU.b. Returns the outline and the trunk crossings of the tracks."""
    plan = array_plan()
    x1 = unit_place(x0, y0, HALF_COLUMNS + 1, 0)[0] + 3.0
    y1 = unit_place(x0, y0, 0, 2)[1] + UNIT_ACTIV + 1.4
    ring(x0, y0, x1, y1)
    crossings = []
    for r in range(-2, 3):
        uy = unit_place(x0, y0, 0, r)[1]

        # dummy poly lines at both Activ ends, tied to the ring on the left
        for low in (uy - 0.8, uy + UNIT_ACTIV + 0.3):
            rect(POLY, x0 + 0.6, low, x1 - 0.6, low + 0.5)
            rect(CONT, x0 + 0.67, low + 0.17, x0 + 0.83, low + 0.33)
            rect(METAL1, x0 + 0.1, low + 0.12, x0 + 0.88, low + 0.38)
        if r > -2:
            rect(ACTIV, x0, uy - 1.4, x1, uy - 1.1)
            rect(METAL1, x0, uy - 1.4, x1, uy - 1.1)
            contacts(x0 + 0.3, uy - 1.4, x1 - 0.3, uy - 1.1)
            rect(PSD, x0 - 0.03, uy - 1.43, x1 + 0.03, uy - 1.07)

        # TRACKS, vss first over the sources, then iref beside the gate contacts
        names = ["vss"] if abs(r) == 2 else ["vss", "iref"] + [net for net in UNITS if net != "iref"]
        tracks = {net: snap(uy + 1.0 + n * UNIT_TRACK_PITCH) for n, net in enumerate(names)}
        for c in range(-HALF_COLUMNS - 1, HALF_COLUMNS + 2):
            unit(*unit_place(x0, y0, c, r), plan[(c, r)], tracks)
        # every track spans the whole row, even where its net has no unit in it, so that each unit
        # has the same metal above its gate
        for net, y in tracks.items():
            if net == "vss":
                left = x0
                for x in (x0 + 0.15, x1 - 0.15):
                    square(VIA1, x, y, 0.19)
                    square(METAL1, x, y, 0.29)
            else:
                left = unit_place(x0, y0, -HALF_COLUMNS, r)[0] + 0.15
            right = max([x for x, name in trunks if name == net] + [x1 - 0.15]) + 0.25
            rect(METAL2, left, y - 0.15, right, y + 0.15)
            crossings += [(x, y) for x, name in trunks if name == net]
    device_bands.append((x0, y0, x1, y1))
    return (x0, y0, x1, y1), plan, crossings


def centroids(plan, x0, y0):
    offsets = {}
    for net in UNITS:
        places = [unit_place(x0, y0, c, r) for (c, r), name in plan.items() if name == net]
        middle = unit_place(x0, y0, 0, 0)
        offsets[net] = (sum(x for x, _ in places) / len(places) - middle[0],
                        sum(y for _, y in places) / len(places) - middle[1], len(places))
    return offsets


# ROWS

def switches(row):
    """DAC switches at 0.5 um a unit with the steering PMOS of each bit, the test and dV switches.
    The switches on x and q come last and together, under their trunks, so that their tracks
    stay short."""
    mos(row, "p", 0.5, 0.5, ["vbt_test", "vdd_test"], ["vbt_test"], well="vdd_test")  # xmtp
    row.x += 0.6
    mos(row, "n", 4.0, 0.5, ["vbt_test", DTT], ["test_en"])  # xmst
    row.x += 0.6
    mos(row, "n", 4.5, 0.5, [WA, DDV], ["vdd"])  # xmsdv
    row.x += 0.6
    for bit in reversed(range(5)):
        row.x += 0.7  # NW.b between wells of one net
        mos(row, "p", 0.5, 1.0, [BITS[bit], "vdd"], [f"code{bit}"], well="vdd")
    row.x += 0.6
    mos(row, "n", 4.0, 0.5, [BITS[4], X, BITS[4]], ["code4"] * 2)  # xms4
    for bit, width in reversed(list(enumerate((0.5, 1.0, 2.0, 4.0)))):
        row.x += 0.6
        mos(row, "n", width, 0.5, [X, BITS[bit]], [f"code{bit}"])
    row.x += 0.6
    mos(row, "n", 4.25, 0.5, [X, D34, X, D34, X], ["vdd"] * 4)  # xms34
    row.x += 0.6
    mos(row, "n", 4.5, 0.5, [DQ, Q], ["vdd"])  # xmsq
    row.x += 0.5


def replica(row, upper):
    """Replica pair and dummies as a gm_cell input at 4 fingers, wells wa, wb below and wb, wa above."""
    if upper:
        gm_pmos(row, [(WB, Y, X, True), (WA, X, Y, True)], 4, gate="vbp_rep")
    else:
        gm_pmos(row, [(WA, X, Y, False), (WB, Y, X, False)], 4, gate="vbp_rep")


def pmos_diode(row, drain, well):
    """A diode drawn as one error_amp input (two 5 um fingers of L 4 um, own well, vdd rail)."""
    first = row.x
    row.x += 0.5
    mos(row, "p", 5.0, 4.0, ["vdd", drain, "vdd"], [drain, drain], well=well, rail="vdd")
    row.x += 1.8
    rail(row, first, row.x - 1.3)


def source_row(row):
    """dV source pair, wb at both ends and q in the middle, where its track is shortest, in one
    well on vcm. Its dummy poly is short, so that the middle of the 34 um Activ stays within 20 um
    of a well tap (LU.a)."""
    first = row.x
    row.x += 0.5
    mos(row, "p", 4.0, 8.0, [WB, "vdd", Q, "vdd", WB], [GP] * 4, well="vcm", rail="vdd",
        dummy=1.0)  # xmps, xmpq
    row.x += 1.8
    rail(row, first, row.x - 1.3)


def error_amp(prefix, inp, inn, out, vbt):
    return lambda row: bias_parts.error_amp(row, prefix, inp, inn, out, vbt)


def resistor(a, b, length, bars, kind):
    return lambda row: bias_parts.resistor(row, a, b, length, bars, kind)


def pair(first, second, length, bars, kind):
    return lambda row: bias_parts.resistor_pair(row, first, second, length, bars, kind)


# FLOOR PLAN, rows bottom up. The left rows stand on the unit array and end at the left trunk
# group; the right rows run their tracks left to the right group and hold the lock's loop rows at
# the top, level with the switch row, so that x and y need no long trunks.
LEFT_ROWS = [
    [switches],
    [pair((WB, "vcm"), ("vcm", WA), 617.6, 4, "rppd")],
]
RIGHT_ROWS = [
    [resistor(MZ, OM, 385.0, 4, "rppd")],
    [pair(("vdd", "vcm"), ("vcm", "vss"), 368.0, 4, "rhigh"), resistor(SM, "vss", 187.0, 4, "rppd")],
    [lambda row: bias_parts.master_replica(row, "xcmfb", "vbp_rep", "vngm_rep", "vcm"),
     error_amp("xcmfb_xea", OM, "vcm", "vngm", VBT), lambda row: pmos_diode(row, VBT, "vcm")],  # xmtd
    [source_row, resistor(GP, GZ, 200.0, 4, "rhigh"), resistor("vbp", VC, 200.0, 4, "rppd")],
    [lambda row: replica(row, False), error_amp("xdac_xeaq", Q, WA, GP, VBL)],
    [lambda row: replica(row, True), error_amp("xdac_xeay", Y, WA, GN, VBL)],
    [lambda row: mos(row, "n", 5.0, 16.0, [Y, "vss", X, "vss", Y], [GN] * 4, dummy=2.0),  # xmnb, xmnx
     resistor(GN, GZY, 60.0, 1, "rhigh")],
    [error_amp("xdac_xealock", X, WA, "vbp", VBL), lambda row: pmos_diode(row, VBL, WA)],  # xmld
]
LOW_TRACKS = [X, Y, Q, GP, GN, OM]  # nearest the devices, for the shortest strips

# capacitors over the unit array: (x, y) from the array's corner, width, top plate, bottom plate
# the lock's compensation caps sit high, so that the trunks of q and y stay near their rows
CAPS = [((2.0, 14.0), 70.0, VC, "vdd"),  # xcc
        ((78.0, 14.0), 32.0, "vngm_rep", MZ),  # xcm
        ((113.0, 14.0), 20.0, "vcm", "vss"),  # xcd
        ((78.0, 61.0), 25.0, GZ, Q),  # xccq
        ((108.0, 61.0), 25.0, GZY, Y)]  # xccy
HIGH = 61.0  # the band whose plates land above it
LANDING_RIGHT = {Q, Y}  # bottom plates that land on the side facing the trunks
CAPS_RIGHT = 135.0  # right end of the capacitors' plates and landings
BRIDGE_LEVEL = 12.0  # Metal4 bridges between the trunk groups stay above the landings

# Activ.nofill and GatPoly.nofill of the device bands go in last, so that they keep off the trunks
# and routes that pass over the bands; Magic would otherwise drop those wires' substrate capacitance.
device_bands = []


def build_row(parts, row):
    for n, part in enumerate(parts):
        if n:
            row.x += 1.0
        part(row)


def dry_run(rows):
    """Nets and width of each row, drawn into a scratch cell."""
    kept = draw.cell
    draw.cell = gdstk.Cell("scratch")
    found = []
    for parts in rows:
        row = Row(0.0, 0.0)
        build_row(parts, row)
        found.append(({net for _, _, net in row.strips}, row.x))
    draw.cell = kept
    wells.clear()
    return found


def place_rows(rows, x0, y, trunks, extra=None, end=None):
    """Rows stacked from y, each in its own ptap ring from x0, with their tracks taken on to the
    trunks. A row narrower than the room up to end is moved right to end there. extra holds
    (x, net) ends of tracks that leave the block on its left edge, labelled there. Returns the
    top and the trunk crossings."""
    crossings = []
    widths = [width for _, width in dry_run(rows)]
    for parts, width in zip(rows, widths):
        shift = max(0.0, snap(end - x0 - 2.0 - width)) if end is not None else 0.0
        row = Row(y + 1.8, x0 + 1.0 + shift)
        build_row(parts, row)
        nets = {net for _, _, net in row.strips}
        low = [net for net in LOW_TRACKS if net in nets]
        order = [slot for net in low for slot in (net, None)] or ["vss"]
        order += sorted(nets - set(SUPPLIES) - set(low)) + ["vdd", "vss"]
        top, found = bank(row, order, trunks + (extra or []), (x0 + 0.15, row.x + 0.85), pitch=TRACK_PITCH)
        crossings += found
        for x, net in extra or []:
            if net in nets:
                level = round((row.top + 1.0 + order.index(net) * TRACK_PITCH) / 0.01) * 0.01
                draw.cell.add(gdstk.Label(net, (x0 + 0.15, level), layer=METAL2[0], texttype=LABEL))
        ring(x0, y, row.x + 1.0, top + 0.8)
        nofill(x0, y, row.x + 1.0, top + 0.8)
        device_bands.append((x0 + 0.3, y + 0.3, row.x + 0.7, row.top + 0.3))
        y = top + 0.8 + ROW_GAP
    return y - ROW_GAP, crossings


def trunk_group(x0, nets, mirrored=False):
    """Metal3 trunk places from x0 rightwards, in threes between supplies; the loop and well
    nodes take the outer places of a three, so that each has a supply on one side. The lock's
    nodes come first, at the side that faces the other group, which is the right one if mirrored."""
    signals = sorted(nets - set(SUPPLIES))
    outer = [net for net in LOW_TRACKS if net in signals]
    outer += [net for net in signals if net in QUIET and net not in outer]
    inner = [net for net in signals if net not in QUIET]
    names = ["vss", "vdd"]
    while outer or inner:
        for source in ((outer, inner), (inner, outer), (outer, inner)):
            if source[0] or source[1]:
                names.append((source[0] or source[1]).pop(0))
        names.append("vss" if names.count("vss") <= names.count("vdd") else "vdd")
    names.append("vss" if names[-1] == "vdd" else "vdd")

    # a free place each side of the lock's nodes
    spaced = []
    for n, net in enumerate(names):
        spaced.append(net)
        if n + 1 < len(names) and (net in LOW_TRACKS or names[n + 1] in LOW_TRACKS):
            spaced.append(None)
    if mirrored:
        spaced.reverse()
    return [(snap(x0 + n * TRUNK_PITCH), net) for n, net in enumerate(spaced) if net]


def bias_core():
    draw.cell = gdstk.Cell("scratch")
    wells.clear()
    left_rows, right_rows = dry_run(LEFT_ROWS), dry_run(RIGHT_ROWS)

    # TRUNK GROUPS, one over the array's right end for the array and the left rows, one over the
    # left end of the right rows; a net with a trunk in both is bridged on Metal4
    left_nets = set(UNITS) | {"vss"}
    for nets, _ in left_rows:
        left_nets |= nets
    right_nets = set()
    for nets, _ in right_rows:
        right_nets |= nets
    counts = {}
    for nets in [set(UNITS)] + [nets for nets, _ in left_rows + right_rows]:
        for net in nets:
            counts[net] = counts.get(net, 0) + 1

    def needed(nets):
        return {net for net in nets
                if net not in LEFT_PORTS and (counts[net] > 1 or net in SUPPLIES or net in TOP_PORTS
                                              or net in BOTTOM_PORTS or net in left_nets & right_nets)}

    left_trunked = needed(left_nets)
    right_trunked = needed(right_nets)
    right_trunked |= {net for _, _, top, bottom in CAPS for net in (top, bottom)} - left_trunked
    array_x1 = unit_place(0.0, 0.0, HALF_COLUMNS + 1, 0)[0] + 3.0
    width = trunk_group(0.0, left_trunked)[-1][0]
    left_trunks = trunk_group(array_x1 - 0.5 - width, left_trunked, mirrored=True)
    if left_trunks[0][0] < CAPS_RIGHT:
        raise ValueError(f"the left trunks reach x = {left_trunks[0][0]}, into the capacitors")
    right_x0 = snap(array_x1 + 1.2)
    right_trunks = trunk_group(right_x0 + 1.5, right_trunked)
    device_bands.clear()
    draw.cell = gdstk.Cell(CELL)
    extents = {}  # trunk x: levels it must reach

    def reach(x, level):
        extents.setdefault(snap(x), []).append(level)

    # UNIT ARRAY and the rows above it; the code and test_en tracks run out to the left edge
    outline, plan, vias = unit_array(0.0, 0.0, left_trunks)
    edge = [(0.25, net) for net in LEFT_PORTS]
    left_top, found = place_rows(LEFT_ROWS, 0.0, outline[3] + ROW_GAP, left_trunks, edge,
                                 end=outline[2])
    vias += [(x, y) for x, y in found if x != 0.25]

    # RIGHT ROWS
    right_top, found = place_rows(RIGHT_ROWS, right_x0, 0.0, right_trunks)
    vias += found
    top = snap(max(left_top, right_top))

    # CAPACITORS over the array, each plate on Metal4 to its trunk, routed beside the caps of its
    # own band; the leftmost landing of a band takes the level farthest from the caps, so that no
    # route crosses another's drop
    bands = {}
    for (x, y), size, top_plate, bottom_plate in CAPS:
        points = bias_parts.capacitor(x, y, size, size, top_plate, bottom_plate,
                                      bottom_right=bottom_plate in LANDING_RIGHT, above=y == HIGH)
        bands.setdefault(y, []).extend((point, net) for net, point in points.items())
    taken = []
    for band_y, band in bands.items():
        band.sort()
        lowest = min(y for (_, y), _ in band)
        for n, ((x, y), net) in enumerate(band):
            level = snap(lowest - 1.2 - (len(band) - 1 - n) * 1.0)
            if band_y == HIGH:
                level = snap(lowest + 1.2 + (len(band) - 1 - n) * 1.0)
            trunk = min((tx for tx, name in left_trunks + right_trunks if name == net),
                        key=lambda tx: abs(tx - x))
            rect(METAL4, x - 0.2, level - 0.2, x + 0.2, y + 0.2)
            rect(METAL4, x - 0.2, level - 0.2, trunk + 0.2, level + 0.2)
            via34(trunk, level)
            reach(trunk, level)
            taken += [level, y]

    # BRIDGES between the groups on Metal4, each at the level that keeps its two trunks shortest
    for x, y in vias:
        square(VIA2, x, y, 0.19)
        reach(x, y)
    shared = sorted({net for _, net in left_trunks} & {net for _, net in right_trunks})

    def cost(net, a, b, level):
        """Metal3 length of both trunks with the bridge at level."""
        total = 0.0
        for x in (a, b):
            levels = extents.get(snap(x), []) + [level]
            levels += [0.0] if net in BOTTOM_PORTS else []
            levels += [top] if net in TOP_PORTS else []
            total += max(levels) - min(levels)
        return total

    plans = []
    for net in shared:
        a = max(x for x, name in left_trunks if name == net)
        b = min(x for x, name in right_trunks if name == net)
        ends = extents.get(snap(a), []) + extents.get(snap(b), [])
        steps = int((max(ends) - min(ends)) / 0.5) + 42
        candidates = [snap(min(ends) - 10.0 + k * 0.5) for k in range(steps)]
        candidates = [level for level in candidates if BRIDGE_LEVEL < level < top - 1.0]
        plans.append((min(cost(net, a, b, level) for level in candidates), net, a, b, candidates))
    for _, net, a, b, candidates in sorted(plans):
        free = [level for level in candidates if all(abs(level - other) >= 1.0 for other in taken)]
        level = min(free, key=lambda level: (cost(net, a, b, level), level))
        taken.append(level)
        rect(METAL4, a - 0.2, level - 0.2, b + 0.2, level + 0.2)
        for x in (a, b):
            via34(x, level)
            reach(x, level)

    # TRUNKS, the ports out to the edges
    labelled = set()
    for x, net in left_trunks + right_trunks:
        if x not in extents:
            continue
        low, high = min(extents[x]) - 0.2, max(extents[x]) + 0.2
        if net in SUPPLIES or net in BOTTOM_PORTS:
            low = 0.0
        if net in SUPPLIES or net in TOP_PORTS:
            high = top
        rect(METAL3, x - 0.18, low, x + 0.18, high)
        if net in labelled:
            continue
        ends = [0.2] if net in SUPPLIES or net in BOTTOM_PORTS else []
        ends += [top - 0.2] if net in SUPPLIES or net in TOP_PORTS else []
        for y in ends:
            draw.cell.add(gdstk.Label(net, (x, y), layer=METAL3[0], texttype=LABEL))
        if ends:
            labelled.add(net)
    nofill(left_trunks[0][0] - 0.5, 0.0, right_trunks[-1][0] + 0.5, top)
    for band in device_bands:
        nofill(*band, devices=True)
    return draw.cell, plan


def main(argv):
    cell, plan = bias_core()
    write(cell, Path(argv[1] if len(argv) > 1 else f"build/gds/{CELL}.gds"))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{CELL}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    for net, (dx, dy, count) in centroids(plan, 0.0, 0.0).items():
        print(f"  {net:12s} {count:3d} units, centroid offset {dx:+.3f} {dy:+.3f} um")


if __name__ == "__main__":
    main(sys.argv)
