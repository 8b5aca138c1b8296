import itertools
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from cap_units import SECTIONS  # noqa: E402

import draw  # noqa: E402
from draw import (ACTIV, CONT, EXTBLOCK, LABEL, METAL1, METAL2, METAL3, METAL4, METAL5, MIM,  # noqa: E402
                  NWELL, POLY, POLYRES, PSD, SALBLOCK, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA1,
                  VIA2, VIA3, VIA4, VMIM, contacts, nofill, rect, ring, snap, square)

PORTS = ["inp", "inm", "outp", "outm", "vbp", "vngm", "vcm", "vdd", "vss"]
SUPPLIES = ("vdd", "vss")

WF = 4.69  # finger width of every gm_cell device, 4.6875 um on the 5 nm grid
LOAD_WIDTH = 3.045  # 0.65 wf
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.3
TRUNK_PITCH = 2.0
POLY_GAP = 0.3  # Activ end to dummy poly, dummy poly to well tap
CAP_UNIT = 6.495  # 64.3 fF, sized so that the nominal sample trims near code 14 at tt
CAP_PITCH = 8.05  # a bridge island keeps 0.24 um from the vss sheet (Mn.e) at 8.045 um
SHEET_MARGIN = 2.6  # room for the dummy ring's ties to the sheet
KMAX = 19  # unit columns of an array, ring excluded

# TRUNKS, x of each vertical Metal3 line; the left bundle holds the ports, the central bundle the
# node pairs with a supply line between any two signal lines
LEFT = ["vss", "vdd", "vbp", "vcm", "vngm", "vss", "inm", "vdd", "inp", "vss"]
CENTRE = ["ng1", "vss", "n1p", "vdd", "n1m", "vss", "outp", "vdd", "outm", "vss", "ng2"]

wells = []  # (net, x0, y0, x1, y1) of every n-well, for the well loads of the extracted netlist


def via34(x, y):
    square(VIA3, x, y, 0.19)
    square(METAL4, x, y, 0.4)
    square(METAL3, x, y, 0.4)


def down_from_top(x, y):
    """TopMetal2 down to a Metal3 pad."""
    square(TOPVIA2, x, y, 0.9)
    square(TOPMETAL1, x, y, 2.0)
    square(TOPVIA1, x, y, 0.42)
    square(METAL5, x, y, 0.8)
    square(VIA4, x, y, 0.19)
    via34(x, y)


class Row:
    """Devices side by side, each terminal taken up in Metal1 to a bank of Metal2 tracks."""

    def __init__(self, y, x=0.0):
        self.y = y
        self.x = x
        self.x0 = x
        self.top = y
        self.strips = []  # (x, y from, net)
        self.channel = None  # (left, right) kept free of devices for the central trunks
        self.split = None

    def skip(self):
        """The middle of the row, where the central trunks pass between its halves."""
        self.split = self.x
        if self.channel:
            self.x = max(self.x, self.channel[1])

    def strip(self, x, y, net):
        self.strips.append((snap(x), snap(y), net))

    def reach(self, y):
        self.top = max(self.top, y)


# DEVICES

def tap(row, width, net):
    rect(ACTIV, row.x, row.y, row.x + 0.3, row.y + width)
    contacts(row.x, row.y, row.x + 0.3, row.y + width)
    rect(METAL1, row.x + 0.07, row.y, row.x + 0.23, row.y + width)
    row.strip(row.x + 0.15, row.y, net)
    row.x += 0.3


def dummy_poly(row, width, length, tie):
    """A dummy poly line beside an Activ end, contacted at the gate height and taken to the supply
    that keeps it off. A floating line leaves a node that only the extraction's 1e15 Ohm holds,
    and every operating point of the macro then needs gmin stepping."""
    top = row.y + width + 0.18
    rect(POLY, row.x, row.y - 0.18, row.x + length, top + 0.3)
    middle = row.x + length / 2
    rect(CONT, middle - 0.08, top + 0.07, middle + 0.08, top + 0.23)
    rect(METAL1, middle - 0.08, top + 0.02, middle + 0.08, top + 0.28)
    row.strip(middle, top + 0.02, tie)
    row.x += length


def mos(row, kind, width, length, diffusions, gates, well=None, rail=None, dummy=None):
    """Fingers in one Activ between two dummy poly lines; diffusions and gates alternate, their nets
    left to right. A PMOS has its own n-well, tapped at both ends. Diffusions on the rail net go
    down to the row's rail instead of up."""
    y = row.y
    start = row.x
    if kind == "p":
        row.x += 0.31
        if well:
            tap(row, width, well)
            row.x += POLY_GAP
    tie = "vdd" if kind == "p" else "vss"
    dummy_poly(row, width, dummy or length, tie)
    row.x += POLY_GAP
    x0 = row.x
    pitch = length + 0.38
    end = x0 + len(gates) * pitch + 0.3
    rect(ACTIV, x0, y, end, y + width)
    bar = y + width + 0.18
    for n, net in enumerate(diffusions):
        left = x0 + 0.07 + n * pitch
        contacts(left - 0.07, y, left + 0.23, y + width)
        if net == rail:
            rect(METAL1, left, y - 0.9, left + 0.16, y + width)
        else:
            rect(METAL1, left, y, left + 0.16, y + width)
            row.strip(left + 0.08, y, net)
    first = 0
    for n in range(len(gates) + 1):
        if n == len(gates) or gates[n] != gates[first]:
            gate_x0 = x0 + 0.34 + first * pitch
            gate_x1 = x0 + 0.34 + (n - 1) * pitch + length
            for k in range(first, n):
                rect(POLY, x0 + 0.34 + k * pitch, y - 0.18, x0 + 0.34 + k * pitch + length, bar)
            rect(POLY, gate_x0, bar, gate_x1, bar + 0.3)
            middle = gate_x0 + length / 2
            rect(CONT, middle - 0.08, bar + 0.07, middle + 0.08, bar + 0.23)
            rect(METAL1, middle - 0.08, bar + 0.02, middle + 0.08, bar + 0.28)
            row.strip(middle, bar + 0.02, gates[first])
            first = n
    row.x = end + POLY_GAP
    dummy_poly(row, width, dummy or length, tie)
    if kind == "p":
        rect(PSD, x0 - POLY_GAP - (dummy or length) - 0.1, y - 0.3, row.x + 0.1, bar + 0.4)
        if well:
            row.x += POLY_GAP
            tap(row, width, well)
        row.x += 0.31
        rect(NWELL, start, y - 0.31, row.x, y + width + 0.31)
        wells.append((well, snap(start), snap(y - 0.31), snap(row.x), snap(y + width + 0.31)))
    row.reach(bar + 0.3)


def rail(row, x0, x1):
    """Metal1 under a PMOS row that takes every source to vdd, joined up at both ends."""
    rect(METAL1, x0, row.y - 1.2, x1, row.y - 0.9)
    for x in (x0, x1 - 0.16):
        rect(METAL1, x, row.y - 1.2, x + 0.16, row.y)
        row.strip(x + 0.08, row.y, "vdd")


def bar(x, y, length, dummy=False):
    """One horizontal rppd bar from x to x + length; a dummy is the same poly with no resistor
    marking, so that it is no device, contacted at its right head only."""
    rect(POLY, x - 0.43, y, x + length + 0.43, y + 0.5)
    rect(SALBLOCK, x, y - 0.2, x + length, y + 0.7)
    rect(PSD, x - 0.61, y - 0.18, x + length + 0.61, y + 0.68)
    if dummy:
        head = x + length + 0.2
        rect(CONT, head, y + 0.17, head + 0.16, y + 0.33)
        rect(METAL1, head - 0.07, y + 0.02, head + 0.23, y + 0.48)
        return
    rect(POLYRES, x, y, x + length, y + 0.5)
    rect(EXTBLOCK, x - 0.61, y - 0.18, x, y + 0.68)
    rect(EXTBLOCK, x, y - 0.2, x + length, y + 0.7)
    rect(EXTBLOCK, x + length, y - 0.18, x + length + 0.61, y + 0.68)
    for head in (x - 0.36, x + length + 0.2):
        rect(CONT, head, y + 0.17, head + 0.16, y + 0.33)
        rect(METAL1, head - 0.07, y + 0.02, head + 0.23, y + 0.48)


# CELLS

def gm_pmos(row, wells, fingers, gate="vbp"):
    """One line of an input quad, two wells side by side. Each well holds half an input and half
    the opposite dummy, which shares the well; wells: (well net, drain, dummy drain, mirrored).
    With an odd count per well the Activ ends in the two drains and the halves meet on a source,
    so no split is needed."""
    count = fingers // 2
    first = row.x
    row.x += 0.5
    for well, drain, dummy_drain, mirrored in wells:
        diffusions = ["vdd" if (count - k) % 2 == 0 else drain for k in range(count + 1)]
        diffusions += [dummy_drain if k % 2 == 0 else "vdd" for k in range(count)]
        gates = [gate] * count + ["vdd"] * count
        if mirrored:
            diffusions, gates = diffusions[::-1], gates[::-1]
        mos(row, "p", WF, 0.5, diffusions, gates, well=well, rail="vdd")
        row.x += 1.8
    rail(row, first, row.x - 1.3)


LOAD_PITCH = 2 * 2.38 + 0.3 + 2 * POLY_GAP + 2.0  # one two-finger unit and its dummy poly line


def load_order(count, starts):
    """Sides of the 2 count load units, the two half-rows starting at starts. The a, b, b, a
    pattern is common-centroid for an even count a half; otherwise the interdigitated order
    (no three alike in a row) whose p and m centroids lie closest is taken."""
    places = [start + (k + 1) * LOAD_PITCH for start in starts for k in range(count)]
    pattern = ["p" if n % 4 in (0, 3) else "m" for n in range(2 * count)]

    def error(sides):
        return abs(sum(x if side == "p" else -x for x, side in zip(places, sides)))

    if count % 2 == 0 and error(pattern) < 1e-6:
        return pattern
    best = None
    for chosen in itertools.combinations(range(2 * count), count):
        sides = ["m"] * (2 * count)
        for n in chosen:
            sides[n] = "p"
        if any(sides[n] == sides[n + 1] == sides[n + 2] for n in range(2 * count - 2)):
            continue
        if best is None or error(sides) < error(best) - 1e-9:
            best = sides
    return best


def gm_nmos(row, name, outp, outm, ng, fingers):
    """Two-finger load units of both sides interdigitated, one half-row each side of the trunks,
    with a dummy unit at both ends of each half-row and one dummy poly line between units; then
    the two degeneration bars between dummy bars."""
    count = fingers // 2
    starts = [row.x + 2.3]
    if row.channel:
        starts.append(max(row.x + 2.3 + (count + 2) * LOAD_PITCH, row.channel[1]) + 2.3)
    else:
        starts.append(starts[0] + (count + 2) * LOAD_PITCH)
    sides = iter(load_order(count, starts))
    for half in range(2):
        if half:
            row.skip()
        row.x += 0.3
        dummy_poly(row, LOAD_WIDTH, 2.0, "vss")
        for n in range(count + 2):
            if n in (0, count + 1):
                drain = source = gate = "vss"
            else:
                side = next(sides)
                drain, source, gate = (outp if side == "p" else outm), f"{name}_sl{side}", ng
            row.x += POLY_GAP
            pitch = 2.38
            x0 = row.x
            rect(ACTIV, x0, row.y, x0 + 2 * pitch + 0.3, row.y + LOAD_WIDTH)
            for k, net in enumerate((source, drain, source)):
                left = x0 + 0.07 + k * pitch
                contacts(left - 0.07, row.y, left + 0.23, row.y + LOAD_WIDTH)
                rect(METAL1, left, row.y, left + 0.16, row.y + LOAD_WIDTH)
                row.strip(left + 0.08, row.y, net)
            top = row.y + LOAD_WIDTH + 0.18
            for k in range(2):
                rect(POLY, x0 + 0.34 + k * pitch, row.y - 0.18, x0 + 2.34 + k * pitch, top)
            rect(POLY, x0 + 0.34, top, x0 + 2.34 + pitch, top + 0.3)
            middle = x0 + 1.34
            rect(CONT, middle - 0.08, top + 0.07, middle + 0.08, top + 0.23)
            rect(METAL1, middle - 0.08, top + 0.02, middle + 0.08, top + 0.28)
            row.strip(middle, top + 0.02, gate)
            row.x = x0 + 2 * pitch + 0.3 + POLY_GAP
            dummy_poly(row, LOAD_WIDTH, 2.0, "vss")
    row.reach(row.y + LOAD_WIDTH + 0.5)

    # DEGENERATION, dummy, p, m, dummy from the top
    length = snap(23.4 * 75 / (4.6875 * fingers))
    x = row.x + 2.5
    y = row.y - 0.3
    bar(x, y, length, dummy=True)
    bar(x, y + 1.6, length)  # m side
    bar(x, y + 3.2, length)  # p side
    bar(x, y + 4.8, length, dummy=True)
    row.strip(x - 0.28, y + 3.45, f"{name}_slp")
    rect(METAL1, x - 1.58, y + 1.67, x - 0.43, y + 1.93)
    rect(METAL1, x - 1.58, y + 1.67, x - 1.42, y + 2.0)
    row.strip(x - 1.5, y + 2.0, f"{name}_slm")
    right = x + length + 0.28
    rect(METAL1, right - 0.08, y + 0.02, right + 0.08, y + 5.28)  # both dummy bars on vss too
    row.strip(right, y + 3.45, "vss")
    row.reach(y + 5.3)
    row.x = x + length + 1.0


def slave(row, name, outp, outm, ng):
    """Mirrored about its own middle: the pseudo-resistor pair outside, then the sense devices and
    the reference devices in the middle, each in its own well (ng, outp, vcm, vcm, outm, vngm),
    all drawn alike; the NMOS mirror lies beyond the trunks."""
    sense = f"{name}_sense"
    mos(row, "p", 2.0, 0.5, [ng, "vngm"], ["vngm"], well=ng)
    row.x += 1.3
    first = row.x
    row.x += 0.5
    for well in (outp, "vcm", "vcm", outm):
        drain = sense if well != "vcm" else ng
        mos(row, "p", 2.0, 1.0, ["vdd", drain, "vdd"], ["vbp", "vbp"], well=well, rail="vdd")
        row.x += 1.8
    rail(row, first, row.x - 1.3)
    mos(row, "p", 2.0, 0.5, ["vngm", ng], [ng], well="vngm")
    row.skip()
    row.x += 1.5
    mos(row, "n", 2.6, 8.0, [sense, "vss", ng], [sense, sense])
    row.x += 0.5


# ROUTING

def pair_of(net):
    if net.endswith("p"):
        return net[:-1] + "m"
    if net.endswith("m"):
        return net[:-1] + "p"
    return None


def trunk_xs(trunks, net):
    return [x for x, name in trunks if name == net]


def bank(row, order, trunks, reach, pitch=TRACK_PITCH):
    """Metal2 tracks above the row, bottom to top in the given order (supplies may repeat), each
    strip to the lowest track of its net. Every track runs on to its trunks; a supply track spans
    the whole row; the p and m tracks of a pair span the same length."""
    nets = {net for _, _, net in row.strips}
    tracks = []
    place = 0
    for net in order:
        if net is None:  # an empty place, which keeps a high-impedance track's neighbours away
            place += 1
        elif net in SUPPLIES or (net in nets and net not in [name for name, _ in tracks]):
            tracks.append((net, round((row.top + 1.0 + place * pitch) / 0.01) * 0.01))
            place += 1
    missing = nets - {name for name, _ in tracks}
    if missing:
        raise ValueError(f"no track for {sorted(missing)}")
    lowest = {}
    for net, y in tracks:
        lowest.setdefault(net, y)

    # a strip to the lower track of a pair runs on to the height of the other, so that both
    # halves carry the same length of Metal1
    pads = {}
    for x, y, net in row.strips:
        track = lowest[net]
        rect(METAL1, x - 0.08, y, x + 0.08, max(track, lowest.get(pair_of(net), track)))
        square(METAL1, x, track, 0.29)
        square(VIA1, x, track, 0.19)
        pads.setdefault(track, []).append(x)
    for track, xs in pads.items():
        xs.sort()
        for a, b in zip(xs, xs[1:]):
            if b - a < 0.6:
                rect(METAL1, a, track - 0.145, b, track + 0.145)

    spans = {}
    for net, _ in tracks:
        xs = [x for x, _, other in row.strips if other == net]
        if net in SUPPLIES:
            xs = [reach[0], reach[1]] + trunk_xs(trunks, net)
        elif trunk_xs(trunks, net):
            middle = (min(xs) + max(xs)) / 2
            xs.append(min(trunk_xs(trunks, net), key=lambda x: abs(x - middle)))
        spans[net] = (min(xs) - 0.25, max(xs) + 0.25)
    for net in list(spans):
        other = pair_of(net)
        if other in spans:
            spans[net] = (min(spans[net][0], spans[other][0]), max(spans[net][1], spans[other][1]))

    crossings = []
    for net, y in tracks:
        left, right = spans[net]
        rect(METAL2, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        if net.startswith("x"):
            draw.cell.add(gdstk.Label(net, (snap(left + 0.3), y), layer=METAL2[0], texttype=LABEL))
        for x in trunk_xs(trunks, net):
            if left <= x <= right:
                crossings.append((x, y))
        if net == "vss":
            for x in reach:
                square(VIA1, x, y, 0.19)
                square(METAL1, x, y, 0.29)
    return tracks[-1][1] + TRACK_WIDTH / 2, crossings


# CAPACITOR ARRAYS

def array_plan(groups):
    """Slots of the unit array, bottom row first: p rows on even rows, each m row the point image
    of a p row, a centred band of bridge units in every row, dummies on vss at row ends and in
    the ring. groups: (C units, bridge units) a side."""
    units, bridges = groups
    for rows in range(1, 40):
        per_row = [(units // rows + (n < units % rows), bridges // rows + (n < bridges % rows))
                   for n in range(rows)]
        width = max(c + b for c, b in per_row)
        if width <= KMAX:
            break
    plan = []
    for c, b in per_row:
        slots = ["D"] * width
        start = (width - b) // 2
        for k in range(b):
            slots[start + k] = "B"
        left, right = start - 1, start + b
        for k in range(c):
            if (k % 2 == 0 and left >= 0) or right >= width:
                slots[left] = "C"
                left -= 1
            else:
                slots[right] = "C"
                right += 1
        plan.append(slots)
    grid = [None] * (2 * len(plan))
    for n, slots in enumerate(plan):
        grid[2 * n] = [("d" if kind == "D" else "p", kind) for kind in slots]
        grid[2 * len(plan) - 1 - 2 * n] = [("d" if kind == "D" else "m", kind) for kind in slots[::-1]]
    ring = [("d", "D")] * (width + 2)
    return [ring] + [[("d", "D")] + row + [("d", "D")] for row in grid] + [ring]


def unit(x, y):
    rect(MIM, x, y, x + CAP_UNIT, y + CAP_UNIT)
    rect(TOPMETAL1, x + 0.15, y + 0.15, x + CAP_UNIT - 0.15, y + CAP_UNIT - 0.15)
    count = int((CAP_UNIT - 1.14 + 0.84) / 1.26)
    start = snap((CAP_UNIT - count * 1.26 + 0.84) / 2)
    for i in range(count):
        for j in range(count):
            rect(VMIM, x + start + i * 1.26, y + start + j * 1.26,
                 x + start + i * 1.26 + 0.42, y + start + j * 1.26 + 0.42)


def cap_array(y, groups, offsets, feed_up, centre):
    """One unit array, its lowest MIM edge at y and centred on centre. The p and m halves leave
    on TopMetal2 spines over the centre and ng on Metal4 under the sheet, at offsets (p, m, ng)
    from the centre and on the side that faces the cells. Returns the sheet outline and the
    level where the feeds reach Metal3."""
    plan = array_plan(groups)
    rows, columns = len(plan), len(plan[0])
    width = columns * CAP_PITCH - (CAP_PITCH - CAP_UNIT)
    height = rows * CAP_PITCH - (CAP_PITCH - CAP_UNIT)
    x = snap(centre - width / 2)

    def at(i, j):
        return x + j * CAP_PITCH, y + i * CAP_PITCH

    def middle(i):
        return at(i, 0)[1] + CAP_UNIT / 2

    # UNITS AND BOTTOM PLATES, one Metal5 island on ng for each run of bridge units
    islands = []
    for i, slots in enumerate(plan):
        for j, _ in enumerate(slots):
            unit(*at(i, j))
        bridges = [j for j, (_, kind) in enumerate(slots) if kind == "B"]
        if bridges:
            x0, uy = at(i, min(bridges))
            x1 = at(i, max(bridges))[0] + CAP_UNIT
            islands.append(gdstk.rectangle((x0 - 0.6, uy - 0.6), (x1 + 0.6, uy + CAP_UNIT + 0.6),
                                           layer=METAL5[0], datatype=METAL5[1]))
    sheet = gdstk.rectangle((x - SHEET_MARGIN, y - 0.6), (x + width + SHEET_MARGIN, y + height + 0.6))
    keep_out = [polygon for island in islands for polygon in gdstk.offset(island, 0.24, join="miter")]
    for polygon in gdstk.boolean(sheet, keep_out, "not", layer=METAL5[0], datatype=METAL5[1]):
        draw.cell.add(polygon)
    for island in islands:
        draw.cell.add(island)

    # TOP PLATES, a strap along the active units of a row, the dummies joined around the ring and
    # tied to the sheet at both sides
    for i, slots in enumerate(plan):
        active = [j for j, (net, _) in enumerate(slots) if net != "d"]
        if active:
            rect(TOPMETAL1, at(i, min(active))[0] + 1, middle(i) - 1.0, at(i, max(active))[0] + CAP_UNIT - 1, middle(i) + 1.0)
        for j in range(columns - 1):
            if slots[j][0] == "d" and slots[j + 1][0] == "d":
                rect(TOPMETAL1, at(i, j)[0] + 1, middle(i) - 1.0, at(i, j + 1)[0] + CAP_UNIT - 1, middle(i) + 1.0)
    for j in (0, columns - 1):
        ux = at(0, j)[0] + CAP_UNIT / 2
        rect(TOPMETAL1, ux - 1.0, y + 1, ux + 1.0, y + height - 1)
    for i in range(rows):
        rect(TOPMETAL1, x - 2.3, middle(i) - 1.0, x + 1.0, middle(i) + 1.0)
        rect(TOPMETAL1, x + width - 1.0, middle(i) - 1.0, x + width + 2.3, middle(i) + 1.0)
        square(TOPVIA1, x - 1.6, middle(i), 0.42)
        square(TOPVIA1, x + width + 1.6, middle(i), 0.42)

    # FEEDS from the centre
    edge = snap(y + height + 3.2 if feed_up else y - 3.2)
    for net, offset in zip("pm", offsets):
        sx = snap(centre + offset)
        low, high = (y + 1, edge + 1.0) if feed_up else (edge - 1.0, y + height - 1)
        rect(TOPMETAL2, sx - 1.0, low, sx + 1.0, high)
        for i, slots in enumerate(plan):
            if net in [other for other, _ in slots]:
                square(TOPVIA2, sx, middle(i), 0.9)
        down_from_top(sx, edge)

    # ng: Via4 on every island, Metal4 up the centre column, along the ring row to its trunk
    ng_x = snap(centre + offsets[2])
    middle_x = snap(x + width / 2)
    band = [i for i, slots in enumerate(plan) if any(kind == "B" for _, kind in slots)]
    ring_y = middle(rows - 1 if feed_up else 0)
    if band:
        low, high = min(middle(min(band)), ring_y), max(middle(max(band)), ring_y)
        rect(METAL4, middle_x - 0.2, low - 0.2, middle_x + 0.2, high + 0.2)
        for i in band:
            for dx in (-0.24, 0.24):
                for dy in (-0.24, 0.24):
                    square(VIA4, middle_x + dx, middle(i) + dy, 0.19)
            rect(METAL4, middle_x - 0.5, middle(i) - 0.5, middle_x + 0.5, middle(i) + 0.5)
        rect(METAL4, min(ng_x, middle_x) - 0.2, ring_y - 0.2, max(ng_x, middle_x) + 0.2, ring_y + 0.2)
        rect(METAL4, ng_x - 0.2, min(ring_y, edge) - 0.2, ng_x + 0.2, max(ring_y, edge) + 0.2)
        via34(ng_x, edge)
    outline = (x - SHEET_MARGIN, y - 0.6, x + width + SHEET_MARGIN, y + height + 0.6)
    return outline, edge


def tie_array(outline, vss_x):
    """ptap ring around an array; the sheet and the ring go to the vss trunk on the left."""
    x0, y0, x1, y1 = outline
    left = min(x0 - 1.0, -1.0)
    ring(left, y0 - 1.2, x1 + 1.0, y1 + 1.2)
    nofill(left, y0 - 1.2, x1 + 1.0, y1 + 1.2)
    middle = snap((y0 + y1) / 2)
    rect(METAL5, vss_x - 0.4, middle - 1.0, x0 + 0.5, middle + 1.0)
    square(VIA4, vss_x, middle, 0.19)
    via34(vss_x, middle)
    rect(METAL2, min(vss_x, left + 0.15) - 0.25, middle + 2.0, max(vss_x, left + 0.15) + 0.25, middle + 2.3)
    square(VIA1, left + 0.15, middle + 2.15, 0.19)
    return [middle, middle + 2.15], [(vss_x, middle + 2.15)]


# SECTION

def section(name):
    """Both biquads: node-1 array at the bottom, then the node-1 cells and slave, the integrator
    cell and the node-2 slave, and the node-2 array at the top. Every gm_cell has a row of loads
    split by the central trunks and its input quad on two rows left of them."""
    groups = {1: [0, 0], 2: [0, 0]}
    for prefix, top, bottom, count in SECTIONS[name]:
        if top.endswith("p"):
            groups[1 if top.startswith("n1") else 2][bottom.startswith("ng")] += count

    cells = {  # inp, inm, outp, outm, ng, fingers
        "xgin": ("inp", "inm", "n1p", "n1m", "ng1", 18 if name == "biquad_lq" else 16),
        "xgdamp": ("n1m", "n1p", "n1p", "n1m", "ng1", 12),
        "xgloop": ("outm", "outp", "n1p", "n1m", "ng1", 16),
        "xgint": ("n1p", "n1m", "outp", "outm", "ng2", 16),
    }
    slaves = {"xcm1": ("n1p", "n1m", "ng1"), "xcm2": ("outp", "outm", "ng2")}

    # the quad's two rows are point images: inp, inm below and inm, inp above, mirrored
    def pmos_rows(key):
        inp, inm, outp, outm, ng, fingers = cells[key]
        lower = [(inp, outm, outp, False), (inm, outp, outm, False)]
        upper = [(inm, outp, outm, True), (inp, outm, outp, True)]
        return [(["vss", outp, "vdd", outm, "vss", inp, "vbp", inm, "vss"],
                 lambda row: gm_pmos(row, lower, fingers)),
                (["vss", outm, "vdd", outp, "vss", inm, "vbp", inp, "vss"],
                 lambda row: gm_pmos(row, upper, fingers))]

    def nmos_row(key, flip=False):
        inp, inm, outp, outm, ng, fingers = cells[key]
        order = [f"{key}_slp", f"{key}_slm", "vss", outp, ng, outm, "vss"]
        if flip:
            order = [f"{key}_slp", f"{key}_slm", "vss", outm, ng, outp, "vss"]
        return order, lambda row: gm_nmos(row, key, outp, outm, ng, fingers)

    def slave_row(key):
        outp, outm, ng = slaves[key]
        order = ["vdd", f"{key}_sense", ng, "vngm", "vss", outp, "vbp", outm, "vss", "vcm", "vdd"]
        return order, lambda row: slave(row, key, outp, outm, ng)

    # which half of a pair takes the lower track alternates between the load rows, so that both
    # halves carry the same strip lengths
    rows = [nmos_row("xgin"), *pmos_rows("xgin"), nmos_row("xgdamp", True), *pmos_rows("xgdamp"),
            slave_row("xcm1"), nmos_row("xgloop", True), *pmos_rows("xgloop"), *pmos_rows("xgint"),
            nmos_row("xgint", True), slave_row("xcm2")]

    # a dry run finds where the trunks can pass: beyond the left half of every row
    draw.cell = gdstk.Cell("scratch")
    split = 0.0
    for order, build in rows:
        row = Row(0.0)
        build(row)
        split = max(split, row.x if row.split is None else row.split)
    draw.cell = gdstk.Cell(name)
    wells.clear()
    channel = (snap(split + 0.5), snap(split + 0.5 + len(CENTRE) * TRUNK_PITCH + 1.0))
    centre = snap(sum(channel) / 2)
    trunks = [(snap(-2.0 - n * TRUNK_PITCH), net) for n, net in enumerate(LEFT)]
    trunks += [(snap(centre + (n - len(CENTRE) // 2) * TRUNK_PITCH), net) for n, net in enumerate(CENTRE)]
    offset = {net: x - centre for x, net in trunks if net in ("n1p", "n1m", "outp", "outm", "ng1", "ng2")}
    vss_x = trunk_xs(trunks, "vss")[0]
    extents = {}  # trunk x: levels it must reach
    vias = []

    def reach(x, level):
        extents.setdefault(snap(x), []).append(level)

    # NODE-1 ARRAY
    outline1, edge = cap_array(2.0, groups[1], (offset["n1p"], offset["n1m"], offset["ng1"]), True, centre)
    for net in ("n1p", "n1m", "ng1"):
        reach(centre + offset[net], edge)
    levels, found = tie_array(outline1, vss_x)
    for level in levels:
        reach(vss_x, level)
    vias += found
    y = edge + 1.8
    bottom = y

    # CELL ROWS
    right = 0.0
    for order, build in rows:
        row = Row(y + 1.8, 0.0)
        row.channel = channel
        build(row)
        right = max(right, row.x)
        top, found = bank(row, order, trunks, (-0.85, row.x + 0.85))
        vias += found
        ring(-1.0, y, row.x + 1.0, top + 0.8)
        nofill(-1.0, y, row.x + 1.0, top + 0.8)
        nofill(-0.7, y + 0.3, row.x + 0.7, row.top + 0.3, devices=True)
        y = top + 0.8 + 0.6

    # OUTPUTS to the right edge on Metal4, below the node-2 array
    outputs = {"outp": y + 0.6, "outm": y + 1.4}
    edge = y + 2.6
    outline2, edge = cap_array(edge + 3.2, groups[2], (offset["outp"], offset["outm"], offset["ng2"]), False, centre)
    for net in ("outp", "outm", "ng2"):
        reach(centre + offset[net], edge)
    levels, found = tie_array(outline2, vss_x)
    for level in levels:
        reach(vss_x, level)
    vias += found
    width = snap(max(outline1[2], outline2[2], right) + 1.5)
    for net, level in outputs.items():
        x = snap(centre + offset[net])
        via34(x, level)
        rect(METAL4, x - 0.2, level - 0.2, width, level + 0.2)
        via34(width - 0.2, level)
        rect(METAL3, width - 0.6, level - 0.2, width, level + 0.2)
        draw.cell.add(gdstk.Label(net, (width - 0.2, level), layer=METAL3[0], texttype=LABEL))
    nofill(channel[0], y, width, edge)

    # TRUNKS
    for x, level in vias:
        square(VIA2, x, level, 0.19)
        reach(x, level)
    for x, net in trunks:
        if x not in extents:
            continue
        low, high = min(extents[x]), max(max(extents[x]), min(extents[x]) + 0.5)
        rect(METAL3, x - 0.18, low - 0.2, x + 0.18, high + 0.2)
        if net in PORTS and net not in ("outp", "outm"):
            draw.cell.add(gdstk.Label(net, (x, snap((low + high) / 2)), layer=METAL3[0], texttype=LABEL))
    nofill(channel[0], bottom, channel[1], y)
    left = min(x for x, _ in trunks)
    nofill(left - 0.5, bottom, -1.0, y)
    return draw.cell


def write(cell, target):
    """The leaf's GDS at target, and beside it the outline and net of every n-well that it drew."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)

    # n-well outlines with their nets, since Magic's extraction gives no well capacitance
    with open(target.with_suffix(".wells.csv"), "w") as handle:
        handle.write("net,x0,y0,x1,y1\n")
        for net, *box in wells:
            handle.write(",".join([net or ""] + [f"{value:.3f}" for value in box]) + "\n")


def main(name, argv):
    write(section(name), Path(argv[1] if len(argv) > 1 else f"build/gds/{name}.gds"))
