import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# KIT LAYERS (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

LU_B_REACH = 20.0
LU_B_STEP = 0.5

# rule: layer, width and run that must both be exceeded, space (um)
WIDE_SPACE = {"M1.e": (METAL[1], 0.3, 1.0, 0.22), "M1.f": (METAL[1], 10.0, 10.0, 0.6)}
for number in range(2, 6):
    WIDE_SPACE[f"M{number}.e"] = (METAL[number], 0.39, 1.0, 0.24)
    WIDE_SPACE[f"M{number}.f"] = (METAL[number], 10.0, 10.0, 0.6)
WIDE_SPACE["TM2.bR"] = (TOPMETAL2, 5.0, 50.0, 5.0)

RULES = ["LU.b", *WIDE_SPACE]


def units(layout, value):
    return round(value / layout.dbu)


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    with path.open("rb") as stream:
        header = stream.read(4)

    # KLayout reads any format it recognizes, so a stray OASIS, CIF or DEF file is refused here
    if len(header) < 4 or header[2:4] != b"\x00\x02":
        raise ValueError(f"{path} is not a GDS stream")
    layout = db.Layout()
    layout.read(str(path))

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise ValueError(f"{path} has no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise ValueError(f"{path} needs --top, its top cells are: {names}")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def latchup(layout, cell):
    # DERIVED LAYERS (as the kit deck)
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(units(layout, 0.001), 1))
    pwell = (db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK)
             - shapes(layout, cell, NWELL) - digisub_gap)
    nactiv = activ - (psd + shapes(layout, cell, NSD_BLOCK))
    ptap = (activ & psd) & pwell
    nact_fet = nactiv & pwell

    # LU.b: grow the ties in the deck's own 0.5 um octagon steps (sizing mode 1)
    reach = ptap
    for _ in range(math.ceil(LU_B_REACH / LU_B_STEP)):
        reach = reach.sized(units(layout, LU_B_STEP), 1)

    # The deck flags only N+ shapes that miss the grown ties entirely. LU.b covers any portion
    # of the N+ area, so the part outside the reach is flagged instead.
    return nact_fet - reach


def wide_space(layout, cell, layer, width, run, space):
    metal = shapes(layout, cell, layer)

    # TM2.bR exempts wide TopMetal2 under the inductor marker
    source = metal - shapes(layout, cell, IND) if layer == TOPMETAL2 else metal
    half = units(layout, width / 2)
    wide = source.sized(-half).sized(half)

    # Mx.e, Mx.f, TM2.bR: wide line against any shape on the layer, run above the limit by 1 nm
    # Shielding is turned off. In the deck's shielded check the metal edge lying on the wide
    # line's own edge hides the gap between two wide lines and the notch of a wide shape.
    pairs = metal.separation_check(wide, units(layout, space),
                                   min_projection=units(layout, run + 0.001), shielded=False)
    return pairs.polygons().merged()


def check(path, top=None):
    layout, cell = load(path, top)
    markers = {"LU.b": latchup(layout, cell)}
    for rule, (layer, width, run, space) in WIDE_SPACE.items():
        markers[rule] = wide_space(layout, cell, layer, width, run, space)
    return {rule: sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                         key=lambda box: (box.left, box.bottom))
            for rule, region in markers.items()}


def main():
    parser = argparse.ArgumentParser(
        description="Checks LU.b and the wide-line space rules of SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (needed when the GDS has several)")
    args = parser.parse_args()

    try:
        found = check(args.gds, args.top)
    except Exception as error:
        print(f"layout_rules: cannot check {args.gds}: {error}", file=sys.stderr)
        sys.exit(2)

    for rule in RULES:
        places = " ".join(f"({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})"
                          for box in found[rule])
        print(f"{rule:7s}{len(found[rule]):4d}  {places}".rstrip())
    sys.exit(1 if any(found.values()) else 0)


if __name__ == "__main__":
    main()
