import dataclasses

import numpy as np

from bukaf import bench, measure

SWEEP = "dec 20 10 1g"
CODES = (0, 31)

# Each loop is opened between its driver and its loads, in copies of the level files: the gmb
# lock at vbp, the master at vngm, and the slave of each node of both biquads at its load gate,
# in the flat extraction for a drawn biquad.
SLAVE_PORTS = " ng1 ng1_drv ng2 ng2_drv"


def biquad_edits(name):
    header = f".subckt {name} inp inm outp outm vbp vngm vcm vdd vss"
    return [(header, header + SLAVE_PORTS),
            ("xcm1 n1p n1m ng1 ", "xcm1 n1p n1m ng1_drv "),
            ("xcm2 outp outm ng2 ", "xcm2 outp outm ng2_drv ")]


def probe(name, node):
    return (f"vp{name} {node} {node}_drv dc 0 ac 0\n"
            f"ip{name} 0 {node} dc 0 ac 0")


SLAVES = {f"{section}_node{node}": f"{section}_ng{node}" for section in ("lq", "hq") for node in (1, 2)}
EDITS = {
    "bukaf_core": [
        ("vcm vbp vbp vngm vngm ", "vcm vbp_drv vbp vngm_drv vngm "),
        ("xlq inp inm midp midm vbp vngm vcm vdd vss biquad_lq",
         "xlq inp inm midp midm vbp vngm vcm vdd vss lq_ng1 lq_ng1_drv lq_ng2 lq_ng2_drv biquad_lq"),
        ("xhq midp midm outp outm vbp vngm vcm vdd vss biquad_hq",
         "xhq midp midm outp outm vbp vngm vcm vdd vss hq_ng1 hq_ng1_drv hq_ng2 hq_ng2_drv biquad_hq"),
        (".ends bukaf_core",
         "\n".join([probe("lock", "vbp"), probe("master", "vngm")] +
                   [probe(name, node) for name, node in SLAVES.items()]) + "\n.ends bukaf_core"),
    ],
    "biquad_lq": biquad_edits("biquad_lq"),
    "biquad_hq": biquad_edits("biquad_hq"),
}

def open_flat_slaves(text, cell):
    """A drawn biquad's extracted netlist is flat, so each slave's drivers of ng1 and ng2 (its
    mirror output and its reference pair) are moved to ngN_drv by their terminals."""
    lines = text.splitlines()
    inside = False
    moved = {1: 0, 2: 0}
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            lines[index] = line + SLAVE_PORTS
            continue
        if words[:1] == [".ends"]:
            inside = False
        if not inside or not words or words[0][0].lower() not in "xm" or len(words) < 6:
            continue
        drain, gate, source, bulk, model = words[1:6]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        for node in (1, 2):
            load_gate = f"ng{node}"
            if load_gate not in (drain, source):
                continue
            mirror = gate == f"xcm{node}_sense"
            reference = gate == "vbp" and bulk == "vcm" and "vdd" in (drain, source)
            if mirror or reference:
                words[1:4:2] = [f"{load_gate}_drv" if term == load_gate else term
                                for term in (drain, source)]
                lines[index] = " ".join(words)
                moved[node] += 1
    if not all(moved.values()):
        raise RuntimeError(f"no slave driver found on the load gates of {cell}: {moved}")
    return "\n".join(lines) + "\n"


LOOPS = {name: (f"v.xdut.vp{name}", f"i.xdut.ip{name}", f"xdut.{node}_drv", f"xdut.{node}")
         for name, node in [("lock", "vbp"), ("master", "vngm")] + list(SLAVES.items())}


def run(corner):
    edits = dict(EDITS)
    drawn = [section for section in ("biquad_lq", "biquad_hq")
             if section in bench.defined_subcircuits(corner.netlist)]
    if drawn:
        text = corner.netlist.read_text()
        for section in drawn:
            text = open_flat_slaves(text, section)
            del edits[section]
        probed = corner.directory / "netlist_probe.spice"
        probed.write_text(text)
        corner = dataclasses.replace(corner, netlist=probed)
    levels = bench.probed_levels(corner, edits)
    session = bench.open_session(corner, bench.deck(corner, "cmloop", levels=levels))
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)

    # LOOP GAINS at both ends of the code range
    margins = {}
    unmeasured = []
    for code in CODES:
        bench.apply_code(session, code)
        for name, (probe, injector, driver, load) in LOOPS.items():
            key = f"{name}_code{code}"
            freqs, gain = bench.loop_gain(session, probe, injector, driver, load, SWEEP)
            bench.report(f"lf_gain_{key}_db", 20 * np.log10(abs(gain[0])))
            try:
                margins[key] = measure.phase_margin_deg(freqs, gain)
            except ValueError as error:
                unmeasured.append(f"{key}: {error}")
                continue
            bench.report(f"pm_{key}_deg", margins[key])

    # a loop with no unity-gain crossing does not regulate, so the row has no figure here
    if unmeasured:
        raise RuntimeError("; ".join(unmeasured))
    worst_name, worst_value = measure.worst(margins, larger_is_worse=False)
    print(f"worst loop: {worst_name}")
    bench.report("phase_margin_deg", worst_value)


if __name__ == "__main__":
    bench.main(run)
