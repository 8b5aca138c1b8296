import numpy as np

from bukaf import bench, measure

TONE = 330e3
AMPLITUDE = 0.025  # each side, so 100 mV peak-to-peak differential
SETTLE = 20e-6
PERIODS = 10


def run(corner):
    lines = bench.deck(corner, "distortion", tone=(AMPLITUDE, TONE))
    session = bench.open_session(corner, lines)
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)

    # TRANSIENT
    bench.transient_options(session)
    stop = SETTLE + PERIODS / TONE
    session.command("save v(outp) v(outm) v(inp) v(inm)")
    plot = session.run(f"tran 10n {stop:.9g} 0 20n")
    time = np.real(session.vector("time", plot))
    output = np.real(session.evaluate("v(outp)-v(outm)", plot))
    bench.report("hd3_db", measure.hd3_db(time, output, TONE, SETTLE, PERIODS))
    bench.report("fundamental_mv", 1e3 * measure.tone_amplitude(time, output, TONE, SETTLE, PERIODS))


if __name__ == "__main__":
    bench.main(run)
