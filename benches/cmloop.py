import numpy as np

from bukaf import bench, measure

SWEEP = "dec 20 10 1g"
CODES = (0, 31)

# Each loop is opened between its driver and its loads, in copies of the level files.
EDITS = {
    "bukaf_core": [
        ("xcmfb vcm vrcm vrcm ", "xcmfb vcm vrcm_drv vrcm "),
        ("vcm vbp vbp vcf", "vcm vbp_drv vbp vcf"),
        ("xhq midp midm outp outm vbp vrcm vcf vdd vss biquad_hq",
         "xhq midp midm outp outm vbp vrcm vcf vdd vss ng2 ng2_drv biquad_hq"),
        (".ends bukaf_core",
         "vpm vrcm vrcm_drv dc 0 ac 0\nipm 0 vrcm dc 0 ac 0\n"
         "vpb vbp vbp_drv dc 0 ac 0\nipb 0 vbp dc 0 ac 0\n"
         "vps ng2 ng2_drv dc 0 ac 0\nips 0 ng2 dc 0 ac 0\n.ends bukaf_core"),
    ],
    "biquad_hq": [
        (".subckt biquad_hq inp inm outp outm vbp vrcm vcf vdd vss",
         ".subckt biquad_hq inp inm outp outm vbp vrcm vcf vdd vss ng2 ng2_drv"),
        ("xcm2 outp outm ng2 ", "xcm2 outp outm ng2_drv "),
    ],
}

LOOPS = {
    "master": ("v.xdut.vpm", "i.xdut.ipm", "xdut.vrcm_drv", "xdut.vrcm"),
    "vbp": ("v.xdut.vpb", "i.xdut.ipb", "xdut.vbp_drv", "xdut.vbp"),
    "slave": ("v.xdut.vps", "i.xdut.ips", "xdut.ng2_drv", "xdut.ng2"),
}


def run(corner):
    levels = bench.probed_levels(corner, EDITS)
    session = bench.open_session(corner, bench.deck(corner, "cmloop", levels=levels))
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)

    # LOOP GAINS at both ends of the code range; a railed loop leaves nodes with no small-signal
    # path at slow_cold, so every node gets 1 TOhm to ground
    session.command("option rshunt=1e12")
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
