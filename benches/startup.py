import numpy as np

from bukaf import bench, measure

RAMP = 10e-6
RUN = 60e-6
BAND = 0.010
PAIRS = [("outp", "outm"), ("xdut.midp", "xdut.midm"),
         ("xdut.xlq.n1p", "xdut.xlq.n1m"), ("xdut.xhq.n1p", "xdut.xhq.n1m")]

# Power-up from the all-zero state, and the same with the outputs starting at the top rail.
STARTS = {"zero": 0.0, "outputs_high": None}


def run(corner):
    lines = bench.deck(corner, "startup", supply_ramp=(RAMP, corner.vdd))
    session = bench.open_session(corner, lines)
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)

    # OPERATING POINT at the corner, the end every start must reach
    plot = session.run("op")
    operating = {pair: float(np.mean([session.vector(f"v({node})", plot)[0] for node in pair]))
                 for pair in PAIRS}

    # SUPPLY RAMPS, from zero (uic) on the deck's copy without the .nodeset guess, since ngspice
    # would start them from the guess
    bench.select_plain(session)
    bench.mission_mode(session, corner, result.code)
    bench.transient_options(session)
    session.command("save " + " ".join(f"v({node})" for pair in PAIRS for node in pair))
    settle = {}
    final_error = {}
    operating_error = {}
    for start, level in STARTS.items():
        level = corner.vdd if level is None else level
        session.command(f"alter clp ic={level}")
        session.command(f"alter clm ic={level}")
        # steps up to 100 ns where the truncation check allows them: 630 time points against
        # 3000 at the default 20 ns limit, settling times within 0.012 us of those
        plot = session.run(f"tran 20n {RUN:.9g} 0 100n uic")
        time = np.real(session.vector("time", plot))
        for pair in PAIRS:
            common = np.real(session.evaluate(f"(v({pair[0]})+v({pair[1]}))/2", plot))
            name = f"{start}:{pair[0]}"
            settle[name] = measure.settling_time(time, common, RAMP, common[-1], BAND)
            final_error[name] = abs(common[-1] - corner.vdd / 2)
            operating_error[name] = abs(common[-1] - operating[pair])
        session.destroy(plot)

    worst_name, worst_settle = measure.worst(settle)
    print(f"slowest common mode: {worst_name}")
    bench.report("cm_settle_us", worst_settle * 1e6)
    bench.report("cm_final_error_mv", measure.worst(final_error)[1] * 1e3)
    bench.report("cm_op_error_mv", measure.worst(operating_error)[1] * 1e3)


if __name__ == "__main__":
    bench.main(run)
