import numpy as np

from bukaf import bench, measure
from bukaf import trim as trim_search

F0 = 1e6
Q = 1.307
POINTS = (200e3, 1e6, 2e6)


def run(corner):
    session = bench.open_session(corner, bench.deck(corner, "high-Q biquad"))
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)

    # HIGH-Q SECTION ALONE, from its own input pins to the macro's output
    section = trim_search.NgspiceInstrument(session, lambda code: bench.apply_code(session, code),
                                            "v(outp)-v(outm)", "v(xdut.midp)-v(xdut.midm)")
    ratios = section.ratio(result.code, POINTS)
    gains = {}
    for frequency, ratio in zip(POINTS, ratios):
        gains[frequency] = 20 * np.log10(abs(ratio))
        bench.report(f"gain_{frequency / 1e3:.0f}khz_db", gains[frequency])
    bench.report("shape_error_db", measure.section_error_db(gains, F0, Q))


if __name__ == "__main__":
    bench.main(run)
