import math

import numpy as np
import pytest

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
