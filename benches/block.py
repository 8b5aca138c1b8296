import sys

import numpy as np

from bukaf import bench, measure
from bukaf import trim as trim_search

F0 = 1e6
POINTS = (200e3, 1e6, 2e6)

# section: (Q, its input pair, its output pair) inside the macro
SECTIONS = {
    "biquad_lq": (0.541, ("inp", "inm"), ("xdut.midp", "xdut.midm")),
    "biquad_hq": (1.307, ("xdut.midp", "xdut.midm"), ("outp", "outm")),
}


def section_from_arguments(argv):
    if len(argv) != 1 or argv[0] not in SECTIONS:
        raise ValueError(f"name one section of {sorted(SECTIONS)}, got {argv}")
    return argv[0]


def run(corner, section):
    q, (inp, inm), (outp, outm) = SECTIONS[section]
    session = bench.open_session(corner, bench.deck(corner, f"{section} block"))
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)

    # ONE SECTION ALONE, from its own input pins to its own output pins
    instrument = trim_search.NgspiceInstrument(session, lambda code: bench.apply_code(session, code),
                                               f"v({outp})-v({outm})", f"v({inp})-v({inm})")
    ratios = instrument.ratio(result.code, POINTS)
    gains = {}
    for frequency, ratio in zip(POINTS, ratios):
        gains[frequency] = 20 * np.log10(abs(ratio))
        bench.report(f"gain_{frequency / 1e3:.0f}khz_db", gains[frequency])
    bench.report("shape_error_db", measure.section_error_db(gains, F0, q))


if __name__ == "__main__":
    bench.main(lambda corner: run(corner, section_from_arguments(sys.argv[1:])))
