"""Types out the capacitor unit lines of both biquads between their UNITS markers.

Every capacitor of a section is a count of one cap_cmim unit, with its top plate on the signal
node and its bottom plate on the vss sheet (C1, C2, dummies) or on the load gate's own island
(bridges). `--check` fails when a circuits file differs from what this script would write."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNIT = "w=6.495u l=6.495u"
BEGIN = "* UNITS, typed out by scripts/cap_units.py"
END = "* END OF UNITS"

# (prefix, top plate, bottom plate, count) a group
SECTIONS = {
    "biquad_hq": [
        ("xc1p", "n1p", "vss", 65), ("xc1m", "n1m", "vss", 65),
        ("xb1p", "n1p", "ng1", 26), ("xb1m", "n1m", "ng1", 26),
        ("xc2p", "outp", "vss", 29), ("xc2m", "outm", "vss", 29),
        ("xb2p", "outp", "ng2", 18), ("xb2m", "outm", "ng2", 18),
    ],
    "biquad_lq": [
        ("xb1p", "n1p", "ng1", 24), ("xb1m", "n1m", "ng1", 24),
        ("xc2p", "outp", "vss", 125), ("xc2m", "outm", "vss", 125),
        ("xb2p", "outp", "ng2", 18), ("xb2m", "outm", "ng2", 18),
    ],
}
DUMMIES = {"biquad_hq": 120, "biquad_lq": 128}


def unit_lines(section):
    lines = []
    for prefix, top, bottom, count in SECTIONS[section]:
        lines += [f"{prefix}{n} {top} {bottom} cap_cmim {UNIT}" for n in range(1, count + 1)]
    lines += [f"xcd{n} vss vss cap_cmim {UNIT}" for n in range(1, DUMMIES[section] + 1)]
    return lines


def rewrite(text, section):
    lines = text.splitlines()
    try:
        first, last = lines.index(BEGIN), lines.index(END)
    except ValueError:
        raise ValueError(f"{section}: the UNITS markers are missing") from None
    if last < first:
        raise ValueError(f"{section}: the UNITS markers are out of order")
    return "\n".join(lines[:first + 1] + unit_lines(section) + lines[last:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args(argv)
    stale = []
    for section in SECTIONS:
        path = ROOT / "circuits" / f"{section}.spice"
        text = path.read_text()
        wanted = rewrite(text, section)
        if wanted != text:
            if args.check:
                stale.append(str(path))
            else:
                path.write_text(wanted)
    if stale:
        print("not as scripts/cap_units.py writes them: " + " ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
