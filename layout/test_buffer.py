import sys
from pathlib import Path

import gdstk

import draw
from draw import (ACTIV, CONT, LABEL, METAL1, METAL2, METAL3, NWELL, POLY, PSD, VIA1, VIA2, contacts, nofill,
                  rect, ring, snap, square)

CELL = "test_buffer"
SOURCE_WIDTH = 5.0  # 20u in 4 fingers
SOURCE_LENGTH = 0.5
FOLLOWER_WIDTH = 2.0
FOLLOWER_LENGTH = 0.13
POLY_GAP = 0.3  # Activ end to dummy poly, dummy poly to well tap
WELL_SPACE = 1.8  # NW.b1, wells of different nets
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.3
CENTRE_GAP = 2.6  # follower well edge to the centre, room for the central trunks

# TRACKS of the left half, outward from the row; the right half is its mirror image with the
# m nets, so that p and m tracks have the same neighbours
BELOW = ["vdd_test", "outp", "vss"]
ABOVE = ["vdd_test", "vbt_test", "vss", "inp", "vss"]
SHARED = ("vdd_test", "vbt_test", "vss")  # run on across the centre into the mirror image

# central Metal3 trunks, offset from the centre line of the left half
TRUNKS = {"vss": 0.0, "vdd_test": -1.0, "vbt_test": -2.0}

MIRRORED = {"inp": "inm", "outp": "outm"}

wells = []  # (net, x0, y0, x1, y1)


# DEVICES
class Row:
    """PMOS side by side on one baseline; diffusions and well taps go down to the tracks below,
    gates and dummy ties up to the tracks above."""

    def __init__(self, x, y):
        self.x = x
        self.y = y
        self.top = y
        self.down = []  # (x, net)
        self.up = []  # (x, y from, net)


def tap(row, width, net):
    rect(ACTIV, row.x, row.y, row.x + 0.3, row.y + width)
    contacts(row.x, row.y, row.x + 0.3, row.y + width)
    rect(METAL1, row.x + 0.07, row.y, row.x + 0.23, row.y + width)
    row.down.append((snap(row.x + 0.15), net))
    row.x += 0.3


def head(row, middle, top, net):
    """Poly head of at least 0.3 um around a gate contact, taken up in Metal1."""
    rect(POLY, middle - 0.15, top, middle + 0.15, top + 0.3)
    rect(CONT, middle - 0.08, top + 0.07, middle + 0.08, top + 0.23)
    rect(METAL1, middle - 0.08, top + 0.02, middle + 0.08, top + 0.28)
    row.up.append((snap(middle), snap(top + 0.02), net))
    row.top = max(row.top, top + 0.3)


def dummy_poly(row, width, length, tie):
    """Dummy line of the gate length beside an Activ end, tied off, since a floating line
    becomes a node that only the extraction's 1e15 Ohm resistors hold."""
    top = row.y + width + 0.18
    rect(POLY, row.x, row.y - 0.18, row.x + length, top)
    head(row, row.x + length / 2, top, tie)
    row.x += length


def pmos(row, width, length, diffusions, gates, well, tie):
    """Fingers in one Activ between two dummy poly lines, in a well of its own tapped at both
    ends; diffusions and gates alternate, their nets left to right."""
    start = row.x
    row.x += 0.31
    tap(row, width, well)
    row.x += POLY_GAP
    dummy_poly(row, width, length, tie)
    row.x += POLY_GAP
    x0 = row.x
    pitch = length + 0.38
    end = x0 + len(gates) * pitch + 0.3
    y = row.y
    rect(ACTIV, x0, y, end, y + width)
    for n, net in enumerate(diffusions):
        left = x0 + 0.07 + n * pitch
        contacts(left - 0.07, y, left + 0.23, y + width)
        rect(METAL1, left, y, left + 0.16, y + width)
        row.down.append((snap(left + 0.08), net))
    top = y + width + 0.18
    for k in range(len(gates)):
        rect(POLY, x0 + 0.34 + k * pitch, y - 0.18, x0 + 0.34 + k * pitch + length, top)
    if len(set(gates)) != 1:
        raise ValueError(f"one gate net a device, got {gates}")
    rect(POLY, x0 + 0.34, top, x0 + 0.34 + (len(gates) - 1) * pitch + length, top + 0.3)
    head(row, x0 + 0.34 + length / 2, top, gates[0])
    row.x = end + POLY_GAP
    dummy_poly(row, width, length, tie)
    rect(PSD, x0 - POLY_GAP - length - 0.1, y - 0.3, row.x + 0.1, top + 0.4)
    row.x += POLY_GAP
    tap(row, width, well)
    row.x += 0.31
    rect(NWELL, start, y - 0.31, row.x, y + width + 0.31)
    wells.append((well, snap(start), snap(y - 0.31), snap(row.x), snap(y + width + 0.31)))


# ROUTING
def tracks_at(row):
    below = {net: snap(row.y - 1.0 - n * TRACK_PITCH) for n, net in enumerate(BELOW)}
    above = [(net, snap(row.top + 1.0 + n * TRACK_PITCH)) for n, net in enumerate(ABOVE)]
    return below, above


def via1(x, y):
    square(METAL1, x, y, 0.29)
    square(VIA1, x, y, 0.19)


def track(net, y, xs, centre):
    """A Metal2 track over the given x; shared nets run on past the centre line, where the
    mirror image overlaps them, and vss out to the ring."""
    x0, x1 = min(xs) - 0.25, max(xs) + 0.25
    if net in SHARED:
        x1 = centre + 0.15
    if net == "vss":
        x0 = 0.0
    rect(METAL2, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)


def route(row):
    below, above = tracks_at(row)

    # BELOW, each strip to the one track of its net
    for x, net in row.down:
        rect(METAL1, x - 0.08, below[net], x + 0.08, row.y)
        via1(x, below[net])
    merge_pads(row.down, below)

    # ABOVE, to the lowest track of the net
    lowest = {}
    for net, y in above:
        lowest.setdefault(net, y)
    for x, y, net in row.up:
        rect(METAL1, x - 0.08, y, x + 0.08, lowest[net])
        via1(x, lowest[net])
    merge_pads([(x, net) for x, _, net in row.up], lowest)
    return below, above


def merge_pads(strips, heights):
    """Pads of one net closer than 0.6 um are joined, so that no Metal1 notch is left."""
    by_net = {}
    for x, net in strips:
        by_net.setdefault(net, []).append(x)
    for net, xs in by_net.items():
        xs.sort()
        for a, b in zip(xs, xs[1:]):
            if b - a < 0.6:
                rect(METAL1, a, heights[net] - 0.145, b, heights[net] + 0.145)


# CELL
def devices(row):
    """The current source in its vdd_test well, then the follower in its outp well; returns the
    gap between the two wells."""
    pmos(row, SOURCE_WIDTH, SOURCE_LENGTH, ["vdd_test", "outp"] * 2 + ["vdd_test"],
         ["vbt_test"] * 4, well="vdd_test", tie="vdd_test")
    gap = row.x
    row.x += WELL_SPACE
    pmos(row, FOLLOWER_WIDTH, FOLLOWER_LENGTH, ["outp", "vss"], ["inp"], well="outp", tie="vdd_test")
    return gap, gap + WELL_SPACE


def half(centre):
    """Left half with every track, the Metal3 trunks and the stubs of the p side."""
    row = Row(1.0, 0.0)
    source_end, follower_start = devices(row)
    if row.x > centre - CENTRE_GAP + 0.01:
        raise ValueError(f"the half ends at {row.x:.3f}, past the centre gap")

    below, above = route(row)
    by_net = {}
    for x, net in row.down:
        by_net.setdefault(net, []).append(x)
    for x, _, net in row.up:
        by_net.setdefault(net, []).append(x)
    for net, y in below.items():
        track(net, y, by_net[net], centre)
    for net, y in above:
        track(net, y, by_net[net], centre)

    # vss tracks to the ring column
    for net, y in list(below.items()) + above:
        if net == "vss":
            via1(0.15, y)

    bottom = min(below.values()) - 1.0
    top = max(y for _, y in above) + 1.0
    outline = (bottom, top)

    # CENTRAL TRUNKS from the bottom edge to the highest track of their net
    levels = {}
    for net, y in list(below.items()) + above:
        levels.setdefault(net, []).append(y)
    pins = {}
    for net, offset in TRUNKS.items():
        x = snap(centre + offset)
        high = max(levels[net])
        rect(METAL3, x - 0.18, bottom, x + 0.18, high + 0.2)
        for y in levels[net]:
            square(VIA2, x, y, 0.19)
        pins[net] = (x, snap((bottom + high) / 2))

    # STUBS, the input to the top edge over the follower gate, the output to the bottom edge
    # in the gap between the two wells
    gate_x = next(x for x, _, net in row.up if net == "inp")
    y = dict(above)["inp"]
    rect(METAL3, gate_x - 0.18, y - 0.2, gate_x + 0.18, top)
    square(VIA2, gate_x, y, 0.19)
    pins["inp"] = (gate_x, snap((y + top) / 2))
    out_x = snap((source_end + follower_start) / 2)
    y = below["outp"]
    if not min(by_net["outp"]) < out_x < max(by_net["outp"]):
        raise ValueError("the output stub is off its track")
    rect(METAL3, out_x - 0.18, bottom, out_x + 0.18, y + 0.2)
    square(VIA2, out_x, y, 0.19)
    pins["outp"] = (out_x, snap((bottom + y) / 2))
    return outline, pins


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)

    # a dry run sizes the half, then the centre line sits past its last well
    draw.cell = gdstk.Cell("scratch")
    row = Row(1.0, 0.0)
    devices(row)
    centre = round((row.x + CENTRE_GAP) / 0.01) * 0.01

    draw.cell = gdstk.Cell("half")
    wells.clear()
    (bottom, top_edge), pins = half(centre)

    # MIRROR about the centre line
    for polygon in draw.cell.polygons:
        top.add(polygon.copy())
        image = polygon.copy()
        image.mirror((centre, 0), (centre, 1))
        top.add(image)
    left_wells = list(wells)
    for net, x0, y0, x1, y1 in left_wells:
        wells.append((MIRRORED.get(net, net), snap(2 * centre - x1), y0, snap(2 * centre - x0), y1))

    draw.cell = top
    width = snap(2 * centre)
    ring(0.0, bottom, width, top_edge)
    nofill(0.0, bottom, width, top_edge, devices=True)  # the whole buffer is matched

    # PINS on Metal3, the m side at the mirror image of the p side
    for net, (x, y) in pins.items():
        draw.cell.add(gdstk.Label(net, (x, y), layer=METAL3[0], texttype=LABEL))
        if net in MIRRORED:
            draw.cell.add(gdstk.Label(MIRRORED[net], (snap(2 * centre - x), y), layer=METAL3[0], texttype=LABEL))
    return library


def main(argv):
    target = Path(argv[1] if len(argv) > 1 else f"build/gds/{CELL}.gds")
    library = build()
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)

    # n-well outlines with their nets, since Magic's extraction gives no well capacitance
    with open(target.with_suffix(".wells.csv"), "w") as handle:
        handle.write("net,x0,y0,x1,y1\n")
        for net, *box in wells:
            handle.write(",".join([net] + [f"{value:.3f}" for value in box]) + "\n")


if __name__ == "__main__":
    main(sys.argv)
