import dataclasses
import sys

from bukaf import bench, measure
from bukaf import model as fit

SUPPLIES = (0.55, 0.6, 0.65)
TEMPERATURES = (0.0, 27.0, 70.0)
CODES = (0, 31)
WINDOW = (0.12, 0.15)  # least distance of a load gate from vss and from vdd

# DAC current into the replica's summing node, against the current that makes dV
DAC_SWITCHES = ("xms34", "xms0", "xms1", "xms2", "xms3", "xms4")
DV_SWITCH = "xmsdv"
SWITCH = "@n.{prefix}.{device}.nsg13_lv_nmos[ids]"

LOAD_GATES = ("xdut.xlq.ng1", "xdut.xlq.ng2", "xdut.xhq.ng1", "xdut.xhq.ng2", "xdut.vngm")

# In the drawn bias core, which is flat, the switches' drains on the summing node x and on wa
# are split off that node by their terminals, and a 0 V source between them carries the sum.
SPLITS = {"dac": ("xdac_x", "xdac_gn"), "dv": ("xdac_wa", None)}


def value(session, plot, expression):
    return float(session.evaluate(expression, plot)[0])


def schematic_widths():
    """Total width of the DAC switches and of the dV switch in circuits/bias_dac.spice (m)."""
    _, body = fit.subcircuit((bench.ROOT / "circuits" / "bias_dac.spice").read_text(), "bias_dac")
    widths = {"dac": 0.0, "dv": 0.0}
    for card in body:
        name, _, params = fit._split(card)
        if name in DAC_SWITCHES + (DV_SWITCH,):
            widths["dac" if name in DAC_SWITCHES else "dv"] += fit.number(params["w"])
    return widths


def split_switches(text, cell="bias_core"):
    """The flat netlist with each switch group moved onto a net of its own and a sense source
    vsense_<group> from the node to it; fails unless each group's width is the schematic's."""
    lines = text.splitlines()
    found = {group: 0.0 for group in SPLITS}
    inside, end = False, None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            end = index
            break
        if not inside or len(words) < 6 or words[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = words[1:4]
        for group, (node, excluded) in SPLITS.items():
            if node in (drain, source) and gate != excluded:
                words[1:4:2] = [f"{node}_{group}" if term == node else term for term in (drain, source)]
                lines[index] = " ".join(words)
                params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                found[group] += fit.number(params["w"]) * fit.number(params.get("m", "1"))
    if end is None:
        raise RuntimeError(f"the netlist defines no {cell}")
    expected = schematic_widths()
    for group, width in found.items():
        if abs(width - expected[group]) > 1e-9:
            raise RuntimeError(f"{cell}: the {group} switches on {SPLITS[group][0]} are {width:g} m "
                               f"wide against {expected[group]:g} m in bias_dac")
    sources = [f"vsense_{group} {node} {node}_{group} dc 0" for group, (node, _) in SPLITS.items()]
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def is_flat(corner):
    """Whether the sign-off netlist holds the drawn bias core, flat, rather than its schematic."""
    if "bias_core" not in bench.defined_subcircuits(corner.netlist):
        return False
    _, body = fit.subcircuit(corner.netlist.read_text(), "bias_core")
    return not fit.instances(body, "bias_dac")


def switch_probes(corner, instance):
    """(corner with the netlist to load, DAC current expression list, dV current expression)."""
    if is_flat(corner):
        probed = corner.directory / "netlist_probe.spice"
        probed.write_text(split_switches(corner.netlist.read_text()))
        corner = dataclasses.replace(corner, netlist=probed)
        return corner, [f"i(v.{instance}.vsense_dac)"], f"i(v.{instance}.vsense_dv)"
    prefix = f"{instance}.xdac"
    return (corner, [SWITCH.format(prefix=prefix, device=device) for device in DAC_SWITCHES],
            SWITCH.format(prefix=prefix, device=DV_SWITCH))


def set_point(session, code, vdd, temp):
    bench.apply_code(session, code)
    session.alter("vk_test_en", 0)
    session.alter("vdt", 0)
    session.alter("vdd", vdd)
    session.set_temperature(temp)


def ratio_of(session, plot, probes):
    dac = sum(abs(value(session, plot, expression)) for expression in probes[0])
    return dac / abs(value(session, plot, probes[1]))


def operating(session, corner, probes, code, vdd, temp):
    set_point(session, code, vdd, temp)
    plot = session.run("op")
    bias = bench.probe_bias(session, plot)
    ratio = ratio_of(session, plot, probes)
    gates = {node: value(session, plot, f"v({node})") for node in LOAD_GATES}
    session.destroy(plot)

    # net gmb of a schematic cell (input less the dummy that shares its well) at the macro's bias
    gmb = bench.cell_probe(session, corner, *bias)[0]
    margin = min(min(level - WINDOW[0], vdd - WINDOW[1] - level) for level in gates.values())
    return gmb, ratio, margin


def sweep(session, point):
    """Drifts from the trim point at both ends of the code range; point(code, vdd, temp) gives
    (gmb, ratio, load-gate margin or None)."""
    gmb_drift, ratio_drift, margins = {}, {}, {}
    for code in CODES:
        gmb_trim, ratio_trim, _ = point(code, bench.TRIM_VDD, bench.TRIM_TEMP)
        bench.report(f"gmb_code{code}_us", gmb_trim * 1e6)
        bench.report(f"ratio_code{code}", ratio_trim)
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                gmb, ratio, margin = point(code, vdd, temp)
                name = f"code{code}_{vdd}V_{temp:.0f}C"
                gmb_drift[name] = 100 * abs(gmb / gmb_trim - 1)
                ratio_drift[name] = 100 * abs(ratio / ratio_trim - 1)
                if margin is not None:
                    margins[name] = margin

    name, worst = measure.worst(gmb_drift)
    print(f"worst gmb point: {name}")
    bench.report("gmb_drift_pct", worst)
    name, worst = measure.worst(ratio_drift)
    print(f"worst ratio point: {name}")
    bench.report("ratio_drift_pct", worst)
    return margins


def run(corner):
    corner, *probes = switch_probes(corner, "xdut.xbias")
    session = bench.open_session(corner, bench.deck(corner, "bias"))
    margins = sweep(session, lambda code, vdd, temp: operating(session, corner, probes, code, vdd, temp))
    name, worst = measure.worst(margins, larger_is_worse=False)
    print(f"tightest load gate point: {name}")
    bench.report("ng_margin_mv", worst * 1e3)


# BIAS CORE ALONE
# The leaf's own deck: the bias core with its two pairs of ports joined as the top joins them,
# and one schematic gm_cell as the probe, its gate on vbp, its load gate on vngm, and its wells
# and outputs held at vcm, where the slaves hold every node pair. The probe is a copy of gm_cell
# with the kit's mismatch switched off in its devices (mm_ok=0), so that mismatch samples give
# the spread of the lock alone.
PROBE_CELL = "gm_cell_probe"


def probe_cell():
    header, body = fit.subcircuit((bench.ROOT / "circuits" / "gm_cell.spice").read_text(), "gm_cell")
    cards = [card + " mm_ok=0" if fit._split(card)[1][-1:] in (["sg13_lv_pmos"], ["sg13_lv_nmos"])
             else card for card in body]
    if sum(card.endswith("mm_ok=0") for card in cards) != 6:
        raise RuntimeError("gm_cell no longer holds the six devices of the probe copy")
    return [" ".join([header[0], PROBE_CELL] + header[2:])] + cards + [f".ends {PROBE_CELL}"]


def leaf_deck(corner):
    lines = ["* BUKAF bias core testbench",
             f".include {corner.header}",
             f".include {corner.netlist}",
             *[f".include {level}" for level in bench.block_files(corner)],
             *bench.source_lines(corner)]
    lines += ["",
              "xdut iref code0 code1 code2 code3 code4 test_en vcm vbp vbp vngm vngm vbt_test vdd vdd_test 0",
              "+ bias_core",
              "",
              "* PROBE CELL",
              *probe_cell(),
              "bnode node 0 v = v(vcm)",
              f"xprobe node node node node vngm vbp vdd 0 {PROBE_CELL}",
              ".end"]
    return lines


def leaf_point(session, probes, code, vdd, temp):
    set_point(session, code, vdd, temp)
    plot = session.run("op")
    device = "@n.xprobe.{}.nsg13_lv_pmos[gmb]"
    gmb = abs(value(session, plot, device.format("xmip"))) - abs(value(session, plot, device.format("xmdp")))
    ratio = ratio_of(session, plot, probes)
    session.destroy(plot)
    return gmb, ratio, None


def run_leaf(corner):
    corner, *probes = switch_probes(corner, "xdut")
    lines = leaf_deck(corner)
    (corner.directory / "deck.spice").write_text("\n".join(lines) + "\n")
    session = bench.Session(lines, corner.directory / "ngspice.log")
    sweep(session, lambda code, vdd, temp: leaf_point(session, probes, code, vdd, temp))


if __name__ == "__main__":
    bench.main(run_leaf if sys.argv[1:] == ["leaf"] else run)
