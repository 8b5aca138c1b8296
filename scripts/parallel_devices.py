"""Merges the parallel transistors of an extracted netlist into one instance each.

Magic writes every finger of a drawn device, and every unit of a unit array, as an instance of
its own. Transistors of one model, width and length whose gate, bulk and channel nets are the
same (drain and source in either order) become one instance with m equal to their count, and
with the mean of their junction areas and perimeters, so that the sum is kept. The kit's model
scales its mismatch by 1/sqrt(m w l), so a merged instance has the spread of the sum of its
parts. Transistors with every terminal on one net carry nothing and are left out."""

import argparse
import re
import sys
from pathlib import Path

from well_loads import span

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is no number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def swap(junctions):
    """Junction areas and perimeters with drain and source exchanged."""
    return {"ad": junctions["as"], "as": junctions["ad"], "pd": junctions["ps"], "ps": junctions["pd"]}


def parse(line):
    """(name, drain, gate, source, bulk, model, params) of a transistor line, or None."""
    words = line.split()
    if len(words) < 6 or words[5] not in MODELS or not words[0][0] in "xXmM":
        return None
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"unparsed word {word!r} in {line!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in {line!r}")
    return (words[0], *words[1:5], words[5], params)


def merge(netlist, cell):
    lines = netlist.splitlines()
    header, end = span(lines, cell)

    groups, order, kept = {}, [], []
    for line in lines[header + 1:end]:
        device = parse(line)
        if device is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        if len({drain, gate, source, bulk}) == 1:
            continue
        junctions = {key: number(params.get(key, "0")) for key in JUNCTIONS}
        reversed_order = drain > source
        if reversed_order:
            drain, source = source, drain
            junctions = swap(junctions)
        others = {key: value for key, value in params.items() if key not in JUNCTIONS + ("m",)}
        key = (drain, gate, source, bulk, model, tuple(sorted(others.items())))
        count = number(params.get("m", "1"))
        if count != int(count) or count < 1:
            raise ValueError(f"m of {name} is {count}")
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(JUNCTIONS, 0.0),
                           "reversed": reversed_order}
            order.append(key)
        group = groups[key]
        group["count"] += int(count)
        for part in JUNCTIONS:
            group["sums"][part] += junctions[part] * count

    merged = []
    for key in order:
        drain, gate, source, bulk, model, others = key
        group = groups[key]
        means = {part: group["sums"][part] / group["count"] for part in JUNCTIONS}
        # the merged instance keeps the terminal order of the first one
        if group["reversed"]:
            drain, source = source, drain
            means = swap(means)
        means = " ".join(f"{part}={means[part]:.6g}" for part in JUNCTIONS)
        rest = " ".join(f"{name}={value}" for name, value in others)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {means} {rest} "
                      f"m={group['count']}")
    note = ["* parallel transistors merged by scripts/parallel_devices.py"]
    return "\n".join(lines[:header + 1] + note + merged + kept + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.netlist).read_text(), args.cell)
    except (OSError, ValueError) as error:
        print(f"parallel devices: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
