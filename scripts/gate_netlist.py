#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

STDCELL_DIR = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
CELL_SPICE = STDCELL_DIR / "spice/sg13g2_stdcell.spice"
CELL_LIBERTY = STDCELL_DIR / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}

TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<escaped>\\\S+)
      | (?P<number>\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<punct>[()\[\]{};:,.=])
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


# CELL LIBRARY

def read_cell_pins(spice_path):
    """Pin order of every .subckt in the cell SPICE file."""
    text = Path(spice_path).read_text()
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{spice_path}: no .subckt found")
    return pins


def read_cell_directions(liberty_path):
    """Direction of every signal pin in the Liberty file."""
    directions = {}
    cell = pin = None
    for line in Path(liberty_path).read_text().splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if match:
            cell, pin = match.group(1), None
            directions[cell] = {}
            continue
        match = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if match and cell:
            pin = match.group(1)
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?", line)
        if match and cell and pin and pin not in directions[cell]:
            directions[cell][pin] = match.group(1)
    return directions


# VERILOG PARSER

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of file")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistError(f"line {token[2]}: expected {wanted!r}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "punct":
            self.index += 1
            return True
        return False

    def number(self):
        token = self.take("number")
        if "'" in token[1]:
            raise NetlistError(f"line {token[2]}: sized constant where an index was expected")
        return int(token[1])

    def range(self):
        if not self.accept("["):
            return None
        msb = self.number()
        self.take("punct", ":")
        lsb = self.number()
        self.take("punct", "]")
        return msb, lsb

    def names(self):
        names = [self.take("name")[1]]
        while self.accept(","):
            names.append(self.take("name")[1])
        self.take("punct", ";")
        return names

    def net(self):
        token = self.peek()
        if token[0] == "number":
            raise NetlistError(
                f"line {token[2]}: constant {token[1]} on a cell pin, map constants to tie cells"
            )
        if token[1] == "{":
            raise NetlistError(f"line {token[2]}: concatenation on a cell pin is not supported")
        name = self.take("name")[1]
        if self.accept("["):
            bit = self.number()
            self.take("punct", "]")
            return (name, bit), token[2]
        return (name, None), token[2]

    def instance(self, cell):
        _, name, line = self.take("name")
        self.take("punct", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                self.take("punct", ".")
                pin, pin_line = self.take("name")[1:]
                if pin in pins:
                    raise NetlistError(f"line {pin_line}: pin {pin} of {name} connected twice")
                self.take("punct", "(")
                pins[pin] = None if self.accept(")") else self.net()
                if pins[pin] is not None:
                    self.take("punct", ")")
                if self.accept(")"):
                    break
                self.take("punct", ",")
        self.take("punct", ";")
        return {"cell": cell, "name": name, "pins": pins, "line": line}

    def module(self):
        self.take("name", "module")
        module = {"name": self.take("name")[1], "ports": [], "wires": {}, "directions": {},
                  "instances": []}
        self.take("punct", "(")
        if not self.accept(")"):
            module["ports"] = [self.take("name")[1]]
            while self.accept(","):
                module["ports"].append(self.take("name")[1])
            self.take("punct", ")")
        self.take("punct", ";")

        while True:
            kind, value, line = self.take()
            if kind != "name":
                raise NetlistError(f"line {line}: unexpected {value!r}")
            if value == "endmodule":
                break
            if value in ("input", "output", "inout", "wire"):
                width = self.range()
                for name in self.names():
                    if value != "wire":
                        module["directions"][name] = value
                    module["wires"].setdefault(name, width)
            elif value in ("assign", "always", "initial", "reg", "parameter", "localparam"):
                raise NetlistError(
                    f"line {line}: '{value}' is not a gate netlist statement"
                    " (write the netlist after splitnets and opt_clean -purge)"
                )
            else:
                module["instances"].append(self.instance(value))

        if self.peek()[0] != "end":
            raise NetlistError(f"line {self.peek()[2]}: only one module is supported")
        return module


def parse_verilog(text):
    return Parser(tokenize(text)).module()


# NET NAMES

def bits_of(width):
    if width is None:
        return [None]
    low, high = min(width), max(width)
    return list(range(low, high + 1))


def spice_name(net):
    name, bit = net
    text = name if bit is None else f"{name}{bit}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def check_net(module, net, line):
    name, bit = net
    if name not in module["wires"]:
        raise NetlistError(f"line {line}: undeclared net {name}")
    width = module["wires"][name]
    if bit is None and width is not None:
        raise NetlistError(f"line {line}: bus {name} used as a single bit")
    if bit is not None and bit not in bits_of(width):
        raise NetlistError(f"line {line}: bit {name}[{bit}] is out of range")


# SUBCIRCUIT

def build_subckt(module, cell_pins, cell_directions):
    for name in module["directions"]:
        if name not in module["ports"]:
            raise NetlistError(f"{name} has a direction but is not in the port list")
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
        if module["directions"][port] == "inout":
            raise NetlistError(f"inout port {port} is not supported")

    port_bits = [(port, bit) for port in module["ports"] for bit in bits_of(module["wires"][port])]
    drivers = {}
    loads = set()
    for port, bit in port_bits:
        if module["directions"][port] == "input":
            drivers[(port, bit)] = f"input port {spice_name((port, bit))}"
        else:
            loads.add((port, bit))

    nodes = {}

    def node(net):
        text = spice_name(net)
        other = nodes.setdefault(text.lower(), net)
        if other != net or text.lower() in ("0", "gnd", *SUPPLY_PINS.values()):
            raise NetlistError(f"net {spice_name(net)} clashes with another node name")
        return text

    for net in port_bits:
        node(net)

    lines = []
    instance_names = set()
    for instance in module["instances"]:
        cell, name, line = instance["cell"], instance["name"], instance["line"]
        if cell not in cell_pins:
            raise NetlistError(f"line {line}: cell {cell} is not in the cell SPICE file")
        if cell not in cell_directions:
            raise NetlistError(f"line {line}: cell {cell} is not in the Liberty file")
        directions = cell_directions[cell]
        for pin in instance["pins"]:
            if pin not in cell_pins[cell] or pin in SUPPLY_PINS:
                raise NetlistError(f"line {line}: cell {cell} has no signal pin {pin}")

        element = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if element.lower() in instance_names:
            raise NetlistError(f"line {line}: instance name {element} is used twice")
        instance_names.add(element.lower())

        connections = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
                continue
            direction = directions.get(pin)
            connected = instance["pins"].get(pin)
            if connected is None:
                if direction != "output":
                    raise NetlistError(f"line {line}: input {pin} of {name} is not connected")
                connections.append(f"{element}_{pin}_nc")
                continue
            net, net_line = connected
            check_net(module, net, net_line)
            if direction == "output":
                if net in drivers:
                    raise NetlistError(
                        f"line {line}: net {spice_name(net)} is driven by {name} and by {drivers[net]}"
                    )
                drivers[net] = name
            else:
                loads.add(net)
            connections.append(node(net))
        lines.append(" ".join([element, *connections, cell]))

    for net in sorted(loads, key=spice_name):
        if net not in drivers:
            raise NetlistError(f"net {spice_name(net)} has no driver")

    ports = [spice_name(net) for net in port_bits] + list(SUPPLY_PINS.values())
    return ports, lines


def render(module, ports, lines, source):
    header = [
        f"* Generated by scripts/gate_netlist.py from {Path(source).name}, do not edit.",
        f"* Gate netlist of {module['name']} on the sg13g2 standard cells.",
        f"* The bench must include $PDK_ROOT/{CELL_SPICE}",
        "",
        f".subckt {module['name']} {' '.join(ports)}",
    ]
    return "\n".join(header + lines + [f".ends {module['name']}", ""])


def main(argv=None):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser = argparse.ArgumentParser(
        description="Write an ngspice subcircuit of sg13g2 cells from a Yosys gate netlist."
    )
    parser.add_argument("netlist", help="Yosys gate-level Verilog")
    parser.add_argument("-o", "--output", required=True, help="SPICE subcircuit to write")
    parser.add_argument("--cells", default=pdk_root / CELL_SPICE, help="cell SPICE file")
    parser.add_argument("--liberty", default=pdk_root / CELL_LIBERTY, help="cell Liberty file")
    args = parser.parse_args(argv)

    try:
        cell_pins = read_cell_pins(args.cells)
        cell_directions = read_cell_directions(args.liberty)
        try:
            module = parse_verilog(Path(args.netlist).read_text())
            ports, lines = build_subckt(module, cell_pins, cell_directions)
        except NetlistError as error:
            raise NetlistError(f"{args.netlist}: {error}") from None
    except (NetlistError, OSError) as error:
        print(f"gate_netlist: error: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(module, ports, lines, args.netlist))
    return 0


if __name__ == "__main__":
    sys.exit(main())
