"""Adds the n-well to substrate capacitance of every drawn well to an extracted netlist.

Magic's extraction rules for the kit hold no n-well capacitance, and a bulk-driven input takes
its signal on its well, so each well of the layout gets a capacitor from its net to the
substrate node, from the kit's zero-bias NWell to substrate junction (area and sidewall
terms of its ddnwpsub diode model)."""

import argparse
import csv
import math
import sys
from pathlib import Path

AREA_F_PER_UM2 = 70.13e-18
SIDEWALL_F_PER_UM = 471.3e-18


def well_capacitance(width, height):
    if not (width > 0 and height > 0):
        raise ValueError(f"well of {width} x {height} um has no area")
    return AREA_F_PER_UM2 * width * height + SIDEWALL_F_PER_UM * 2 * (width + height)


def read_wells(path):
    loads = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["net", "x0", "y0", "x1", "y1"]:
            raise ValueError(f"{path}: header must be net,x0,y0,x1,y1")
        for number, row in enumerate(reader, start=2):
            if len(row) != 5:
                raise ValueError(f"{path}:{number}: expected 5 columns, got {len(row)}")
            net = row[0].strip()
            if not net:
                raise ValueError(f"{path}:{number}: a well with no net")
            try:
                x0, y0, x1, y1 = (float(value) for value in row[1:])
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric value in {row}") from None
            if not all(math.isfinite(value) for value in (x0, y0, x1, y1)):
                raise ValueError(f"{path}:{number}: non-finite value in {row}")
            loads[net] = loads.get(net, 0.0) + well_capacitance(x1 - x0, y1 - y0)
    if not loads:
        raise ValueError(f"{path}: no wells")
    return loads


def span(lines, cell):
    """Indices of the cell's .subckt line and of its .ends line."""
    header = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(header) != 1:
        raise ValueError(f"netlist holds {len(header)} subcircuits {cell}")
    end = next((index for index in range(header[0], len(lines))
                if lines[index].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return header[0], end


def add_loads(netlist, loads, cell, substrate="vss"):
    """The netlist's lines with one capacitor a well net before the cell's .ends."""
    lines = netlist.splitlines()
    header, end = span(lines, cell)

    # every net named by a device or a port of the cell
    nets = set(lines[header].split()[2:])
    for line in lines[header + 1:end]:
        words = line.split()
        if words and words[0][0].lower() in "xmcr":
            nets.update(word for word in words[1:] if "=" not in word)
    missing = sorted(net for net in list(loads) + [substrate] if net not in nets)
    if missing:
        raise ValueError(f"nets not in the netlist: {missing}")

    added = [f"Cwell_{net} {net} {substrate} {value:.6g}" for net, value in sorted(loads.items())]
    return "\n".join(lines[:end] + ["* n-well to substrate, from the drawn wells"] + added + lines[end:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("wells")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        text = add_loads(Path(args.netlist).read_text(), read_wells(args.wells), args.cell)
    except (OSError, ValueError) as error:
        print(f"well loads: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
