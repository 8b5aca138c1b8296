import numpy as np

from bukaf import bench, measure

CUTOFF = 1e6
CUTOFF_LIMIT_PCT = 4.0
CM_LIMIT = 0.040
LOAD_STEP = 20e-15


def mission_cutoff(session):
    plot = session.run("ac dec 40 10k 10meg")
    freqs = np.real(session.vector("frequency", plot))
    response = session.evaluate("v(outp)-v(outm)", plot)
    return freqs, response, measure.cutoff_hz(freqs, response)


def set_load(session, capacitance):
    for capacitor in ("clp", "clm"):
        session.command(f"alter {capacitor} {capacitance:.6g}")


def run(corner):
    session = bench.open_session(corner, bench.deck(corner, "response"))
    result = bench.trim(session, corner)

    # MISSION MODE AC
    bench.mission_mode(session, corner, result.code)
    freqs, response, cutoff = mission_cutoff(session)
    bench.write_curve(corner, "response", {"frequency_hz": freqs,
                                           "gain_db": 20 * np.log10(np.abs(response))})
    error_pct = abs(cutoff / CUTOFF - 1) * 100

    # LOAD STEP after trim, the most the port allows (20 fF a side)
    set_load(session, bench.OUTPUT_LOAD + LOAD_STEP)
    stepped = mission_cutoff(session)[2]
    set_load(session, bench.OUTPUT_LOAD)

    # OUTPUT COMMON MODE of every biquad node
    plot = session.run("op")
    nodes = ["outp", "outm", "xdut.midp", "xdut.midm",
             "xdut.xlq.n1p", "xdut.xlq.n1m", "xdut.xhq.n1p", "xdut.xhq.n1m"]
    half = corner.vdd / 2
    cm_error = max(abs(float(session.vector(f"v({node})", plot)[0]) - half) for node in nodes)

    bench.report("cutoff_hz", cutoff)
    bench.report("cutoff_error_pct", error_pct)
    bench.report("atten_4mhz_db", measure.attenuation_db(freqs, response, 4e6))
    bench.report("cm_error_mv", cm_error * 1e3)
    bench.report("load_step_shift_pct", abs(stepped / cutoff - 1) * 100)
    # a sample whose trim is out of range is rejected at test, whatever its cutoff
    passed = error_pct <= CUTOFF_LIMIT_PCT and cm_error <= CM_LIMIT and not result.out_of_range
    bench.report("trim_pass", 1 if passed else 0)


if __name__ == "__main__":
    bench.main(run)
