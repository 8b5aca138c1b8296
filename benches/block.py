import numpy as np

from bukaf import bench, measure

F0 = 1e6
Q = 1.307
POINTS = (200e3, 1e6, 2e6)


def run(corner):
    session = bench.open_session(corner, bench.deck(corner, "high-Q biquad"))
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)

    # HIGH-Q SECTION ALONE, from its own input pins to the macro's output
    gains = {}
    for frequency in POINTS:
        plot = session.run(f"ac lin 1 {frequency:.9g} {frequency:.9g}")
        ratio = (session.evaluate("v(outp)-v(outm)", plot)[0] /
                 session.evaluate("v(xdut.midp)-v(xdut.midm)", plot)[0])
        session.destroy(plot)
        gains[frequency] = 20 * np.log10(abs(ratio))
        bench.report(f"gain_{frequency / 1e3:.0f}khz_db", gains[frequency])
    bench.report("shape_error_db", measure.section_error_db(gains, F0, Q))


if __name__ == "__main__":
    bench.main(run)
