from bukaf import bench, measure

SUPPLIES = (0.55, 0.6, 0.65)
TEMPERATURES = (0.0, 27.0, 70.0)
CODES = (0, 31)
WINDOW = (0.12, 0.15)  # least distance of a load gate from vss and from vdd

# DAC current into the replica's summing node, against the current that makes dV
DAC_SWITCHES = ("xms34", "xms0", "xms1", "xms2", "xms3", "xms4")
DV_SWITCH = "xmsdv"
SWITCH = "@n.xdut.xdac.{device}.nsg13_lv_nmos[ids]"

LOAD_GATES = ("xdut.xlq.ng1", "xdut.xlq.ng2", "xdut.xhq.ng1", "xdut.xhq.ng2", "xdut.vngm")


def value(session, plot, expression):
    return float(session.evaluate(expression, plot)[0])


def operating(session, corner, code, vdd, temp):
    bench.apply_code(session, code)
    session.alter("vk_test_en", 0)
    session.alter("vdt", 0)
    session.alter("vdd", vdd)
    session.set_temperature(temp)
    plot = session.run("op")
    bias = bench.probe_bias(session, plot)
    dac = sum(abs(value(session, plot, SWITCH.format(device=device))) for device in DAC_SWITCHES)
    ratio = dac / abs(value(session, plot, SWITCH.format(device=DV_SWITCH)))
    gates = {node: value(session, plot, f"v({node})") for node in LOAD_GATES}
    session.destroy(plot)

    # net gmb of a schematic cell (input less the dummy that shares its well) at the macro's bias
    gmb = bench.cell_probe(session, corner, *bias)[0]
    margin = min(min(level - WINDOW[0], vdd - WINDOW[1] - level) for level in gates.values())
    return gmb, ratio, margin


def run(corner):
    session = bench.open_session(corner, bench.deck(corner, "bias"))

    # EVERY SUPPLY AND TEMPERATURE at both ends of the code range, against the trim point
    gmb_drift, ratio_drift, margins = {}, {}, {}
    for code in CODES:
        gmb_trim, ratio_trim, _ = operating(session, corner, code, bench.TRIM_VDD, bench.TRIM_TEMP)
        bench.report(f"gmb_code{code}_us", gmb_trim * 1e6)
        bench.report(f"ratio_code{code}", ratio_trim)
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                gmb, ratio, margin = operating(session, corner, code, vdd, temp)
                name = f"code{code}_{vdd}V_{temp:.0f}C"
                gmb_drift[name] = 100 * abs(gmb / gmb_trim - 1)
                ratio_drift[name] = 100 * abs(ratio / ratio_trim - 1)
                margins[name] = margin

    name, worst = measure.worst(gmb_drift)
    print(f"worst gmb point: {name}")
    bench.report("gmb_drift_pct", worst)
    name, worst = measure.worst(ratio_drift)
    print(f"worst ratio point: {name}")
    bench.report("ratio_drift_pct", worst)
    name, worst = measure.worst(margins, larger_is_worse=False)
    print(f"tightest load gate point: {name}")
    bench.report("ng_margin_mv", worst * 1e3)


if __name__ == "__main__":
    bench.main(run)
