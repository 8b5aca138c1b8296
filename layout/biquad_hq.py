import sys
from pathlib import Path

import gdstk

# KIT LAYERS (layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
LABEL = 25

PORTS = ["inp", "inm", "outp", "outm", "vbp", "vngm", "vcm", "vdd", "vss"]

TRACK_PITCH = 1.4  # wide, for less coupling between the signal nodes
TRACK_WIDTH = 0.3
TRUNK_PITCH = 2.0
ROW_GAP = 3.0
CAP_UNIT = 6.605  # 66.5 fF, 63 of them make C1 and 32 make C2
CAP_PITCH = 8.005  # TopMetal1 plates of a unit stay 1.64 um apart

top = None
wells = []  # (net, x0, y0, x1, y1) of every n-well, for the well loads of the extracted netlist


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts(x0, y0, x1, y1):
    """A column or row of 0.16 um contacts inside the box, 0.07 um from its ends."""
    along_y = y1 - y0 >= x1 - x0
    length = (y1 - y0 if along_y else x1 - x0) - 0.14
    count = max(1, int((length - 0.16) / 0.36) + 1)
    start = ((y0 if along_y else x0) + 0.07 + (length - 0.16 - (count - 1) * 0.36) / 2)
    for n in range(count):
        low = snap(start + n * 0.36)
        if along_y:
            middle = snap((x0 + x1) / 2)
            rect(CONT, middle - 0.08, low, middle + 0.08, low + 0.16)
        else:
            middle = snap((y0 + y1) / 2)
            rect(CONT, low, middle - 0.08, low + 0.16, middle + 0.08)


class Row:
    """Devices side by side, each terminal taken up to a bank of Metal2 tracks above them."""

    def __init__(self, y, flip=False):
        self.y = y
        self.flip = flip
        self.x = 0.0
        self.top = y
        self.strips = []  # (x, y from, net, layer)

    def strip(self, x, y, net, layer=METAL1):
        self.strips.append((snap(x), snap(y), net, layer))

    def reach(self, y):
        self.top = max(self.top, y)


# DEVICES

def mos(row, kind, width, length, diffusions, gates, well=None):
    """Fingers in one Activ: diffusions and gates alternate, their nets left to right."""
    y = row.y
    x0 = row.x + (0.31 if kind == "p" else 0.0)
    if well:
        rect(ACTIV, x0, y, x0 + 0.3, y + width)
        contacts(x0, y, x0 + 0.3, y + width)
        rect(METAL1, x0 + 0.07, y, x0 + 0.23, y + width)
        row.strip(x0 + 0.15, y, well)
        x0 += 0.3 + 0.49 + 0.18
    pitch = length + 0.38
    end = x0 + len(gates) * pitch + 0.3
    rect(ACTIV, x0, y, end, y + width)
    bar = y + width + 0.18
    for n, net in enumerate(diffusions):
        left = x0 + 0.07 + n * pitch
        contacts(left - 0.07, y, left + 0.23, y + width)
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
    if kind == "p":
        rect(PSD, x0 - 0.18, y - 0.3, end + 0.18, bar + 0.4)
        rect(NWELL, row.x, y - 0.31, end + 0.31, y + width + 0.31)
        wells.append((well, snap(row.x), snap(y - 0.31), snap(end + 0.31), snap(y + width + 0.31)))
        row.x = end + 0.31
    else:
        row.x = end
    row.reach(bar + 0.3)


def ptap(row, width):
    x = row.x + 0.37
    rect(ACTIV, x, row.y, x + 0.3, row.y + width)
    rect(PSD, x - 0.03, row.y - 0.03, x + 0.33, row.y + width + 0.03)
    contacts(x, row.y, x + 0.3, row.y + width)
    rect(METAL1, x + 0.07, row.y, x + 0.23, row.y + width)
    row.strip(x + 0.15, row.y, "vss")
    row.x = x + 0.3 + 0.37


def resistors(row, parts):
    """Vertical rppd bars, lower heads joined to vss in Metal1; parts are (length, upper net)."""
    y = row.y + 0.61
    vss_x = row.x + 0.5
    rect(METAL1, vss_x - 0.08, y - 0.43, vss_x + 0.08, y - 0.13)
    row.strip(vss_x, y - 0.43, "vss")
    x = vss_x + 0.9
    for length, net in parts:
        rect(POLY, x, y - 0.43, x + 0.5, y + length + 0.43)
        rect(POLYRES, x, y, x + 0.5, y + length)
        rect(SALBLOCK, x - 0.2, y, x + 0.7, y + length)
        rect(PSD, x - 0.18, y - 0.61, x + 0.68, y + length + 0.61)
        rect(EXTBLOCK, x - 0.18, y - 0.61, x + 0.68, y)
        rect(EXTBLOCK, x - 0.2, y, x + 0.7, y + length)
        rect(EXTBLOCK, x - 0.18, y + length, x + 0.68, y + length + 0.61)
        for head in (y - 0.36, y + length + 0.2):
            rect(CONT, x + 0.17, head, x + 0.33, head + 0.16)
            rect(METAL1, x + 0.02, head - 0.07, x + 0.48, head + 0.23)
        row.strip(x + 0.25, y + length + 0.13, net)
        row.reach(y + length + 0.61)
        last = x
        x += 2.0
    rect(METAL1, vss_x - 0.08, y - 0.43, last + 0.48, y - 0.13)
    row.x = x


def stack(x, y, plate):
    """From Metal5 (plate 'metal5') or TopMetal1 (plate 'top') down to a Metal3 pad at (x, y)."""
    if plate == "top":
        square(TOPVIA1, x, y, 0.42)
        square(METAL5, x, y, 0.8)
    square(VIA4, x, y, 0.19)
    square(METAL4, x, y, 0.4)
    square(VIA3, x, y, 0.19)
    square(METAL3, x, y, 0.4)


def mim_plate(row, x, width, height, top_net, bottom_net, units):
    """Metal5 bottom plate, MIM units with their Vmim, TopMetal1 plates strapped to a bar above."""
    y = row.y
    rect(METAL5, x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    bar = y + height + 1.5
    for ux, uy, side in units:
        rect(MIM, ux, uy, ux + side, uy + side)
        rect(TOPMETAL1, ux + 0.15, uy + 0.15, ux + side - 0.15, uy + side - 0.15)
        middle = snap(ux + side / 2)
        rect(TOPMETAL1, middle - 0.82, uy + side / 2, middle + 0.82, bar)
        count = int((side - 1.14 + 0.84) / 1.26)
        start = snap((side - count * 1.26 + 0.84) / 2)
        for i in range(count):
            for j in range(count):
                rect(VMIM, ux + start + i * 1.26, uy + start + j * 1.26,
                     ux + start + i * 1.26 + 0.42, uy + start + j * 1.26 + 0.42)

    # the bottom plate reaches up beside the bar's stack, both down to Metal3
    link = bar + 0.82
    rect(TOPMETAL1, x + 0.15, bar, x + width - 0.15, bar + 1.64)
    bottom_x, top_x = x + 1.0, x + width - 1.0
    rect(METAL5, bottom_x - 0.4, y + height + 0.6, bottom_x + 0.4, link + 0.4)
    stack(bottom_x, link, "metal5")
    stack(top_x, link, "top")
    row.strip(bottom_x, link, bottom_net, METAL3)
    row.strip(top_x, link, top_net, METAL3)
    row.reach(bar + 1.64)


def cap_array(row, columns, rows, top_net, bottom_net):
    x = row.x + 0.6
    units = [(x + i * CAP_PITCH, row.y + j * CAP_PITCH, CAP_UNIT) for i in range(columns) for j in range(rows)]
    width, height = columns * CAP_PITCH - (CAP_PITCH - CAP_UNIT), rows * CAP_PITCH - (CAP_PITCH - CAP_UNIT)
    mim_plate(row, x, width, height, top_net, bottom_net, units)
    row.x = x + width + 2.5


def bridge(row, side, top_net, bottom_net):
    x = row.x + 0.6
    mim_plate(row, x, side, side, top_net, bottom_net, [(x, row.y, side)])
    row.x = x + side + 2.5


# CELLS

def gm_pmos(row, cell, inp, inm, outp, outm, wf):
    """Four wells inp, inm, inm, inp; each holds half an input and half the dummy that shares its well."""
    width = snap(wf * 15 / 16)  # 16 fingers for the schematic's 15, so each half ends in sources
    half = 4
    for well, mirrored in ((inp, False), (inm, False), (inm, True), (inp, True)):
        drain, dummy_drain = (outm, outp) if well == inp else (outp, outm)
        diffusions = ["vdd", drain] * half + ["vdd", dummy_drain] * half + ["vdd"]
        gates = ["vbp"] * (2 * half) + ["vdd"] * (2 * half)
        if mirrored:
            diffusions, gates = diffusions[::-1], gates[::-1]
        mos(row, "p", width, 0.5, diffusions, gates, well=well)
        row.x += 1.8


def gm_nmos(row, cell, outp, outm, ng, wf):
    width = snap(0.65 * wf)
    ptap(row, width)
    for drain, source in ((outp, f"{cell}_slp"), (outm, f"{cell}_slm")):
        mos(row, "n", width, 2.0, [source, drain] * 8, [ng] * 15)
        row.x += 0.04
        ptap(row, width)


def cm_pmos(row, outp, outm, ng, vcm):
    for well in (outp, vcm, outm, outm, vcm, outp):
        if well == vcm:
            mos(row, "p", 1.0, 1.0, ["vdd", ng, "vdd", ng, "vdd"], ["vbp"] * 4, well=vcm)
        else:
            mos(row, "p", 1.0, 1.0, ["vdd", f"{ng}_sense", "vdd"], ["vbp"] * 2, well=well)
        row.x += 1.8
    mos(row, "p", 2.0, 0.5, [ng, "vngm"], ["vngm"], well=ng)
    row.x += 1.8
    mos(row, "p", 2.0, 0.5, ["vngm", ng], [ng], well="vngm")
    row.x += 1.8


def cm_nmos(row, ng):
    ptap(row, 2.6)
    mos(row, "n", 2.6, 8.0, [f"{ng}_sense", "vss", ng], [f"{ng}_sense"] * 2)
    row.x += 0.04
    ptap(row, 2.6)


def slave(row, outp, outm, ng):
    cm_pmos(row, outp, outm, ng, "vcm")
    cm_nmos(row, ng)
    row.x += 1.0


# ROUTING

def order(row, net):
    """Signal pairs take the lowest tracks with vbp between them. Which half goes lowest alternates
    between rows of the same kind, so both halves see the same wiring."""
    if net in ("n1p", "n1m", "outp", "outm"):
        return 0 if net.endswith("p" if row.flip else "m") else 2
    return 1 if net == "vbp" else 3


def bank(row, trunks):
    """One track per net above the row; nets with a trunk run left to it."""
    nets = sorted(dict.fromkeys(net for _, _, net, _ in row.strips), key=lambda net: order(row, net))
    first = snap(row.top + 1.0)
    tracks = {net: snap(first + n * TRACK_PITCH) for n, net in enumerate(nets)}
    pads = {}
    for x, y, net, layer in row.strips:
        track = tracks[net]
        if layer == METAL1:
            rect(METAL1, x - 0.08, y, x + 0.08, track)
            square(METAL1, x, track, 0.29)
            square(VIA1, x, track, 0.19)
            pads.setdefault(net, []).append(x)
        else:
            rect(METAL3, x - 0.18, y, x + 0.18, track + 0.18)
            square(VIA2, x, track, 0.19)
    for net, xs in pads.items():
        xs.sort()
        for a, b in zip(xs, xs[1:]):
            if b - a < 0.6:
                rect(METAL1, a, tracks[net] - 0.145, b, tracks[net] + 0.145)
    for net, track in tracks.items():
        xs = [x for x, _, other, _ in row.strips if other == net]
        left = min(xs) - 0.25
        if net in trunks:
            left = trunks[net][0] - 0.18
            trunks[net][1].append(track)
        rect(METAL2, left, track - TRACK_WIDTH / 2, max(xs) + 0.25, track + TRACK_WIDTH / 2)
    return first + len(nets) * TRACK_PITCH


def builders():
    cells = [  # name, inp, inm, outp, outm, ng, wf
        ("xgin", "inp", "inm", "n1p", "n1m", "ng1", 5.36),
        ("xgdamp", "n1m", "n1p", "n1p", "n1m", "ng1", 3.53),
        ("xgloop", "outm", "outp", "n1p", "n1m", "ng1", 5.0),
        ("xgint", "n1p", "n1m", "outp", "outm", "ng2", 5.0),
    ]
    slaves = [("n1p", "n1m", "ng1", 34.0), ("outp", "outm", "ng2", 28.0)]

    # CAPACITORS, C1 and C2 with their bottom plates on vss, then the bridges; the degeneration
    # resistors fill the end of the C2 row
    parts = [(23.4 * 75 / (wf * 15), f"{name}_{side}") for name, *_, wf in cells for side in ("slp", "slm")]
    found = [lambda row: [cap_array(row, 9, 7, net, "vss") for net in ("n1p", "n1m")],
             lambda row: ([cap_array(row, 8, 4, net, "vss") for net in ("outp", "outm")], resistors(row, parts)),
             lambda row: [bridge(row, side, ng, pin) for outp, outm, ng, side in slaves for pin in (outm, outp)]]

    # TRANSCONDUCTORS AND COMMON-MODE LOOPS, two cells side by side in each row
    for pair in (cells[:2], cells[2:]):
        found.append(lambda row, pair=pair: [gm_pmos(row, name, inp, inm, outp, outm, wf)
                                             for name, inp, inm, outp, outm, ng, wf in pair])
        found.append(lambda row, pair=pair: [gm_nmos(row, name, outp, outm, ng, wf)
                                             for name, inp, inm, outp, outm, ng, wf in pair])
    found.append(lambda row: [slave(row, outp, outm, ng) for outp, outm, ng, side in slaves])
    return found


def draw():
    # a dry run finds the nets that more than one row uses
    global top
    rows = []
    for build in builders():
        top = gdstk.Cell("scratch")
        rows.append(Row(0.0))
        build(rows[-1])
    used = {}
    for row in rows:
        for net in {net for _, _, net, _ in row.strips}:
            used[net] = used.get(net, 0) + 1
    channel = ["n1p", "vdd", "n1m", "vss", "outp", "vbp", "outm", "ng1", "ng2", "inp", "vcm", "inm", "vngm"]
    names = [net for net in channel if net in used] + sorted(net for net in used if used[net] > 1 and net not in channel)
    trunks = {net: (-2.0 - n * TRUNK_PITCH, []) for n, net in enumerate(names)}

    top = gdstk.Cell("biquad_hq")
    wells.clear()
    y = 0.0
    for n, build in enumerate(builders()):
        row = Row(y, flip=n // 2 % 2 == 1)
        build(row)
        y = bank(row, trunks) + ROW_GAP

    # TRUNKS AND PORT LABELS
    for net, (x, tracks) in trunks.items():
        low, high = min(tracks), max(max(tracks), min(tracks) + 0.5)
        rect(METAL3, x - 0.18, low - 0.18, x + 0.18, high + 0.18)
        for track in tracks:
            square(VIA2, x, track, 0.19)
        if net in PORTS:
            top.add(gdstk.Label(net, (x, high), layer=METAL3[0], texttype=LABEL))
    return top


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/biquad_hq.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw())
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)

    # n-well outlines with their nets, since Magic's extraction gives no well capacitance
    with open(target.with_suffix(".wells.csv"), "w") as handle:
        handle.write("net,x0,y0,x1,y1\n")
        for net, *box in wells:
            handle.write(",".join([net or ""] + [f"{value:.3f}" for value in box]) + "\n")


if __name__ == "__main__":
    main()
