"""Shared parts of the BUKAF command testbenches: the deck, the trim and the mode change."""

import os
import sys
from dataclasses import dataclass

import numpy as np
from pathlib import Path

from bukaf import measure
from bukaf import trim as trim_search
from bukaf.ngspice import NgspiceError, Session

ROOT = Path(__file__).resolve().parents[1]

# Every analog block of the macro. The sign-off netlist holds the blocks that its
# configuration lists as cells (schematic or extracted); the rest come from circuits/.
BLOCKS = ("gm_cell", "cm_slave", "error_amp", "vcm_ref", "test_buffer",
          "biquad_lq", "biquad_hq", "bias_dac", "cmfb_master", "bias_core", "bukaf_core")

TRIM_VDD = 0.6
TRIM_TEMP = 27.0
IREF = 1e-6
IREF_TNOM = 300.15
INPUT_RESISTANCE = 10e3
OUTPUT_LOAD = 200e-15
PROBE_LOAD = 10e-12
PIN_RESISTANCE = 1e3
REFERENCE_RESISTANCE = 1e9
REFERENCE_CAPACITANCE = 1e-12


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vdd_test: float
    directory: Path
    header: Path
    netlist: Path


def corner_from_environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDD_TEST",
             "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("missing environment: " + " ".join(missing))
    corner = Corner(name=os.environ["SIGNOFF_CORNER"],
                    vdd=float(os.environ["SIGNOFF_VDD"]),
                    temp=float(os.environ["SIGNOFF_TEMP"]),
                    vdd_test=float(os.environ["SIGNOFF_VDD_TEST"]),
                    directory=Path(os.environ["SIGNOFF_DIR"]),
                    header=Path(os.environ["SIGNOFF_HEADER"]),
                    netlist=Path(os.environ["SIGNOFF_NETLIST"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise RuntimeError(f"missing file {path}")
    return corner


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def write_curve(corner, name, columns):
    """A curve of the run as name.csv in its run folder, for the datasheet's plots."""
    names = list(columns)
    data = np.column_stack([np.real(columns[key]) for key in names])
    np.savetxt(corner.directory / f"{name}.csv", data, delimiter=",", fmt="%.6g",
               header=",".join(names), comments="")


# DECK
def defined_subcircuits(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def block_files(corner, extra=()):
    """Files of the blocks that the sign-off netlist does not define."""
    defined = defined_subcircuits(corner.netlist)
    return [ROOT / "circuits" / (block + ".spice")
            for block in BLOCKS + tuple(extra) if block not in defined]


def source_lines(corner, supply_ramp=None, pins=True):
    """The supplies, the PTAT reference into iref and the control pins code0..code4 and
    test_en, each pin driven through 1 kOhm at vdd levels from a source vk_<pin> set to 0 or 1."""
    lines = [
        "",
        "* SUPPLIES",
        f"vdd vdd 0 dc {TRIM_VDD}" + (f" pwl(0 0 {supply_ramp[0]} {supply_ramp[1]})" if supply_ramp else ""),
        f"vdt vdd_test 0 dc {corner.vdd_test}",
        "",
        "* PTAT REFERENCE, sunk by the macro, with the source's own impedance and pad",
        f"biref vdd iref i = {IREF}*(temper+273.15)/{IREF_TNOM}",
        f"rref vdd iref {REFERENCE_RESISTANCE}",
        f"cref iref 0 {REFERENCE_CAPACITANCE}",
        "",
        "* CONTROL PINS at vdd levels, each from a 1 kOhm driver",
    ]
    for pin in ([f"code{bit}" for bit in range(5)] + ["test_en"]) if pins else []:
        lines += [f"vk_{pin} k_{pin} 0 dc 0",
                  f"bd_{pin} d_{pin} 0 v = v(vdd)*v(k_{pin})",
                  f"rd_{pin} d_{pin} {pin} {PIN_RESISTANCE}"]
    return lines


def deck(corner, title, levels=None, top="bukaf_core", extra=(), tone=None, supply_ramp=None,
         pins=True, input_cm=None):
    """Lines of a deck: models, cells, the macro with its pins driven, loads and the input.

    tone = (amplitude_each_side, frequency) adds a differential sine for transients;
    supply_ramp = (seconds, final_volts) ramps vdd from 0 in transients, while the
    operating point and AC analyses keep 0.6 V; input_cm holds the input common mode at
    that voltage from the source vcm_in instead of v(vdd)/2."""
    lines = [f"* BUKAF {title} testbench",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    if levels is None:
        levels = block_files(corner)
    lines += [f".include {level}" for level in levels]
    lines += source_lines(corner, supply_ramp, pins)
    lines += [
        "",
        "* INPUT at vdd/2 through 10 kOhm a side",
        "bcm cm 0 v = v(vdd)/2" if input_cm is None else f"vcm_in cm 0 dc {input_cm:.6g}",
        "vinp sp cm dc 0 ac 0.5" + (f" sin(0 {tone[0]} {tone[1]})" if tone else ""),
        "vinm sm cm dc 0 ac 0.5 180" + (f" sin(0 {-tone[0]} {tone[1]})" if tone else ""),
        f"rsp sp inp {INPUT_RESISTANCE}",
        f"rsm sm inm {INPUT_RESISTANCE}",
        "",
        "* LOADS",
        f"clp outp 0 {OUTPUT_LOAD}",
        f"clm outm 0 {OUTPUT_LOAD}",
    ]
    for pin in ("tbi_p", "tbi_m", "tbo_p", "tbo_m"):
        lines.append(f"cprobe_{pin} {pin} 0 {PROBE_LOAD}")
    lines += list(extra)
    if top:
        lines += ["", "xdut inp inm outp outm iref code0 code1 code2 code3 code4 test_en",
                  f"+ tbi_p tbi_m tbo_p tbo_m vdd vdd_test 0 {top}"]
    lines.append(".end")
    return lines


def transient_options(session):
    # SG13G2 runs stop with "timestep too small" under trapezoidal integration
    session.command("option method=gear reltol=1e-4")


GUESS_SUFFIX = " operating-point guess"


def nodeset_lines(session, plot, per_line=20):
    """.nodeset cards for every node voltage of an operating-point plot."""
    values = []
    for name in session.names(plot):
        if "#" in name or "(" in name or name.lower() in ("time", "frequency", "temp-sweep"):
            continue
        value = float(np.real(session.vector(name, plot))[0])
        if not np.isfinite(value):
            raise NgspiceError(f"operating-point guess: {name} is {value}")
        values.append(f"v({name})={value:.9g}")
    if not values:
        raise NgspiceError("operating-point guess: the plot holds no node voltage")
    return [".nodeset " + " ".join(values[start:start + per_line])
            for start in range(0, len(values), per_line)]


def open_session(corner, lines, guess=True):
    """A session on the deck. With guess, a copy of the deck is first solved in the trim's
    first state (test mode at code 31), and the deck is loaded with that solution as its
    .nodeset, so that later operating points start their Newton iterations near the answer.
    From zero each operating point of the macro needs dynamic gmin stepping, about 3 s, against
    0.3 to 0.6 s from the guess. The solution is still the deck's own, since ngspice frees the
    nodes once it has converged with them held. A uic transient would start from the guess, so
    a deck that starts one from zero is opened without it."""
    # ngspice takes one card a string, so entries that hold several lines are split
    lines = "\n".join(lines).splitlines()
    (corner.directory / "deck.spice").write_text("\n".join(lines) + "\n")
    if not guess:
        session = Session(lines, corner.directory / "ngspice.log")
        session.plain_title = session.title
        return session

    # OPERATING-POINT GUESS, from a copy of the deck under its own title
    session = Session([lines[0] + GUESS_SUFFIX] + lines[1:], corner.directory / "ngspice.log")
    session.plain_title = session.title
    test_mode(session, corner)
    apply_code(session, 31)
    plot = session.run("op")
    nodesets = nodeset_lines(session, plot)
    session.destroy(plot)
    body = lines[:-1] if lines[-1].strip().lower() == ".end" else lines
    (corner.directory / "nodeset.spice").write_text("\n".join(nodesets) + "\n")
    session.guessed.add(session.load(body + nodesets + [".end"]))
    return session


def select_plain(session):
    """Makes the deck's copy without a .nodeset guess current, for uic transients; its sources
    and temperature are those it was left with, so the caller sets its mode again."""
    session.select(session.plain_title)


# MODES
def apply_code(session, code):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} out of range")
    for bit in range(5):
        session.alter(f"vk_code{bit}", (code >> bit) & 1)


def test_mode(session, corner):
    session.alter("vdd", TRIM_VDD)
    session.alter("vdt", corner.vdd_test)
    session.alter("vk_test_en", 1)
    session.set_temperature(TRIM_TEMP)


def mission_mode(session, corner, code):
    apply_code(session, code)
    session.alter("vk_test_en", 0)
    session.alter("vdt", 0)
    session.alter("vdd", corner.vdd)
    session.set_temperature(corner.temp)


def trim(session, corner):
    """Production trim through both test buffers at 0.6 V and 27 C; logs every step."""
    test_mode(session, corner)
    instrument = trim_search.NgspiceInstrument(
        session, lambda code: apply_code(session, code),
        "v(tbo_p)-v(tbo_m)", "v(tbi_p)-v(tbi_m)")
    result = trim_search.search(instrument)
    trim_search.write_log(result, corner.directory / "trim.log")
    report("trim_code", result.code)
    report("trim_error_db", result.error_db)
    report("trim_pinned", 1 if result.pinned else 0)
    report("trim_out_of_range", 1 if result.out_of_range else 0)
    return result


def main(body):
    """Runs one bench body(corner); any simulation or measurement failure exits non-zero."""
    try:
        body(corner_from_environment())
    except (NgspiceError, ValueError, RuntimeError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


# CELL PROBE
# A drawn section is flat in its extraction, so no device of it can be read by name. The probe is
# a schematic gm_cell in a deck of its own, with its wells and outputs held at the common mode of
# a node pair and its gate on the macro's vbp, read after an operating point of the macro.
CELL_PROBE_TITLE = "* BUKAF cell probe"


def cell_probe_deck(corner):
    return [CELL_PROBE_TITLE,
            f".include {corner.header}",
            f".include {corner.netlist}",
            *[f".include {level}" for level in block_files(corner)],
            f"vpdd pdd 0 dc {TRIM_VDD}",
            "vpbp pbp 0 dc 0",
            "vpnode pnode 0 dc 0",
            "xprobe pnode pnode pnode pnode 0 pbp pdd 0 gm_cell",
            ".end"]


def cell_probe(session, corner, vdd, vbp, node):
    """(net gmb, input gmb, input current) of the probe cell at this bias and the session's
    temperature; the session's own circuit is current again afterwards."""
    macro, temperature = session.title, session.temperature
    if session.loaded(CELL_PROBE_TITLE):
        session.select(CELL_PROBE_TITLE)
    else:
        session.load(cell_probe_deck(corner))
    session.alter("vpdd", vdd)
    session.alter("vpbp", vbp)
    session.alter("vpnode", node)
    session.set_temperature(temperature)
    plot = session.run("op")
    device = "@n.xprobe.{}.nsg13_lv_pmos[{}]"
    gmb = abs(float(session.evaluate(device.format("xmip", "gmb"), plot)[0]))
    dummy = abs(float(session.evaluate(device.format("xmdp", "gmb"), plot)[0]))
    current = abs(float(session.evaluate(device.format("xmip", "ids"), plot)[0]))
    session.destroy(plot)
    session.select(macro)
    return gmb - dummy, gmb, current


def probe_bias(session, plot):
    """vdd, vbp and the common mode of the pair between the sections, from a macro plot."""
    def read(node):
        return float(np.real(session.evaluate(f"v({node})", plot)[0]))
    return read("vdd"), read("xdut.vbp"), (read("xdut.midp") + read("xdut.midm")) / 2


# LOOP PROBES
def probed_levels(corner, edits):
    """Copies of the level files with some nets split, for loop-gain probes.

    edits maps a level name to (old, new) text pairs; each old text must occur exactly once."""
    paths = []
    sources = block_files(corner)
    missing = set(edits) - {source.stem for source in sources}
    if missing:
        raise RuntimeError(f"probe edits name blocks that the netlist holds: {sorted(missing)}")
    for source in sources:
        level = source.stem
        if level not in edits:
            paths.append(source)
            continue
        text = source.read_text()
        for old, new in edits[level]:
            if text.count(old) != 1:
                raise RuntimeError(f"probe edit of {level} found {text.count(old)} copies of {old!r}")
            text = text.replace(old, new)
        copy = corner.directory / (level + "_probe.spice")
        copy.write_text(text)
        paths.append(copy)
    return paths


def loop_gain(session, probe, injector, driver, load, sweep):
    """Loop gain by Middlebrook's double injection at one break.

    probe is a 0 V series source from the load side (+) to the driver side (-), injector a
    current source into the load side; both carry AC 0 until used here."""
    session.command(f"alter {probe} acmag=1")
    plot = session.run(f"ac {sweep}")
    freqs = np.real(session.vector("frequency", plot))
    voltage_ratio = -session.evaluate(f"v({driver})", plot) / session.evaluate(f"v({load})", plot)
    session.destroy(plot)
    session.command(f"alter {probe} acmag=0")
    session.command(f"alter {injector} acmag=1")
    plot = session.run(f"ac {sweep}")
    current = session.evaluate(f"i({probe})", plot)
    session.destroy(plot)
    session.command(f"alter {injector} acmag=0")
    # the probe's current flows from the load side into the driver, against the driver's own
    return freqs, measure.double_injection(voltage_ratio, current / (1 - current))
