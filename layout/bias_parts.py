import draw
import sections
from draw import (CONT, EXTBLOCK, METAL1, METAL2, METAL5, MIM, POLY, POLYRES, PSD, SALBLOCK,
                  TOPMETAL1, TOPMETAL2, TOPVIA2, VIA1, VIA4, VMIM, nofill, rect, snap, square)
from sections import WF, down_from_top, mos, rail, via34

NSD = (7, 0)
BAR_WIDTH = 0.5
BAR_PITCH = 1.6
COLUMN_PITCH = 0.9  # strip columns beside a resistor stack
WELL_SPACE = 1.8  # NW.b1, wells of different nets

EA_INPUT_WIDTH = 5.0  # 10u in two fingers
EA_INPUT_LENGTH = 4.0
EA_MIRROR_WIDTH = 1.0  # 2u in two fingers
EA_MIRROR_LENGTH = 16.0
EA_MIRROR_DUMMY = 2.0  # dummy poly, since one at the gate length only widens the amplifier
REPLICA_LOAD_WIDTH = 3.05  # 6.1u in two fingers
REPLICA_LOAD_LENGTH = 2.0


# ERROR AMPLIFIER

def error_amp(row, prefix, inp, inn, out, vbt, mirror=None):
    """Input wells inp and inn with the vdd rail, then the mirror on row, or on mirror if given."""
    da = f"{prefix}_da"

    # inputs, one well each, drawn alike and joined by the vdd rail below
    first = row.x
    row.x += 0.5
    for well, drain in ((inp, da), (inn, out)):
        mos(row, "p", EA_INPUT_WIDTH, EA_INPUT_LENGTH, ["vdd", drain, "vdd"], [vbt, vbt], well=well,
            rail="vdd")
        row.x += WELL_SPACE
    rail(row, first, row.x - 1.3)

    # mirror, da out out da on shared sources
    lower = mirror or row
    if mirror is not None:
        lower.x += 0.3
    mos(lower, "n", EA_MIRROR_WIDTH, EA_MIRROR_LENGTH, [da, "vss", out, "vss", da], [da] * 4,
        dummy=EA_MIRROR_DUMMY)
    lower.x += 0.5


# RESISTOR STACKS

def rhigh_bar(x, y, length, dummy=False):
    """rhigh counterpart of sections.bar. Magic writes rhigh without EXTBlock and nSD, so both are
    drawn here; a dummy keeps the implants and loses PolyRes."""
    rect(POLY, x - 0.43, y, x + length + 0.43, y + BAR_WIDTH)
    rect(SALBLOCK, x, y - 0.2, x + length, y + 0.7)
    for layer in (PSD, NSD, EXTBLOCK):
        rect(layer, x - 0.61, y - 0.18, x + length + 0.61, y + 0.68)
    rect(EXTBLOCK, x, y - 0.2, x + length, y + 0.7)
    heads = [x + length + 0.2]
    if not dummy:
        rect(POLYRES, x, y, x + length, y + BAR_WIDTH)
        heads.append(x - 0.36)
    for head in heads:
        rect(CONT, head, y + 0.17, head + 0.16, y + 0.33)
        rect(METAL1, head - 0.07, y + 0.02, head + 0.23, y + 0.48)


def abba(bars):
    """Owner of each bar of two interleaved resistors, bottom up; both centroids meet for an even
    count of bars a resistor."""
    return [0 if n % 4 in (0, 3) else 1 for n in range(2 * bars)]


def stack(row, resistors, owners, length, kind, tie):
    """Horizontal bars at BAR_PITCH, owners[k] the resistor of bar k, with a dummy bar below and
    above. Each resistor runs in series from the left head of its lowest bar, turning at
    alternate ends; adjacent bars join in Metal1, bars with others between them in Metal2 over
    the heads. Every terminal leaves on a strip column beside the stack."""
    counts = [owners.count(n) for n in range(len(resistors))]
    piece = snap(length / counts[0])
    if any(count != counts[0] for count in counts) or abs(piece * counts[0] - length) > 1e-6:
        raise ValueError(f"{length} um does not split into {counts[0]} bars on the grid")
    length = piece
    draw_bar = sections.bar if kind == "rppd" else rhigh_bar

    # series paths and terminals (side, position, net); position 0 and the top are dummies
    jumpers = []  # (side, low, high)
    terminals = [("right", 0, tie), ("right", len(owners) + 1, tie)]
    for n, (net_a, net_b) in enumerate(resistors):
        places = [k + 1 for k, owner in enumerate(owners) if owner == n]
        terminals.append(("left", places[0], net_a))
        for k, (low, high) in enumerate(zip(places, places[1:])):
            jumpers.append(("right" if k % 2 == 0 else "left", low, high))
        terminals.append(("left" if len(places) % 2 == 0 else "right", places[-1], net_b))
    for side in ("left", "right"):
        spans = sorted((low, high) for other, low, high in jumpers if other == side and high > low + 1)
        if any(b[0] <= a[1] for a, b in zip(spans, spans[1:])):
            raise ValueError("Metal2 jumpers overlap")
    columns = {side: sorted((t for t in terminals if t[0] == side), key=lambda t: -t[1])
               for side in ("left", "right")}

    x = snap(row.x + 0.7 + len(columns["left"]) * COLUMN_PITCH)
    heads = {"left": x - 0.28, "right": x + length + 0.28}
    outward = {"left": -1, "right": 1}

    def level(position):
        return row.y + position * BAR_PITCH

    for position in range(len(owners) + 2):
        draw_bar(x, level(position), length, dummy=position in (0, len(owners) + 1))

    for side, low, high in jumpers:
        head = heads[side]
        if high == low + 1:
            rect(METAL1, head - 0.15, level(low) + 0.02, head + 0.15, level(high) + 0.48)
            continue
        for position in (low, high):
            square(VIA1, head, level(position) + 0.25, 0.19)
        rect(METAL2, head - 0.15, level(low) + 0.1, head + 0.15, level(high) + 0.4)

    # lower terminals take the outer columns, so no stub crosses a column
    for side, ordered in columns.items():
        for n, (_, position, net) in enumerate(ordered):
            head = heads[side]
            column = head + outward[side] * (n + 1) * COLUMN_PITCH
            y = level(position)
            rect(METAL1, min(head, column) - 0.08, y + 0.1, max(head, column) + 0.08, y + 0.4)
            row.strip(column, y + 0.1, net)

    row.reach(level(len(owners) + 1) + 0.7)
    row.x = snap(heads["right"] + len(columns["right"]) * COLUMN_PITCH + 0.6)


def resistor_pair(row, first, second, length, bars, kind, tie="vss"):
    """Resistors first and second, each (end, end), of bars series bars each, interleaved a b b a."""
    stack(row, [first, second], abba(bars), length, kind, tie)


def resistor(row, a, b, length, bars, kind, tie="vss"):
    """One resistor from a at its lowest bar to b, folded into bars series bars."""
    stack(row, [(a, b)], [0] * bars, length, kind, tie)


# MIM CAPACITOR

def capacitor(x, y, width, length, top, bottom, bottom_right=False, above=False):
    """One cap_cmim, its MIM's lower left corner at (x, y); returns {net: Metal3 landing}. Both
    plates land below the cap, or above it if above, the bottom plate at the left corner or at
    the right one if bottom_right."""
    rect(MIM, x, y, x + width, y + length)
    rect(METAL5, x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)
    rect(TOPMETAL1, x + 0.15, y + 0.15, x + width - 0.15, y + length - 0.15)
    across = int((width - 1.14 + 0.84) / 1.26)
    along = int((length - 1.14 + 0.84) / 1.26)
    start_x = snap((width - across * 1.26 + 0.84) / 2)
    start_y = snap((length - along * 1.26 + 0.84) / 2)
    for i in range(across):
        for j in range(along):
            rect(VMIM, x + start_x + i * 1.26, y + start_y + j * 1.26,
                 x + start_x + i * 1.26 + 0.42, y + start_y + j * 1.26 + 0.42)

    # top plate over TopMetal2 and down beside the bottom plate, bottom plate on a Metal5 tab
    landing = snap(y + length + 3.0 if above else y - 3.0)
    top_x = snap(x + width - 2.0)
    bottom_x = snap(x + 2.0)
    if bottom_right:
        top_x, bottom_x = bottom_x, top_x
    if above:
        rect(TOPMETAL2, top_x - 1.0, y + length - 2.6, top_x + 1.0, landing + 1.0)
        square(TOPVIA2, top_x, y + length - 1.6, 0.9)
        rect(METAL5, bottom_x - 0.5, y + length + 0.6, bottom_x + 0.5, landing + 0.5)
    else:
        rect(TOPMETAL2, top_x - 1.0, landing - 1.0, top_x + 1.0, y + 2.6)
        square(TOPVIA2, top_x, y + 1.6, 0.9)
        rect(METAL5, bottom_x - 0.5, landing - 0.5, bottom_x + 0.5, y - 0.6)
    down_from_top(top_x, landing)
    square(VIA4, bottom_x, landing, 0.19)
    via34(bottom_x, landing)
    nofill(x - 1.6, landing - 1.6, x + width + 1.6, y + length + 1.6)
    return {top: (top_x, landing), bottom: (bottom_x, landing)}


# MASTER REPLICA

def master_replica(row, prefix, gate, load_gate, well):
    """xmi and xmd in one well as a gm_cell input row, then xml; inner nets prefix_om, prefix_sm."""
    om, sm = f"{prefix}_om", f"{prefix}_sm"
    first = row.x
    row.x += 0.5
    mos(row, "p", WF, 0.5, ["vdd", om, "vdd", om, "vdd"], [gate, gate, "vdd", "vdd"], well=well, rail="vdd")
    row.x += WELL_SPACE
    rail(row, first, row.x - 1.3)
    mos(row, "n", REPLICA_LOAD_WIDTH, REPLICA_LOAD_LENGTH, [sm, om, sm], [load_gate, load_gate])
    row.x += 0.5
