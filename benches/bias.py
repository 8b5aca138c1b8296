from bukaf import bench, measure

SUPPLIES = (0.55, 0.6, 0.65)
TEMPERATURES = (0.0, 27.0, 70.0)
DAC_CODES = (0, 31)
GMB_CODE = 14
REPLICA = "@n.xdut.xdac.xmrep.nsg13_lv_pmos[ids]"
INPUT = "@n.xdut.xhq.xgint.xmip.nsg13_lv_pmos[gmb]"


def operating(session, code, vdd, temp):
    bench.apply_code(session, code)
    session.alter("vk_test_en", 0)
    session.alter("vdt", 0)
    session.alter("vdd", vdd)
    session.set_temperature(temp)
    plot = session.run("op")
    # the DAC is judged by its ratio to the PTAT reference, which moves with temperature by design
    iref = bench.IREF * (temp + 273.15) / bench.IREF_TNOM
    values = (abs(float(session.evaluate(REPLICA, plot)[0])) / iref,
              abs(float(session.evaluate(INPUT, plot)[0])))
    session.destroy(plot)
    return values


def drift(session, code, index):
    reference = operating(session, code, bench.TRIM_VDD, bench.TRIM_TEMP)[index]
    return {f"code{code}_{vdd}V_{temp:.0f}C": 100 * abs(operating(session, code, vdd, temp)[index] / reference - 1)
            for vdd in SUPPLIES for temp in TEMPERATURES}


def run(corner):
    session = bench.open_session(corner, bench.deck(corner, "bias"))

    # DAC GAIN (current over iref) at both ends of the code range, against the trim point
    dac = {}
    for code in DAC_CODES:
        dac.update(drift(session, code, 0))
    name, value = measure.worst(dac)
    print(f"worst DAC point: {name}")
    bench.report("dac_drift_pct", value)

    # GMB of one input device at a fixed code
    name, value = measure.worst(drift(session, GMB_CODE, 1))
    print(f"worst gmb point: {name}")
    bench.report("gmb_drift_pct", value)


if __name__ == "__main__":
    bench.main(run)
