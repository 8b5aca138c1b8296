import math

import numpy as np
import pytest

from benches import rejection
from bukaf import measure

FREQS = np.logspace(3, 8, 501)  # 100 points per decade


def first_order(freqs, fc):
    return 1 / (1 + 1j * freqs / fc)


def butterworth4(freqs, fc):
    s = 1j * freqs / fc
    return 1 / ((s * s + 0.7653668647 * s + 1) * (s * s + 1.8477590650 * s + 1))


def bad_axis_cases():
    good = FREQS[:5].copy()
    unsorted = good.copy()
    unsorted[[1, 2]] = unsorted[[2, 1]]
    with_nan = good.copy()
    with_nan[3] = np.nan
    return [None, [], unsorted, with_nan, good[:4], good[::-1], np.vstack([good, good]), ["a"] * 5]


# CUTOFF, GAIN AND ATTENUATION
@pytest.mark.parametrize("fc", [159.155e3, 1e6])
def test_cutoff_first_order(fc):
    assert measure.cutoff_hz(FREQS, first_order(FREQS, fc)) == pytest.approx(fc, rel=1e-3)


def test_cutoff_butterworth_and_drop():
    h = butterworth4(FREQS, 1e6)
    assert measure.cutoff_hz(FREQS, h) == pytest.approx(1e6, rel=1e-3)

    # 20 dB down on a 4th-order slope: (f/fc)^8 = 99
    assert measure.cutoff_hz(FREQS, h, drop_db=20) == pytest.approx(1e6 * 99 ** 0.125, rel=2e-3)


def test_cutoff_reference_index():
    # 6 dB of peaking above 100 kHz, so the cutoff moves when the reference does
    h = first_order(FREQS, 1e6) * np.where(FREQS > 1e5, 2.0, 1.0)
    reference = int(np.searchsorted(FREQS, 2e5))
    from_reference = 1e6 * math.sqrt(10 ** 0.301 * (1 + (FREQS[reference] / 1e6) ** 2) - 1)
    assert measure.cutoff_hz(FREQS, h, ref_index=reference) == pytest.approx(
        from_reference, rel=1e-3)
    from_start = 1e6 * math.sqrt(4 * 10 ** 0.301 - 1)
    assert measure.cutoff_hz(FREQS, np.abs(h)) == pytest.approx(from_start, rel=1e-3)


def test_cutoff_never_crossed():
    with pytest.raises(ValueError):
        measure.cutoff_hz(FREQS, first_order(FREQS, 1e9))
    with pytest.raises(ValueError):
        measure.cutoff_hz(FREQS, first_order(FREQS, 1e5), ref_index=len(FREQS))


@pytest.mark.parametrize("axis", bad_axis_cases())
def test_bad_axes(axis):
    response = np.ones(5)
    with pytest.raises(ValueError):
        measure.cutoff_hz(axis, response)
    with pytest.raises(ValueError):
        measure.gain_db_at(axis, response, 1.05e3)
    with pytest.raises(ValueError):
        measure.integrated_noise_rms(axis, response, 1.01e3, 1.05e3)


def test_response_shape_and_values():
    with pytest.raises(ValueError):
        measure.cutoff_hz(FREQS, first_order(FREQS, 1e5)[:-1])
    with pytest.raises(ValueError):
        measure.gain_db_at(FREQS, np.full(FREQS.shape, np.inf), 1e4)
    with pytest.raises(ValueError):
        measure.cutoff_hz(FREQS, np.zeros(FREQS.shape))


def test_gain_db_at():
    h = first_order(FREQS, 1e6)
    assert measure.gain_db_at(FREQS, h, 1e6) == pytest.approx(-3.0103, abs=1e-3)

    # between grid points, 20 dB/decade above the pole
    assert measure.gain_db_at(FREQS, h, 31.7e6) == pytest.approx(
        -10 * math.log10(1 + 31.7 ** 2), abs=1e-3)
    for outside in (999.0, 1.01e8):
        with pytest.raises(ValueError):
            measure.gain_db_at(FREQS, h, outside)


def test_attenuation_db():
    h = 2 * butterworth4(FREQS, 1e6)
    assert measure.attenuation_db(FREQS, h, 1e6) == pytest.approx(3.0103, abs=1e-3)
    assert measure.attenuation_db(FREQS, h, 2e6) == pytest.approx(
        10 * math.log10(1 + 2 ** 8), abs=1e-3)

    # referred to 1 MHz instead of the first point
    reference = int(np.searchsorted(FREQS, 1e6))
    assert measure.attenuation_db(FREQS, h, 1e3, ref_index=reference) == pytest.approx(
        -3.0103, abs=1e-3)


def test_shape_error_db():
    ideal = {f: -10 * math.log10(1 + (f / 1e6) ** 8) for f in (1e5, 5e5, 1e6, 2e6)}
    assert measure.shape_error_db(ideal) == pytest.approx(0, abs=1e-12)

    measured = dict(ideal)
    measured[5e5] += 0.2
    measured[2e6] -= 0.5
    assert measure.shape_error_db(measured) == pytest.approx(0.5)
    measured[2e6] += 0.9
    assert measure.shape_error_db(measured) == pytest.approx(0.4)

    # against a second-order ideal the 2 MHz point is the worst
    assert measure.shape_error_db(ideal, order=2) == pytest.approx(
        10 * math.log10(257 / 17), abs=1e-9)
    assert measure.shape_error_db({2e6: 0.0}, fc=2e6) == pytest.approx(3.0103, abs=1e-4)
    for bad in ({}, None, {1e6: float("nan")}, {-1e6: 0.0}, {1e6: "x"}):
        with pytest.raises(ValueError):
            measure.shape_error_db(bad)


def test_section_error_db():
    q = 1.307
    ideal = {f: -10 * math.log10((1 - (f / 1e6) ** 2) ** 2 + (f / 1e6 / q) ** 2)
             for f in (2e5, 1e6, 2e6)}
    assert ideal[1e6] == pytest.approx(20 * math.log10(q), abs=1e-9)
    assert measure.section_error_db(ideal, 1e6, q) == pytest.approx(0, abs=1e-12)

    # a section with twice the Q peaks 6 dB higher at f0
    assert measure.section_error_db(ideal, 1e6, 2 * q) == pytest.approx(
        20 * math.log10(2), abs=1e-9)

    # the worst point is taken whichever way round the errors lie
    measured = dict(ideal)
    measured[2e5] += 0.3
    measured[2e6] -= 0.7
    assert measure.section_error_db(measured, 1e6, q) == pytest.approx(0.7)
    measured[2e5] -= 1.2
    assert measure.section_error_db(measured, 1e6, q) == pytest.approx(0.9)

    # a flat response against the section: the 2 MHz point is 9.6 dB off
    flat = {2e6: 0.0}
    assert measure.section_error_db(flat, 1e6, q) == pytest.approx(
        10 * math.log10(9 + (2 / q) ** 2), abs=1e-9)
    for bad in ({}, None, {1e6: float("nan")}, {-1e6: 0.0}, {1e6: "x"}):
        with pytest.raises(ValueError):
            measure.section_error_db(bad, 1e6, q)
    with pytest.raises(ValueError):
        measure.section_error_db(ideal, 1e6, 0)


# LOOP GAIN
def two_pole_margin(gain, pole1, pole2):
    a, b = 1 / pole1 ** 2, 1 / pole2 ** 2
    u = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    crossing = math.sqrt(u)
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


@pytest.mark.parametrize("pole1,pole2", [(1e3, 1e6), (1e6, 1e3), (2e4, 3e5), (3e5, 2e4)])
def test_phase_margin_two_poles(pole1, pole2):
    freqs = np.logspace(1, 9, 1601)
    loop = 1000 / ((1 + 1j * freqs / pole1) * (1 + 1j * freqs / pole2))
    expected = two_pole_margin(1000, pole1, pole2)
    assert measure.phase_margin_deg(freqs, loop) == pytest.approx(expected, abs=0.05)


def test_phase_margin_negative_after_unwrap():
    # three equal poles: the phase passes -180 before the crossing
    freqs = np.logspace(1, 9, 1601)
    loop = 100 / (1 + 1j * freqs / 1e4) ** 3
    crossing = 1e4 * math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing / 1e4))
    assert expected < 0
    assert measure.phase_margin_deg(freqs, loop) == pytest.approx(expected, abs=0.05)


def test_phase_margin_no_crossing():
    freqs = np.logspace(1, 9, 801)
    with pytest.raises(ValueError, match="never falls through 1"):
        measure.phase_margin_deg(freqs, 0.5 / (1 + 1j * freqs / 1e4))
    with pytest.raises(ValueError, match="never falls through 1"):
        measure.phase_margin_deg(freqs, 1e9 / (1 + 1j * freqs / 1e4))


# NOISE
NOISE_FREQS = np.logspace(3, 7, 81)  # 20 points per decade


def test_white_noise():
    density = np.full(NOISE_FREQS.shape, 1e-6)
    rms = measure.integrated_noise_rms(NOISE_FREQS, density, 10e3, 1.1e6)
    assert rms == pytest.approx(1.0440e-3, rel=1e-4)


def test_flicker_noise():
    density = np.sqrt(1e-10 / NOISE_FREQS)
    rms = measure.integrated_noise_rms(NOISE_FREQS, density, 10e3, 1.1e6)
    assert rms == pytest.approx(math.sqrt(1e-10 * math.log(110)), rel=1e-6)


def test_mixed_noise():
    density = np.sqrt(1e-12 + 1e-8 / NOISE_FREQS)
    expected = math.sqrt(1e-12 * (2e6 - 5e3) + 1e-8 * math.log(2e6 / 5e3))
    rms = measure.integrated_noise_rms(NOISE_FREQS, density, 5e3, 2e6)
    assert rms == pytest.approx(expected, rel=1e-3)


def test_noise_band_and_density_checks():
    density = np.full(NOISE_FREQS.shape, 1e-6)
    for f1, f2 in ((1.1e6, 10e3), (500.0, 1e6), (1e4, 2e7), (1e4, 1e4)):
        with pytest.raises(ValueError):
            measure.integrated_noise_rms(NOISE_FREQS, density, f1, f2)
    negative = density.copy()
    negative[10] = -1e-6
    with pytest.raises(ValueError):
        measure.integrated_noise_rms(NOISE_FREQS, negative, 1e4, 1e6)
    with pytest.raises(ValueError):
        measure.integrated_noise_rms(NOISE_FREQS, density[:-1], 1e4, 1e6)


# TRANSIENT
def uneven_time(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def two_tones(t, f0):
    return (0.5 + 0.3 * np.sin(2 * math.pi * f0 * t + 0.4)
            + 0.02 * np.sin(2 * math.pi * 3 * f0 * t + 1.1))


def test_tone_amplitude_and_hd3():
    f0 = 100e3
    t = uneven_time(12 / f0, 12 * 800)
    v = two_tones(t, f0)
    assert measure.tone_amplitude(t, v, f0, 1 / f0, 10) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(t, v, 3 * f0, 1 / f0, 30) == pytest.approx(0.02, rel=1e-3)
    assert measure.tone_amplitude(t, v, 2 * f0, 1 / f0, 20) < 1e-5
    assert measure.hd3_db(t, v, f0, 1 / f0, 10) == pytest.approx(
        20 * math.log10(0.02 / 0.3), abs=0.01)


def test_tone_window_checks():
    f0 = 100e3
    t = uneven_time(12 / f0, 12 * 800)
    v = two_tones(t, f0)
    for t_start, periods in ((3 / f0, 10), (-1e-6, 2), (0.0, 2.5), (0.0, 0)):
        with pytest.raises(ValueError):
            measure.tone_amplitude(t, v, f0, t_start, periods)
    with pytest.raises(ValueError):
        measure.hd3_db(t[::-1], v, f0, 0.0, 2)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v[:-1], f0, 0.0, 2)


def step_response(t, t_ref, start, target, tau):
    settled = target + (start - target) * np.exp(-(t - t_ref) / tau)
    return np.where(t < t_ref, start, settled)


@pytest.mark.parametrize("start", [0.0, 2.0])
def test_settling_time_from_both_sides(start):
    t = uneven_time(20e-6, 20000, seed=3)
    v = step_response(t, 2e-6, start, 1.0, 1e-6)
    expected = 1e-6 * math.log(1.0 / 0.01)
    assert measure.settling_time(t, v, 2e-6, 1.0, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settling_time_with_ringing():
    # last excursion ends where the envelope 0.2 exp(-t/tau) falls to the band
    t = np.linspace(0, 40e-6, 40001)
    tau = 3e-6
    v = 1 + 0.2 * np.exp(-t / tau) * np.cos(2 * math.pi * 1e6 * t)
    result = measure.settling_time(t, v, 0.0, 1.0, 0.01)
    envelope = tau * math.log(20)
    assert envelope - 0.5e-6 < result <= envelope


def test_settling_time_edges():
    t = np.linspace(0, 10e-6, 1001)
    inside = np.full(t.shape, 1.004)
    assert measure.settling_time(t, inside, 1e-6, 1.0, 0.01) == 0.0
    with pytest.raises(ValueError):
        measure.settling_time(t, inside + 0.5, 1e-6, 1.0, 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(t, inside, 20e-6, 1.0, 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(t, inside, 1e-6, 1.0, 0.0)


def test_mean_power():
    t = uneven_time(1.0, 5000, seed=11)
    currents = {"vdd": np.full(t.shape, 10e-6), "vdd_test": 20e-6 * t}
    volts = {"vdd": 0.6, "vdd_test": np.full(t.shape, 1.2)}
    assert measure.mean_power(t, currents, volts, 0.0, 1.0) == pytest.approx(18e-6, rel=1e-9)
    assert measure.mean_power(t, currents, volts, 0.0, 0.5) == pytest.approx(12e-6, rel=1e-9)
    assert measure.mean_power(t, currents, volts, 0.5, 1.0) == pytest.approx(24e-6, rel=1e-9)

    sourced = {name: -current for name, current in currents.items()}
    assert measure.mean_power(t, sourced, volts, 0.0, 0.5) == pytest.approx(-12e-6, rel=1e-9)


def test_mean_power_checks():
    t = np.linspace(0, 1, 11)
    currents = {"vdd": np.ones(11)}
    for bad_currents, bad_volts, t1, t2 in (
            (currents, {"vdd_test": 0.6}, 0.0, 1.0),
            ({}, {}, 0.0, 1.0),
            ({"vdd": np.ones(10)}, {"vdd": 0.6}, 0.0, 1.0),
            (currents, {"vdd": np.ones(10)}, 0.0, 1.0),
            ({"vdd": np.full(11, np.nan)}, {"vdd": 0.6}, 0.0, 1.0),
            (currents, {"vdd": 0.6}, 0.6, 0.4),
            (currents, {"vdd": 0.6}, 0.0, 1.5)):
        with pytest.raises(ValueError):
            measure.mean_power(t, bad_currents, bad_volts, t1, t2)


# WORST CASE
@pytest.mark.parametrize("values", [{"tt": 1.0, "ss": 3.0, "ff": 2.0},
                                    {"ff": 2.0, "ss": 3.0, "tt": 1.0}])
def test_worst(values):
    assert measure.worst(values) == ("ss", 3.0)
    assert measure.worst(values, larger_is_worse=False) == ("tt", 1.0)


def test_worst_checks():
    for bad in ({}, None, {"tt": float("nan")}, {"tt": "high"}):
        with pytest.raises(ValueError):
            measure.worst(bad)


# DOUBLE INJECTION
def injection_ratios(gain, z_load, z_driver):
    """Ratios of a driver (gain -A, output impedance Zo) into a load Zi, as a probe sees them."""
    voltage = gain + z_driver / z_load
    current = (gain + 1) * z_load / z_driver
    return voltage, current


def test_double_injection_recovers_loaded_loop_gain():
    s = 2j * np.pi * np.logspace(2, 8, 61)
    gain = 100 / (1 + s / 2e4)
    for z_load, z_driver in ((1 / (s * 1e-12), 1e5 + 0 * s), (1e5 + 0 * s, 1 / (s * 1e-12))):
        tv, ti = injection_ratios(gain, z_load, z_driver)
        expected = gain * z_load / (z_load + z_driver)
        assert np.allclose(measure.double_injection(tv, ti), expected, rtol=1e-9)
        # neither ratio alone is the loop gain when the impedances are comparable
        assert not np.allclose(tv, expected, rtol=0.1)


def test_double_injection_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.double_injection(np.array([1.0]), np.array([1.0, 2.0]))
    with pytest.raises(ValueError):
        measure.double_injection(np.array([np.nan]), np.array([1.0]))
    with pytest.raises(ValueError):
        measure.double_injection(np.array([-1.0]), np.array([-1.0]))


def test_phase_margin_of_a_leading_loop_is_taken_from_minus_180():
    # the phase rises through +180 before the crossing, so unwrapping alone gives 180 + 263
    f = np.logspace(3, 7, 401)
    phase = np.interp(np.log10(f), [3, 5, 7], [0, 263, 263])
    magnitude = 10 ** (2 - (np.log10(f) - 3))  # |T| = 1 at 100 kHz
    t = magnitude * np.exp(1j * np.radians(phase))
    assert measure.phase_margin_deg(f, t) == pytest.approx(83, abs=0.5)


# REJECTION
def resonance(freqs, f0, q):
    u = freqs / f0
    return 1 / (1 - u * u + 1j * u / q)


def resonance_peak(f0, q):
    return f0 * math.sqrt(1 - 1 / (2 * q * q)), 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def test_peak_gain_of_a_resonance():
    # Q of 2 at 840 kHz, 60 dB down: the peak is 6.30 dB up at 0.935 f0
    frequency, gain = measure.peak_gain_db(FREQS, 1e-3 * resonance(FREQS, 840e3, 2.0), 1e4, 2e6)
    peak_frequency, peak_db = resonance_peak(840e3, 2.0)
    assert frequency == pytest.approx(peak_frequency, rel=0.012)
    assert gain == pytest.approx(peak_db - 60, abs=0.01)


@pytest.mark.parametrize("low, high", [(2.0, 1.5), (1.5, 2.0)])
def test_peak_gain_picks_the_higher_of_two(low, high):
    # a 30 kHz and a 1 MHz resonance of unequal Q, in both orders
    h = 1e-3 * (resonance(FREQS, 30e3, low) * (FREQS < 2e5) + resonance(FREQS, 1e6, high) * (FREQS >= 2e5))
    frequency, gain = measure.peak_gain_db(FREQS, h, 1e4, 2e6)
    expected = resonance_peak(30e3, low) if low > high else resonance_peak(1e6, high)
    assert frequency == pytest.approx(expected[0], rel=0.012)
    assert gain == pytest.approx(expected[1] - 60, abs=0.01)


def test_peak_gain_at_a_band_edge():
    # a rising response peaks at the band's top edge, read between grid points
    frequency, gain = measure.peak_gain_db(FREQS, FREQS / 1e6, 1e4, 1.234e6)
    assert frequency == pytest.approx(1.234e6)
    assert gain == pytest.approx(20 * math.log10(1.234), abs=1e-6)
    frequency, gain = measure.peak_gain_db(FREQS, 1e6 / FREQS, 1.5e4, 1e6)
    assert frequency == pytest.approx(1.5e4)
    assert gain == pytest.approx(20 * math.log10(1e6 / 1.5e4), abs=1e-6)


@pytest.mark.parametrize("band", [(1e2, 1e6), (1e4, 1e9), (1e6, 1e4), ("a", 1e6), (None, 1e6)])
def test_peak_gain_band_outside_or_garbled(band):
    with pytest.raises(ValueError):
        measure.peak_gain_db(FREQS, first_order(FREQS, 1e6), *band)


@pytest.mark.parametrize("freqs", bad_axis_cases())
def test_peak_gain_bad_axis(freqs):
    with pytest.raises(ValueError):
        measure.peak_gain_db(freqs, np.ones(5), 1e3, 1.01e3)


def test_peak_gain_missing_or_zero_response():
    for response in (None, np.ones(3), np.zeros(FREQS.size), np.full(FREQS.size, np.nan)):
        with pytest.raises(ValueError):
            measure.peak_gain_db(FREQS, response, 1e4, 1e6)


def test_rejection_sign_and_size():
    reference = 2 * first_order(FREQS, 1e6)
    leak = 0.01 * first_order(FREQS, 1e6)
    # 2 against 0.01 is 46.02 dB, and the single pole cancels
    assert measure.rejection_db(FREQS, reference, leak, 1e5) == pytest.approx(46.0206, abs=1e-3)
    assert measure.rejection_db(FREQS, leak, reference, 1e5) == pytest.approx(-46.0206, abs=1e-3)
    assert measure.rejection_db(FREQS, reference, 2 * leak, 1e5) == pytest.approx(40.0, abs=1e-3)


def test_rejection_frequency_and_inputs():
    # a leak that rises 20 dB a decade loses 20 dB of rejection a decade
    reference = np.ones(FREQS.size)
    leak = 1j * FREQS / 1e7
    assert measure.rejection_db(FREQS, reference, leak, 1e5) == pytest.approx(40.0, abs=1e-6)
    assert measure.rejection_db(FREQS, reference, leak, 1e6) == pytest.approx(20.0, abs=1e-6)
    for bad in (None, np.zeros(FREQS.size), np.ones(3)):
        with pytest.raises(ValueError):
            measure.rejection_db(FREQS, reference, bad, 1e5)
        with pytest.raises(ValueError):
            measure.rejection_db(FREQS, bad, reference, 1e5)
    with pytest.raises(ValueError):
        measure.rejection_db(FREQS, reference, leak, 1e9)


@pytest.mark.parametrize("values", [[-43.0, -58.0, -50.0], [-50.0, -58.0, -43.0]])
def test_sample_summary_in_both_orders(values):
    assert measure.sample_summary(values) == (-50.0, -43.0)
    assert measure.sample_summary(values, larger_is_worse=False) == (-50.0, -58.0)


def test_sample_summary_even_count_and_one_sample():
    assert measure.sample_summary([1.0, 4.0, 2.0, 3.0]) == (2.5, 4.0)
    assert measure.sample_summary([35.0], larger_is_worse=False) == (35.0, 35.0)


@pytest.mark.parametrize("values", [None, [], [1.0, float("nan")], ["a", 1.0], [[1.0, 2.0]]])
def test_sample_summary_garbled(values):
    with pytest.raises(ValueError):
        measure.sample_summary(values)


# REJECTION TABLE
FIGURE_NAMES = ("psrr_10khz_db", "psrr_1mhz_db", "psrr_worst_db", "psrr_worst_hz",
                "cm_rejection_db", "offset_mv")
SIGNOFF_LOG = ("rejection tt mismatch: psrr_10khz_db=-50..-40\n"
               "Not a sign-off. Schematic of gm_cell, cm_slave; runs in build/x/spec\n")


def rejection_runs(folder, samples, extracted=("biquad_hq",)):
    """Run folders as signoff leaves them: {(corner, seed): {figure: value}}."""
    for (corner, seed), figures in samples.items():
        run = folder / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(
            "trim_code = 14\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))
        (run / "header.spice").write_text(f"* {corner} sample {seed}\n.option seed={seed} reltol=1e-4\n")
        (run / "cells.spice").write_text(
            "* The cells of bench rejection\n" + "".join(f"* {cell}, extracted by the project\n"
                                                         for cell in extracted))
    return folder


def figures_of(psrr_low, psrr_high, worst, worst_hz, cm, offset):
    return dict(zip(FIGURE_NAMES, (psrr_low, psrr_high, worst, worst_hz, cm, offset)))


def run_table(tmp_path, runs, log=SIGNOFF_LOG):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "signoff.log").write_text(log)
    output = tmp_path / "table.md"
    code = rejection.write_table([str(runs), "--log", str(tmp_path / "signoff.log"),
                                  "--command", "make rejection", "-o", str(output)])
    return code, output.read_text() if output.exists() else None


def table_row(text, words, corner):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0].startswith(words) and cells[1] == corner:
            return cells[2:]
    raise AssertionError(f"no row {words} at {corner}")


THREE_SAMPLES = [figures_of(-44.0, -30.0, -28.0, 8.4e5, 40.0, -9.0),
                 figures_of(-58.0, -39.0, -35.0, 7.0e5, 64.0, 5.0),
                 figures_of(-50.0, -26.0, -24.9, 8.0e5, 35.0, 7.0)]


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_rejection_table_median_and_worst(tmp_path, order):
    samples = {("tt", seed): figures for seed, figures in zip(order, THREE_SAMPLES)}
    samples.update({("fast_hot", seed): figures_of(-60.0 + seed, -40.0, -38.0, 1e6, 50.0 - seed, 1.0)
                    for seed in (1, 2, 3)})
    code, text = run_table(tmp_path, rejection_runs(tmp_path / "runs", samples))
    assert code == 0
    seed_of = dict(zip(range(3), order))
    assert table_row(text, "Differential PSRR at 10 kHz", "tt") == ["-50.0", "-44.0", f"seed {seed_of[0]}"]
    assert table_row(text, "Differential PSRR at 1 MHz", "tt") == ["-30.0", "-26.0", f"seed {seed_of[2]}"]
    assert table_row(text, "Differential PSRR, highest", "tt") == [
        "-28.0", "-24.9", f"seed {seed_of[2]}, 800 kHz"]
    assert table_row(text, "Common-mode", "tt") == ["40.0", "35.0", f"seed {seed_of[2]}"]
    assert table_row(text, "DC differential output offset", "tt") == ["7.0", "9.0", f"seed {seed_of[0]}"]
    assert table_row(text, "Differential PSRR at 10 kHz", "fast_hot") == ["-58.0", "-57.0", "seed 3"]
    assert table_row(text, "Common-mode", "fast_hot") == ["48.0", "47.0", "seed 3"]

    # tt before fast_hot, and the run named as signoff printed it
    assert text.index("| tt |") < text.index("| fast_hot |")
    assert "`make rejection`" in text
    assert "3 mismatch samples a corner with seeds 1 to 3 (tt); 1 to 3 (fast_hot)" in text
    assert "schematic of gm_cell, cm_slave, biquad_hq extracted" in text


def test_rejection_table_bad_runs(tmp_path):
    good = {("tt", 1): THREE_SAMPLES[0], ("tt", 2): THREE_SAMPLES[1]}
    missing = dict(THREE_SAMPLES[0])
    del missing["cm_rejection_db"]
    cases = {
        "missing figure": {("tt", 1): missing, ("tt", 2): THREE_SAMPLES[1]},
        "garbled figure": {("tt", 1): {**THREE_SAMPLES[0], "offset_mv": "9,1"}, ("tt", 2): THREE_SAMPLES[1]},
    }
    for name, samples in cases.items():
        code, text = run_table(tmp_path / name, rejection_runs(tmp_path / name / "runs", samples))
        assert code == 2 and text is None, name

    # a nominal run, no runs, a log without signoff's netlist line, runs of other extractions
    nominal = rejection_runs(tmp_path / "nominal" / "runs", good)
    (nominal / "tt").mkdir()
    assert run_table(tmp_path / "nominal", nominal)[0] == 2
    (tmp_path / "empty" / "runs").mkdir(parents=True)
    assert run_table(tmp_path / "empty", tmp_path / "empty" / "runs")[0] == 2
    assert run_table(tmp_path / "absent", tmp_path / "absent" / "runs")[0] == 2
    runs = rejection_runs(tmp_path / "nolog" / "runs", good)
    assert run_table(tmp_path / "nolog", runs, log="rejection tt mismatch: x\n")[0] == 2
    mixed = rejection_runs(tmp_path / "mixed" / "runs", {("tt", 1): THREE_SAMPLES[0]})
    rejection_runs(mixed, {("tt", 2): THREE_SAMPLES[1]}, extracted=())
    assert run_table(tmp_path / "mixed", mixed)[0] == 2
