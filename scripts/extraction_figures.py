"""Prints the cross-pair coupling, the p/m capacitance balance and the p/m supply coupling of a section's extracted netlist.

A node's total counts every capacitor in the netlist that touches it once: the extracted wiring
(C lines), the added well loads, cap_cmim units (valued from w and l by the kit's cmim_core
model) and cparasitic instances. The devices' own junction and gate capacitance is not in the
netlist and is left out. A node's coupling to a supply counts every capacitor between the two."""

import argparse
import math
import re
import sys
from pathlib import Path

PAIRS = [("inp", "inm"), ("n1p", "n1m"), ("outp", "outm")]
SUPPLIES = ("vdd", "vss")
COUPLING_TARGET = 2e-15
MISMATCH_TARGET = 1.0  # percent of the mean of the two halves
SUPPLY_TARGET = 1e-15

# cmim_core: area and perimeter terms
CMIM_AREA = 1.5e-15  # F/um2
CMIM_PERIMETER = 0.04e-15  # F/um

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa]?)([a-z]*)")

# Instance models that are capacitors. Anything else named like one is refused, so an
# unknown capacitor can never drop out of a total.
CAPACITOR_MODEL = re.compile(r"cap|cmim|cmom|cpar|mim", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text, unit):
    """A SPICE value with its scale factor; `unit` is the one trailing unit letter allowed."""
    match = NUMBER.fullmatch(text.lower())
    if not match or match.group(3) not in ("", unit):
        raise ValueError(text)
    value = float(match.group(1)) * SCALE[match.group(2)]
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def cmim_capacitance(width, length):
    width_um, length_um = width * 1e6, length * 1e6
    return CMIM_AREA * width_um * length_um + CMIM_PERIMETER * 2 * (width_um + length_um)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def cell_body(text, cell):
    lines = logical_lines(text)
    starts = [index for index, (_, line) in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"netlist holds {len(starts)} subcircuits {cell}")
    defined = {line.split()[1].lower() for _, line in lines
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    body = []
    for number, line in lines[starts[0] + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            return body, defined
        if keyword == ".subckt":
            raise NetlistError(f"line {number}: subcircuit {cell} has no .ends")
        body.append((number, line))
    raise NetlistError(f"subcircuit {cell} has no .ends")


def parameters(words, number):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"line {number}: cannot read {word!r}")
        values[key.lower()] = value
    return values


def read_capacitor_line(words, number):
    if len(words) != 4:
        raise NetlistError(f"line {number}: capacitor not in a form read here: {' '.join(words)}")
    value = words[3]
    if "=" in value:
        key, _, value = value.partition("=")
        if key.lower() != "c":
            raise NetlistError(f"line {number}: capacitor with {key}= instead of a value")
    try:
        farads = spice_number(value, "f")
    except ValueError:
        raise NetlistError(f"line {number}: capacitor value {value!r} cannot be read") from None
    return farads


def read_instance(words, model, number):
    nodes = [word for word in words[1:] if "=" not in word][:-1]
    values = parameters([word for word in words[1:] if "=" in word], number)
    if len(nodes) != 2:
        raise NetlistError(f"line {number}: {model} with {len(nodes)} terminals")
    if model == "cap_cmim":
        if set(values) != {"w", "l"}:
            raise NetlistError(f"line {number}: cap_cmim needs exactly w and l, has {sorted(values)}")
        try:
            width, length = spice_number(values["w"], "m"), spice_number(values["l"], "m")
        except ValueError as error:
            raise NetlistError(f"line {number}: cap_cmim size {error} cannot be read") from None
        if width <= 0 or length <= 0:
            raise NetlistError(f"line {number}: cap_cmim of {width} x {length} m")
        return nodes, cmim_capacitance(width, length)
    if model == "cparasitic":
        if set(values) != {"c"}:
            raise NetlistError(f"line {number}: cparasitic needs exactly c, has {sorted(values)}")
        try:
            return nodes, spice_number(values["c"], "f")
        except ValueError:
            raise NetlistError(f"line {number}: cparasitic value {values['c']!r} cannot be read") from None
    raise NetlistError(f"line {number}: capacitor model {model} is not valued here")


def read_capacitors(text, cell):
    """Every capacitor of the cell as (name, net, net, farads), nets in lower case."""
    body, defined = cell_body(text, cell)
    capacitors = []
    for number, line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            farads = read_capacitor_line(words, number)
            nodes = words[1:3]
        elif kind == "x":
            models = [word for word in words[1:] if "=" not in word]
            if not models:
                raise NetlistError(f"line {number}: instance without a model")
            model = models[-1].lower()
            if model in defined:
                raise NetlistError(f"line {number}: instance of subcircuit {model}, the netlist must be flat")
            if not CAPACITOR_MODEL.search(model):
                continue
            nodes, farads = read_instance(words, model, number)
        else:
            continue
        if farads < 0:
            raise NetlistError(f"line {number}: negative capacitance")
        capacitors.append((words[0], nodes[0].lower(), nodes[1].lower(), farads))
    return capacitors


def node_totals(capacitors):
    totals = {}
    for _, first, second, farads in capacitors:
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def couplings(capacitors, pairs=PAIRS):
    """Summed capacitance between each two filter nodes of different pairs."""
    pair_of = {net: index for index, pair in enumerate(pairs) for net in pair}
    found = {}
    for _, first, second, farads in capacitors:
        if first in pair_of and second in pair_of and pair_of[first] != pair_of[second]:
            key = tuple(sorted((first, second)))
            found[key] = found.get(key, 0.0) + farads
    return found


def figures(capacitors, pairs=PAIRS):
    totals = node_totals(capacitors)
    missing = [net for pair in pairs for net in pair if net not in totals]
    if missing:
        raise NetlistError(f"no capacitor on {', '.join(missing)}")

    coupled = couplings(capacitors, pairs)
    worst_pair, worst_coupling = max(coupled.items(), key=lambda item: item[1],
                                     default=(None, 0.0))

    balance = []
    for plus, minus in pairs:
        mean = (totals[plus] + totals[minus]) / 2
        if mean <= 0:
            raise NetlistError(f"{plus}/{minus} hold no capacitance")
        balance.append((100 * abs(totals[plus] - totals[minus]) / mean, plus, minus))
    worst_balance = max(balance)
    return {"totals": totals, "coupling": worst_coupling, "coupled": worst_pair,
            "mismatch": worst_balance[0], "mismatch_pair": worst_balance[1:]}


def supply_figures(capacitors, pairs=PAIRS, supplies=SUPPLIES):
    """For each pair and supply, the p/m difference of the halves' coupling to that supply."""
    filter_nodes = {net for pair in pairs for net in pair}
    coupled = {}
    for _, first, second, farads in capacitors:
        for net, other in ((first, second), (second, first)):
            if net in filter_nodes and other in supplies:
                coupled[(net, other)] = coupled.get((net, other), 0.0) + farads
    missing = [supply for supply in supplies if not any(other == supply for _, other in coupled)]
    if missing:
        raise NetlistError(f"no capacitor joins {', '.join(missing)} to a filter node")

    differences = {}
    for plus, minus in pairs:
        for supply in supplies:
            differences[(plus, minus, supply)] = abs(coupled.get((plus, supply), 0.0)
                                                     - coupled.get((minus, supply), 0.0))
    worst = max(differences, key=lambda key: (differences[key], key))
    return {"differences": differences, "supply": differences[worst], "supply_pair": worst}


def report(found, path, cell, pairs=PAIRS, supplies=SUPPLIES):
    totals = found["totals"]
    coupling_met = found["coupling"] <= COUPLING_TARGET
    mismatch_met = found["mismatch"] <= MISMATCH_TARGET
    coupled = "-".join(found["coupled"]) if found["coupled"] else "none"
    plus, minus = found["mismatch_pair"]
    lines = [f"{cell} from {path}"]
    for pair in pairs:
        lines.append(f"  {pair[0]:5s}{totals[pair[0]] * 1e15:9.2f} fF   "
                     f"{pair[1]:5s}{totals[pair[1]] * 1e15:9.2f} fF")
    lines.append(f"largest coupling between pairs  {found['coupling'] * 1e15:.3f} fF ({coupled}), "
                 f"target {COUPLING_TARGET * 1e15:g} fF, {'met' if coupling_met else 'missed'}")
    lines.append(f"largest p/m difference          {found['mismatch']:.3f} % ({plus}/{minus}), "
                 f"target {MISMATCH_TARGET:g} %, {'met' if mismatch_met else 'missed'}")
    supply_met = found["supply"] <= SUPPLY_TARGET
    for plus, minus in pairs:
        lines.append(f"  {plus}/{minus} coupling to supplies, p/m difference  "
                     + "   ".join(f"{supply} {found['differences'][(plus, minus, supply)] * 1e15:.3f} fF"
                                  for supply in supplies))
    plus, minus, supply = found["supply_pair"]
    lines.append(f"largest p/m supply difference   {found['supply'] * 1e15:.3f} fF ({plus}/{minus} to {supply}), "
                 f"target {SUPPLY_TARGET * 1e15:g} fF, {'met' if supply_met else 'missed'}")
    lines.append("Totals hold the netlist's capacitors only, not the devices' own junction "
                 "and gate capacitance.")
    return "\n".join(lines), coupling_met and mismatch_met and supply_met


def pair_list(text):
    pairs = []
    for item in text.lower().split(","):
        plus, slash, minus = item.partition("/")
        if not slash or not plus or not minus or plus == minus:
            raise argparse.ArgumentTypeError(f"{item!r} is not a pair p/m")
        pairs.append((plus, minus))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pairs", type=pair_list, default=PAIRS,
                        help="p/m pairs, comma-separated, each p/m (the sections' filter nodes if left out)")
    parser.add_argument("--supplies", type=lambda text: tuple(text.lower().split(",")), default=SUPPLIES,
                        help="supply nets, comma-separated (vdd,vss if left out)")
    args = parser.parse_args(argv)
    try:
        capacitors = read_capacitors(Path(args.netlist).read_text(), args.cell)
        found = figures(capacitors, args.pairs)
        found.update(supply_figures(capacitors, args.pairs, args.supplies))
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"extraction_figures: {args.netlist}: {error}", file=sys.stderr)
        return 2
    text, met = report(found, args.netlist, args.cell, args.pairs, args.supplies)
    print(text)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
