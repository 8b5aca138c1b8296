import numpy as np

from bukaf import bench, measure

SETTLE = 10e-6
WINDOW = 50e-6


def run(corner):
    session = bench.open_session(corner, bench.deck(corner, "power"))
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)

    # TRANSIENT, buffers off, no signal
    bench.transient_options(session)
    session.command("save i(vdd) i(vdt) v(vdd) v(vdd_test)")
    plot = session.run(f"tran 100n {SETTLE + WINDOW:.9g}")
    time = np.real(session.vector("time", plot))
    currents = {"vdd": -np.real(session.vector("i(vdd)", plot)),
                "vdd_test": -np.real(session.vector("i(vdt)", plot))}
    volts = {"vdd": np.real(session.vector("v(vdd)", plot)),
             "vdd_test": np.real(session.vector("v(vdd_test)", plot))}
    power = measure.mean_power(time, currents, volts, SETTLE, SETTLE + WINDOW)
    bench.report("power_uw", power * 1e6)
    bench.report("supply_current_ua", 1e6 * float(np.mean(currents["vdd"][time >= SETTLE])))


if __name__ == "__main__":
    bench.main(run)
