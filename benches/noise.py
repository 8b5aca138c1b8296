import numpy as np

from bukaf import bench, measure

BAND = (10e3, 1.1e6)


def run(corner):
    session = bench.open_session(corner, bench.deck(corner, "noise"))
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)

    # INPUT DEVICE BIAS of a schematic cell at the macro's bias, for the noise budget
    plot = session.run("op")
    bias = bench.probe_bias(session, plot)
    session.destroy(plot)
    _, gmb, current = bench.cell_probe(session, corner, *bias)
    bench.report("input_gmb_us", gmb * 1e6)
    bench.report("input_current_ua", current * 1e6)
    bench.report("input_gmb_per_id", gmb / current)

    # NOISE of the differential output, the source resistors included
    plot = session.run(f"noise v(outp,outm) vinp dec 40 {BAND[0]:.6g} {1.2 * BAND[1]:.6g}")
    freqs = np.real(session.vector("frequency", plot))
    density = np.real(session.vector("onoise_spectrum", plot))
    rms = measure.integrated_noise_rms(freqs, density, *BAND)
    bench.write_curve(corner, "noise", {"frequency_hz": freqs, "density_v_per_rthz": density})
    bench.report("output_noise_uvrms", rms * 1e6)


if __name__ == "__main__":
    bench.main(run)
