import numpy as np
from pathlib import Path

from bukaf import bench
from bukaf import model as fit
from benches import response

ROOT = bench.ROOT
MODEL_SOURCE = ROOT / "model" / "bukaf.va"
MODEL_OSDI = ROOT / "build" / "model" / "bukaf.osdi"
W_REPLICA = 18.75e-6
DV_UNITS = 9
SECTIONS = ("biquad_lq", "biquad_hq")
PAIRS = {"in": ("inp", "inm"), "n1": ("n1p", "n1m"), "out": ("outp", "outm")}
CORE_PAIRS = {"in": ("inp", "inm"), "mid": ("midp", "midm"), "out": ("outp", "outm")}
POLE_BAND = (100e3, 10e6)
LAW_SPAN = 0.15  # differential volts of the odd fit
LAW_SWEEP = 0.2

LOCK_TITLE = "* BUKAF model lock"
CELLS_TITLE = "* BUKAF model cells"
NODES_TITLE = "* BUKAF model nodes"


# NETLIST TEXT
def _subcircuit(corner, name):
    """Header and body of a block, from the sign-off netlist or else from circuits/."""
    for path in [corner.netlist] + bench.block_files(corner):
        if name in bench.defined_subcircuits(path):
            return fit.subcircuit(Path(path).read_text(), name)
    raise RuntimeError(f"no netlist defines {name}")


def _includes(corner, title):
    return ([title, f".include {corner.header}", f".include {corner.netlist}"] +
            [f".include {level}" for level in bench.block_files(corner)])


def _value(session, plot, expression):
    return float(np.real(session.evaluate(expression, plot)[0]))


def use_circuit(session, corner, title, build):
    """Makes a block deck the current circuit, loading it from build() on first use."""
    if session.loaded(title):
        session.select(title)
        return
    lines = build()
    (corner.directory / f"{title.split()[-1]}_deck.spice").write_text("\n".join(lines) + "\n")
    session.load(lines)


# LOCK
def lock_deck(corner):
    lines = _includes(corner, LOCK_TITLE) + [
        "",
        "* SUPPLIES, mission mode",
        f"vdd vdd 0 dc {corner.vdd}",
        "vdt vdd_test 0 dc 0",
        f"biref vdd iref i = {bench.IREF}*(temper+273.15)/{bench.IREF_TNOM}",
        f"rref vdd iref {bench.REFERENCE_RESISTANCE}",
        f"cref iref 0 {bench.REFERENCE_CAPACITANCE}",
        "",
        "* CODE, set by alter",
    ]
    lines += [f"vcode{bit} code{bit} 0 dc 0" for bit in range(5)]
    lines += ["vtest_en test_en 0 dc 0",
              "",
              "* BIAS BLOCKS as in bukaf_core",
              "xref vcm vdd 0 vcm_ref",
              "xdac iref code0 code1 code2 code3 code4 test_en vcm vbp vbp vbt vbt_test vdd vdd_test 0 bias_dac",
              "xcmfb vcm vngm vngm vbp vbt vdd 0 cmfb_master",
              "",
              "* NODE PAIR, a cell in the damping connection held by its slave",
              "* The slaves hold every pair a millivolt or two above vcm, and gmb follows the wells",
              "* by gmb/ID, so the cell deck sets its ports to this pair's common mode.",
              "xpaircell pairm pairp pairp pairm pairng vbp vdd 0 gm_cell",
              "xpairslave pairp pairm pairng vngm vcm vbp vdd 0 cm_slave",
              ".end"]
    return lines


def measure_lock(session, corner, code, temperature):
    use_circuit(session, corner, LOCK_TITLE, lambda: lock_deck(corner))
    for bit in range(5):
        session.alter(f"vcode{bit}", corner.vdd if (code >> bit) & 1 else 0)
    session.set_temperature(temperature)
    plot = session.run("op")
    nodes = {node: _value(session, plot, f"v({node})")
             for node in ("vbp", "vngm", "vcm", "vbt_test", "xdac.wa", "xdac.wb", "pairp", "pairm")}
    switch = "@n.xdac.{}.nsg13_lv_nmos[ids]"
    dv_current = abs(_value(session, plot, switch.format("xmsdv")))
    dac_current = sum(abs(_value(session, plot, switch.format(device)))
                      for device in ("xms34", "xms0", "xms1", "xms2", "xms3", "xms4"))
    gmb = "@n.xdac.{}.nsg13_lv_pmos[gmb]"
    replica = np.mean([abs(_value(session, plot, gmb.format(input_device))) -
                       abs(_value(session, plot, gmb.format(dummy)))
                       for input_device, dummy in (("xmra", "xmda"), ("xmrb", "xmdb"))])
    session.destroy(plot)
    dv = nodes["xdac.wb"] - nodes["xdac.wa"]
    if not dv_current > 0 or not dv / dv_current > 0:
        raise ValueError(f"dV branch gives no resistance: {dv} V at {dv_current} A")
    return {"vbp": nodes["vbp"], "vngm": nodes["vngm"], "vcm": nodes["vcm"],
            "vnode": (nodes["pairp"] + nodes["pairm"]) / 2,
            "vbt_test": nodes["vbt_test"], "r_dv": dv / dv_current, "dv": dv,
            "ratio": dac_current / dv_current, "gmb_replica": replica}


# CELLS, SLAVES AND BUFFERS
def _pair(prefix, side):
    """Sources of one port pair from vnode, driven in antiphase by _drive."""
    return [f"v{prefix}{side}p {prefix}{side}p vnode dc 0 ac 0",
            f"v{prefix}{side}m {prefix}{side}m vnode dc 0 ac 0 180"]


def _two_port(prefix, subckt, params=""):
    """A block with its input pair and output pair each on its own source from vnode."""
    return _pair(prefix, "i") + _pair(prefix, "o") + [
        f"x{prefix} {prefix}ip {prefix}im {prefix}op {prefix}om vngm vbp vdd 0 {subckt} {params}"]


def _slave(prefix, subckt, params=""):
    return _pair(prefix, "i") + [f"x{prefix} {prefix}ip {prefix}im vngm vngm vcm vbp vdd 0 {subckt} {params}"]


def _buffer(prefix):
    return _pair(prefix, "i") + [
        f"c{prefix}op {prefix}op 0 {bench.PROBE_LOAD}",
        f"c{prefix}om {prefix}om 0 {bench.PROBE_LOAD}",
        f"x{prefix} {prefix}ip {prefix}im {prefix}op {prefix}om vbt_test vdd_test 0 test_buffer"]


def blocks(corner):
    """The sections' structure: which cells, slaves and buffers each node pair carries."""
    cell_header, cell_body = _subcircuit(corner, "gm_cell")
    slave_header, slave_body = _subcircuit(corner, "cm_slave")
    sections = {}
    for section in SECTIONS:
        header, body = _subcircuit(corner, section)
        flat = not fit.instances(body, "gm_cell")
        if flat:
            # an extracted section holds its cells flat, so its slaves come from its schematic
            roles_body = fit.subcircuit((ROOT / "circuits" / f"{section}.spice").read_text(), section)[1]
        else:
            roles_body = body
        slaves = {}
        for name, nets, params in fit.instances(roles_body, "cm_slave"):
            pair = next((key for key, nodes in PAIRS.items() if tuple(nets[:2]) == nodes), None)
            if pair is None:
                raise ValueError(f"{section}.{name} sits on no node pair: {nets[:2]}")
            slaves[pair] = slaves.get(pair, 0) + 1
        # a drawn section's cells are sized from its own input fingers
        sizes = fit.flat_cell_sizes(body) if flat else fit.cell_sizes(roles_body, cell_header)
        sections[section] = {"header": header, "body": body, "flat": flat, "slaves": slaves,
                             "sizes": sizes}
    core_header, core_body = _subcircuit(corner, "bukaf_core")
    buffers = {}
    for name, nets, _ in fit.instances(core_body, "test_buffer"):
        pair = next((key for key, nodes in CORE_PAIRS.items() if tuple(nets[:2]) == nodes), None)
        if pair is None:
            raise ValueError(f"bukaf_core.{name} sits on no node pair: {nets[:2]}")
        buffers[pair] = buffers.get(pair, 0) + 1
    _, defaults = fit.split_header(cell_header)
    standard = fit.cell_size(defaults["wf"], defaults["fingers"])
    sizes = sorted({standard} | {size for section in sections.values()
                                 for size in section["sizes"].values()})
    return {"sections": sections, "core": (core_header, core_body), "buffers": buffers,
            "cell": (cell_header, cell_body), "slave": (slave_header, slave_body),
            "standard": standard, "size_prefix": {size: str(index) for index, size in enumerate(sizes)}}


def cell_deck(corner, structure):
    lines = _includes(corner, CELLS_TITLE)
    lines += fit.stripped_copy(*structure["cell"], "gm_cell_bare")
    lines += fit.stripped_copy(*structure["slave"], "cm_slave_bare")
    lines += [
        "",
        "* BIAS from the lock deck, set by alter, with every port at the node pairs' common mode",
        f"vdd vdd 0 dc {corner.vdd}",
        "vdt vdd_test 0 dc 0",
        "vbp vbp 0 dc 0",
        "vngm vngm 0 dc 0",
        "vcm vcm 0 dc 0",
        "vnode vnode 0 dc 0",
        "vbt_test vbt_test 0 dc 0",
        "",
        "* CELLS of every size, with and without their well estimate",
    ]
    for (finger, fingers), index in structure["size_prefix"].items():
        size = f"wf={finger:.6g} fingers={fingers}"
        lines += _two_port(f"cell{index}", "gm_cell", size) + _two_port(f"bare{index}", "gm_cell_bare", size)
    lines += ["", "* LAW, differential DC sweep",
              "vdiff diff 0 dc 0",
              "blawp lawip 0 v = v(vnode) + v(diff)/2",
              "blawm lawim 0 v = v(vnode) - v(diff)/2",
              "vlawop lawop vnode dc 0",
              "vlawom lawom vnode dc 0",
              "xlaw lawip lawim lawop lawom vngm vbp vdd 0 gm_cell"]
    lines += ["", "* SLAVES"]
    lines += _slave("slave", "cm_slave")
    lines += _slave("slavebare", "cm_slave_bare")
    lines += ["", "* TEST BUFFER, mission mode"]
    lines += _buffer("buffer")
    lines.append(".end")
    return lines


def _drive(session, prefix, side, on):
    for source in (f"v{prefix}{side}p", f"v{prefix}{side}m"):
        session.command(f"alter {source} acmag={0.5 if on else 0}")


def _current(session, plot, prefix, side):
    """Per-side current that the drive of one pair delivers, into the block."""
    return -(session.evaluate(f"i(v{prefix}{side}p)", plot) -
             session.evaluate(f"i(v{prefix}{side}m)", plot))


def measure_cells(session, corner, structure, bias, temperature):
    use_circuit(session, corner, CELLS_TITLE, lambda: cell_deck(corner, structure))
    for source in ("vbp", "vngm", "vcm", "vnode", "vbt_test"):
        session.alter(source, bias[source])
    session.set_temperature(temperature)
    sweep = f"ac dec 10 {POLE_BAND[0]:.6g} {POLE_BAND[1]:.6g}"
    cells = [f"{kind}{index}" for index in structure["size_prefix"].values() for kind in ("cell", "bare")]
    one_ports = ["buffer", "slavebare", "slave"]

    # INPUTS DRIVEN: forward transconductance and input admittance
    for prefix in cells + one_ports:
        _drive(session, prefix, "i", True)
    plot = session.run(sweep)
    freqs = np.real(session.vector("frequency", plot))
    forward = {prefix: -_current(session, plot, prefix, "o") for prefix in cells}
    inputs = {prefix: _current(session, plot, prefix, "i") for prefix in cells + one_ports}
    session.destroy(plot)
    for prefix in cells + one_ports:
        _drive(session, prefix, "i", False)

    # OUTPUTS DRIVEN: output admittance
    for prefix in cells:
        _drive(session, prefix, "o", True)
    plot = session.run(sweep)
    outputs = {prefix: _current(session, plot, prefix, "o") for prefix in cells}
    session.destroy(plot)
    for prefix in cells:
        _drive(session, prefix, "o", False)

    # LAW of the standard cell
    plot = session.run(f"dc vdiff {-LAW_SWEEP} {LAW_SWEEP} {LAW_SWEEP / 20}")
    volts = np.real(session.vector("v(diff)", plot))
    law_current = np.real(session.evaluate("i(vlawop)-i(vlawom)", plot))
    session.destroy(plot)

    measured = {}
    for prefix in cells:
        gm, pole = fit.single_pole(freqs, forward[prefix])
        conductance, output = fit.shunt_admittance(freqs, outputs[prefix])
        if not conductance > 0:
            raise ValueError(f"cell {prefix} has no positive output conductance: {conductance}")
        measured[prefix] = {"gm": gm, "pole_hz": pole, "gds": conductance, "output": output,
                            "input": fit.shunt_admittance(freqs, inputs[prefix])[1]}
    g1, a3 = fit.odd_law(volts, law_current, LAW_SPAN)
    shunt = {prefix: fit.shunt_admittance(freqs, inputs[prefix])[1] for prefix in one_ports}
    return {"cells": measured, "dc_gm": g1, "a3": a3, "shunt": shunt}


# NODE CAPACITANCE
def _node_copies(structure):
    """(drive prefix, copy lines) of every node pair that holds capacitors of its own."""
    groups = [(section, structure["sections"][section]["header"],
               structure["sections"][section]["body"], PAIRS) for section in SECTIONS]
    groups.append(("bukaf_core",) + structure["core"] + (CORE_PAIRS,))
    for block, header, body, pairs in groups:
        for pair, nets in pairs.items():
            copy, count = fit.passive_copy(header, body, nets, f"{block}_{pair}_caps")
            if count:
                yield f"{block}_{pair}", copy


def node_deck(corner, structure):
    lines = [NODES_TITLE, f".include {corner.header}", ""]
    for prefix, copy in _node_copies(structure):
        lines += copy
        lines += [f"v{prefix}ip {prefix}p 0 dc 0 ac 0.5",
                  f"v{prefix}im {prefix}m 0 dc 0 ac 0.5 180",
                  f"x{prefix} {prefix}p {prefix}m 0 {prefix}_caps", ""]
    lines.append(".end")
    return lines


def measure_nodes(session, corner, structure, temperature):
    use_circuit(session, corner, NODES_TITLE, lambda: node_deck(corner, structure))
    session.set_temperature(temperature)
    plot = session.run(f"ac dec 10 {POLE_BAND[0]:.6g} {POLE_BAND[1]:.6g}")
    freqs = np.real(session.vector("frequency", plot))
    capacitance = {prefix: fit.shunt_admittance(freqs, _current(session, plot, prefix, "i"))[1]
                   for prefix, _ in _node_copies(structure)}
    session.destroy(plot)
    for section in SECTIONS:
        for pair in ("n1", "out"):
            if not capacitance.get(f"{section}_{pair}", 0) > 0:
                raise ValueError(f"{section} holds no capacitor on {pair}")
    return capacitance


# PARAMETERS
def parameters(session, corner, code, temperature, structure=None):
    """Model parameters from the block decks at one temperature and code."""
    structure = structure or blocks(corner)
    bias = measure_lock(session, corner, code, temperature)
    measured = measure_cells(session, corner, structure, bias, temperature)
    passives = measure_nodes(session, corner, structure, temperature)
    shunt = measured["shunt"]
    params = {"code": code, "dv_units": DV_UNITS, "r_dv": bias["r_dv"], "w_replica": W_REPLICA}

    # cells by role, and the capacitance of each node pair, each side
    nodes = {}
    for section in SECTIONS:
        info = structure["sections"][section]
        kind = "bare" if info["flat"] else "cell"
        cells = {role: measured["cells"][kind + structure["size_prefix"][size]]
                 for role, size in info["sizes"].items()}
        for role, size in info["sizes"].items():
            # the well estimate holds no conductance, so gm and gds come from the full cell
            cell = measured["cells"]["cell" + structure["size_prefix"][size]]
            width = size[0] * size[1]
            name = f"{section[-2:]}_{role}"
            params[f"w_{name}"] = width
            params[f"lock_{name}"] = cell["gm"] / fit.ideal_gm(code, bias["r_dv"], width, W_REPLICA, DV_UNITS)
            params[f"gain_{name}"] = cell["gm"] / cell["gds"]
        slaves = {pair: [shunt["slavebare" if info["flat"] else "slave"]] * count
                  for pair, count in info["slaves"].items()}
        section_nodes = fit.node_capacitance(
            {role: (cell["input"], cell["output"]) for role, cell in cells.items()},
            {pair: passives.get(f"{section}_{pair}", 0.0) for pair in PAIRS}, slaves)
        nodes.update({f"{section}_{pair}": value for pair, value in section_nodes.items()})
    core = {pair: passives.get(f"bukaf_core_{pair}", 0.0) +
            structure["buffers"].get(pair, 0) * shunt["buffer"] for pair in CORE_PAIRS}

    standard = measured["cells"]["cell" + structure["size_prefix"][structure["standard"]]]
    params.update({"tau": 1 / (2 * np.pi * standard["pole_hz"]), "a3": measured["a3"],
                   "c_in": nodes["biquad_lq_in"] + core["in"],
                   "c_lq1": nodes["biquad_lq_n1"],
                   "c_lq2": nodes["biquad_lq_out"] + nodes["biquad_hq_in"] + core["mid"],
                   "c_hq1": nodes["biquad_hq_n1"],
                   "c_hq2": nodes["biquad_hq_out"] + core["out"]})
    width = structure["standard"][0] * structure["standard"][1]
    details = {"gm_cell_us": standard["gm"] * 1e6, "gm_dc_us": measured["dc_gm"] * 1e6,
               "gds_cell_us": standard["gds"] * 1e6, "pole_mhz": standard["pole_hz"] / 1e6,
               "lock": standard["gm"] / fit.ideal_gm(code, bias["r_dv"], width, W_REPLICA, DV_UNITS),
               "gmb_replica_us": bias["gmb_replica"] * 1e6, "dac_ratio": bias["ratio"],
               "r_dv_kohm": bias["r_dv"] / 1e3, "dv_mv": bias["dv"] * 1e3,
               "vbp_mv": bias["vbp"] * 1e3, "vngm_mv": bias["vngm"] * 1e3,
               "node_offset_mv": (bias["vnode"] - bias["vcm"]) * 1e3,
               "cell_input_ff": standard["input"] * 1e15, "cell_output_ff": standard["output"] * 1e15,
               "buffer_ff": shunt["buffer"] * 1e15}
    return params, details


# MODEL
def model_card(params):
    return " ".join(f"{name}={int(value)}" if name == "code" else f"{name}={value:.9g}"
                    for name, value in params.items())


def model_deck(params, title, vdd, tone=None):
    return [title,
            f"vdd vdd 0 dc {vdd}",
            "bcm cm 0 v = v(vdd)/2",
            "vinp sp cm dc 0 ac 0.5" + (f" sin(0 {tone[0]} {tone[1]})" if tone else ""),
            "vinm sm cm dc 0 ac 0.5 180" + (f" sin(0 {-tone[0]} {tone[1]})" if tone else ""),
            f"rsp sp inp {bench.INPUT_RESISTANCE}",
            f"rsm sm inm {bench.INPUT_RESISTANCE}",
            f"clp outp 0 {bench.OUTPUT_LOAD}",
            f"clm outm 0 {bench.OUTPUT_LOAD}",
            "ncore inp inm outp outm vdd 0 bukaf_model",
            f".model bukaf_model bukaf {model_card(params)}",
            ".end"]


def load_model(session):
    if not MODEL_OSDI.is_file() or MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise RuntimeError(f"{MODEL_OSDI.relative_to(ROOT)} is missing or older than its source: "
                           "make model")
    declared = set(fit.va_parameters(MODEL_SOURCE.read_text()))
    session.command(f"osdi {MODEL_OSDI}")
    return declared


def use_model(session, corner, params, tag, tone=None):
    """Loads the model with one parameter set as a circuit of its own."""
    title = f"* BUKAF filter model {tag}"
    lines = model_deck(params, title, corner.vdd, tone)
    (corner.directory / f"model_{tag}_deck.spice").write_text("\n".join(lines) + "\n")
    session.load(lines)


def check_parameters(params, declared):
    if set(params) != declared:
        raise RuntimeError(f"model parameters differ from {MODEL_SOURCE.name}: "
                           f"{sorted(set(params) ^ declared)}")


# BENCH
def run(corner):
    session = bench.open_session(corner, bench.deck(corner, "model"))
    declared = load_model(session)

    # TRANSISTORS, as the response bench
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)
    transistor = response.mission_cutoff(session)[2]

    # BLOCKS at the corner and the trimmed code
    params, details = parameters(session, corner, result.code, corner.temp)
    check_parameters(params, declared)

    # MODEL
    use_model(session, corner, params, "corner")
    modelled = response.mission_cutoff(session)[2]

    bench.report("code", result.code)
    bench.report("cutoff_transistor_hz", transistor)
    bench.report("cutoff_model_hz", modelled)
    for name in ("gm_cell_us", "gds_cell_us", "gmb_replica_us", "r_dv_kohm"):
        bench.report(name, details[name])
    bench.report("lock", details["lock"])
    for name in ("c_lq1", "c_lq2", "c_hq1", "c_hq2"):
        bench.report(f"{name}_pf", params[name] * 1e12)
    bench.report("cutoff_agreement_pct", fit.agreement_pct(modelled, transistor))


if __name__ == "__main__":
    bench.main(run)
