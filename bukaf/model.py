import math
import re

import numpy as np

CAPACITORS = ("cap_cmim", "cparasitic")

# cell roles in a biquad, by the node pairs on their inputs and outputs
ROLES = {(("inp", "inm"), ("n1p", "n1m")): "in",
         (("n1m", "n1p"), ("n1p", "n1m")): "damp",
         (("outm", "outp"), ("n1p", "n1m")): "loop",
         (("n1p", "n1m"), ("outp", "outm")): "int"}


# INPUT CHECKS
def _sweep(freqs, values, minimum=2):
    if freqs is None or values is None:
        raise ValueError("sweep is missing")
    try:
        f = np.asarray(freqs, dtype=float)
        y = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"sweep is not numeric: {error}") from None
    if f.ndim != 1 or y.shape != f.shape:
        raise ValueError(f"sweep shapes differ: {f.shape} and {y.shape}")
    if f.size < minimum:
        raise ValueError(f"sweep needs at least {minimum} points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise ValueError("sweep holds non-finite values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    return f, y


# FITS
def shunt_admittance(freqs, admittance):
    """Conductance and capacitance of y = g + j 2 pi f C, least squares over the sweep."""
    f, y = _sweep(freqs, admittance, minimum=1)
    omega = 2 * math.pi * f
    capacitance = float(np.dot(omega, y.imag) / np.dot(omega, omega))
    return float(np.mean(y.real)), capacitance


def single_pole(freqs, transfer):
    """DC value and pole (Hz) of y = g0 / (1 + j f / fp), fitted to 1/y over the sweep.

    A response that leads in phase has no such pole and is refused."""
    f, y = _sweep(freqs, transfer)
    if np.any(y == 0):
        raise ValueError("transfer is zero")
    inverse = 1 / y
    resistance = float(np.mean(inverse.real))
    if resistance <= 0:
        raise ValueError("transfer has no positive DC value")
    slope = float(np.dot(f, inverse.imag) / np.dot(f, f))
    if slope <= 0:
        raise ValueError("transfer leads in phase, so it has no lagging pole")
    return 1 / resistance, 1 / (slope * (1 / resistance))


def odd_law(volts, currents, span):
    """g1 and a3 of an odd law i = g1 (v + a3 v^3 + a5 v^5), fitted over |v| <= span.

    The even part (offset and second order) is taken out first by pairing v with -v."""
    try:
        v = np.asarray(volts, dtype=float)
        i = np.asarray(currents, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"sweep is not numeric: {error}") from None
    if v.ndim != 1 or i.shape != v.shape or not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("sweep must be two finite vectors of one length")
    if span <= 0:
        raise ValueError("span must be positive")

    # only where both v and -v were swept
    span = min(span, -v.min(), v.max())
    inside = np.abs(v) <= span * (1 + 1e-9)
    v, i = v[inside], i[inside]
    if np.count_nonzero(v > 0) < 3 or np.count_nonzero(v < 0) < 3:
        raise ValueError("sweep needs three points or more on each side inside the span")
    odd = (i - np.interp(-v, v[np.argsort(v)], i[np.argsort(v)])) / 2
    basis = np.column_stack([v, v ** 3, v ** 5])
    g1, g3, _ = np.linalg.lstsq(basis, odd, rcond=None)[0]
    if g1 <= 0:
        raise ValueError("law has no positive slope at zero")
    return float(g1), float(g3 / g1)


# PARAMETERS
# (side, role) of every cell whose input or output sits on a node pair of a biquad
NODE_CELLS = {"in": (("in", "in"),),
              "n1": (("out", "in"), ("out", "damp"), ("out", "loop"), ("in", "damp"), ("in", "int")),
              "out": (("out", "int"), ("in", "loop"))}


def node_capacitance(cells, passives, slaves):
    """Capacitance of each node pair of a biquad, each side: its own capacitors, the input or
    output capacitance of every cell on it (cells maps a role to the pair of them) and its
    slaves."""
    missing = {role for members in NODE_CELLS.values() for _, role in members} - set(cells)
    if missing:
        raise ValueError(f"no capacitance for cells {sorted(missing)}")
    unknown = (set(passives) | set(slaves)) - set(NODE_CELLS)
    if unknown:
        raise ValueError(f"no node pair {sorted(unknown)}")
    nodes = {}
    for pair, members in NODE_CELLS.items():
        total = passives.get(pair, 0.0) + sum(slaves.get(pair, ()))
        for side, role in members:
            total += cells[role][0 if side == "in" else 1]
        if not total > 0:
            raise ValueError(f"node pair {pair} has no capacitance: {total}")
        nodes[pair] = total
    return nodes


def ideal_gm(code, resistance, cell_width, replica_width, dv_units):
    """gmb of a cell as the lock law gives it, (W / W_replica) (34 + code) / (dv_units R)."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} out of range")
    if min(resistance, cell_width, replica_width, dv_units) <= 0:
        raise ValueError("lock law needs positive resistance, widths and dV units")
    return (cell_width / replica_width) * (34 + code) / (dv_units * resistance)


def agreement_pct(value, reference):
    """Distance of value from reference, in percent of the reference."""
    value, reference = float(value), float(reference)
    if not (math.isfinite(value) and math.isfinite(reference)) or value <= 0 or reference <= 0:
        raise ValueError(f"agreement needs two positive figures: {value}, {reference}")
    return abs(value / reference - 1) * 100


def level_crossing(x, y, level):
    """First x at which y rises through level, interpolated on log x; x must increase."""
    x, y = _sweep(x, y)
    y = y.real
    if y[0] >= level:
        raise ValueError(f"sweep starts at or above {level}")
    for index in range(1, x.size):
        if y[index] >= level:
            fraction = (level - y[index - 1]) / (y[index] - y[index - 1])
            return float(x[index - 1] * (x[index] / x[index - 1]) ** fraction)
    raise ValueError(f"sweep never reaches {level}")


def va_parameters(text):
    """Names of the parameters that a Verilog-A module declares."""
    code = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    return re.findall(r"\bparameter\s+(?:real|integer)\s+(\w+)\s*=", code)


# NETLISTS
def _cards(text):
    """Lines of a netlist with continuations joined and comments dropped, in lower case."""
    cards = []
    for line in text.splitlines():
        line = line.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return [card.lower() for card in cards]


def subcircuit(text, name):
    """Header words and body cards of one subcircuit of a netlist."""
    cards = _cards(text)
    name = name.lower()
    starts = [index for index, card in enumerate(cards)
              if card.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"netlist holds {len(starts)} subcircuits {name}")
    body = []
    for card in cards[starts[0] + 1:]:
        if card.split()[0] == ".ends":
            return cards[starts[0]].split(), body
        if card.split()[0] == ".subckt":
            break
        body.append(card)
    raise ValueError(f"subcircuit {name} has no .ends")


def _split(card):
    """Element name, nets, model and parameters of an instance card."""
    words = re.sub(r"\s*=\s*", "=", card).split()
    plain = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], plain, params


def split_header(words):
    ports = [word for word in words[2:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[2:] if "=" in word)
    return ports, params


def capacitor_cards(body):
    """(name, net, net, card) of every capacitor: C elements and the kit's capacitor cells."""
    found = []
    for card in body:
        name, plain, _ = _split(card)
        if name.startswith("c") and len(plain) >= 3:
            found.append((name, plain[0], plain[1], card))
        elif name.startswith("x") and len(plain) >= 3 and plain[-1] in CAPACITORS:
            found.append((name, plain[0], plain[1], card))
    return found


def passive_copy(header, body, pair, name):
    """A subcircuit (p m g) with the capacitors of a cell, the two nets of pair on p and m and
    every other net on g, so that an AC drive of p and m gives the pair's own capacitance."""
    _, params = split_header(header)
    mapping = {pair[0]: "p", pair[1]: "m"}
    lines = [f".subckt {name} p m g " + " ".join(f"{k}={v}" for k, v in params.items())]
    lines += [card for card in body if card.startswith(".param")]
    count = 0
    for element, first, second, card in capacitor_cards(body):
        a, b = mapping.get(first, "g"), mapping.get(second, "g")
        if a == b:
            continue
        words = card.split()
        words[1], words[2] = a, b
        lines.append(" ".join(words))
        count += 1
    lines.append(f".ends {name}")
    return lines, count


def stripped_copy(header, body, name):
    """The subcircuit without its capacitors, for a section whose own netlist holds them."""
    capacitors = {found[3] for found in capacitor_cards(body)}
    kept = [card for card in body if card not in capacitors]
    return [" ".join([header[0], name] + header[2:])] + kept + [f".ends {name}"]


def instances(body, model):
    """(name, nets, params) of the instances of a subcircuit model."""
    found = []
    for card in body:
        name, plain, params = _split(card)
        if name.startswith("x") and plain and plain[-1] == model.lower():
            found.append((name, plain[:-1], params))
    return found


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a plain number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def cell_size(finger, fingers):
    """(finger width, finger count) from their netlist values, the width on a 1e-12 m grid."""
    return round(number(finger), 12), int(round(number(fingers)))


def cell_sizes(body, cell_header):
    """Finger width and finger count of each cell role of a biquad, from its gm_cell instances."""
    _, defaults = split_header(cell_header)
    sizes = {}
    for name, nets, params in instances(body, "gm_cell"):
        if len(nets) < 4:
            raise ValueError(f"{name} has {len(nets)} nets")
        role = ROLES.get((tuple(nets[0:2]), tuple(nets[2:4])))
        if role is None:
            raise ValueError(f"{name} sits on no known pair of nodes: {nets[:4]}")
        if role in sizes:
            raise ValueError(f"two cells take the role {role}")
        merged = dict(defaults, **params)
        try:
            sizes[role] = cell_size(merged["wf"], merged["fingers"])
        except KeyError as missing:
            raise ValueError(f"{name} has no {missing} parameter") from None
    if set(sizes) != set(ROLES.values()):
        raise ValueError(f"cells missing: {sorted(set(ROLES.values()) - set(sizes))}")
    return sizes


def flat_cell_sizes(body, gate="vbp", supply="vdd", device="sg13_lv_pmos"):
    """Finger width and finger count of each cell role of a flat (extracted) biquad, from the
    fingers of its input devices: gate on vbp, well on the role's first input net, and one
    end on the opposite output net and the other on vdd."""
    sizes = {}
    for (inputs, outputs), role in ROLES.items():
        widths = []
        for card in body:
            name, plain, params = _split(card)
            if not name.startswith("x") or len(plain) != 5 or plain[4] != device:
                continue
            drain, gate_net, source, well = plain[:4]
            if gate_net == gate and well == inputs[0] and {drain, source} == {outputs[1], supply}:
                if "w" not in params:
                    raise ValueError(f"{name} has no w parameter")
                widths.append(number(params["w"]) * number(params.get("m", "1")))
        if not widths:
            raise ValueError(f"no input fingers for the cell role {role}")
        sizes[role] = (round(sum(widths) / len(widths), 12), len(widths))
    return sizes
