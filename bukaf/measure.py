import math

import numpy as np


# INPUT CHECKS
def _vector(values, name, complex_ok=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
        if np.iscomplexobj(array) and not complex_ok:
            raise ValueError("complex values")
        array = array.astype(complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _axis(values, name, positive=False, minimum=2):
    axis = _vector(values, name)
    if axis.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    if positive and axis[0] <= 0:
        raise ValueError(f"{name} must be positive")
    return axis


def _pair(axis, axis_name, values, values_name, positive=False, complex_ok=False):
    x = _axis(axis, axis_name, positive=positive)
    y = _vector(values, values_name, complex_ok=complex_ok)
    if y.shape != x.shape:
        raise ValueError(f"{values_name} has shape {y.shape}, {axis_name} has {x.shape}")
    return x, y


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _reference(magnitude, ref_index):
    if not -magnitude.size <= ref_index < magnitude.size:
        raise ValueError(f"ref_index {ref_index} is outside the sweep")
    ref_index %= magnitude.size
    if magnitude[ref_index] <= 0:
        raise ValueError("reference magnitude is zero")
    return ref_index


def _db(magnitude):
    if np.any(magnitude <= 0):
        raise ValueError("response has zero magnitude")
    return 20 * np.log10(magnitude)


# FREQUENCY RESPONSE
def cutoff_hz(freqs, response, drop_db=3.01, ref_index=0):
    f, h = _pair(freqs, "freqs", response, "response", positive=True, complex_ok=True)
    drop_db = _scalar(drop_db, "drop_db")
    magnitude = np.abs(h)
    ref_index = _reference(magnitude, ref_index)
    gain = 20 * np.log10(np.maximum(magnitude, 1e-300))
    level = gain[ref_index] - drop_db

    for index in range(ref_index + 1, f.size):
        if gain[index] <= level:
            fraction = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
            log_f = math.log10(f[index - 1]) + fraction * math.log10(f[index] / f[index - 1])
            return 10 ** log_f
    raise ValueError(f"response never falls {drop_db} dB below the reference")


def gain_db_at(freqs, response, f):
    freqs, h = _pair(freqs, "freqs", response, "response", positive=True, complex_ok=True)
    f = _scalar(f, "f")
    if not freqs[0] <= f <= freqs[-1]:
        raise ValueError(f"{f} Hz is outside the sweep {freqs[0]}..{freqs[-1]} Hz")
    return float(np.interp(math.log10(f), np.log10(freqs), _db(np.abs(h))))


def attenuation_db(freqs, response, f, ref_index=0):
    magnitude = np.abs(_vector(response, "response", complex_ok=True))
    ref_index = _reference(magnitude, ref_index)
    return 20 * math.log10(magnitude[ref_index]) - gain_db_at(freqs, response, f)


def _worst_gain_error(measured_gains_db, ideal_db):
    if not measured_gains_db:
        raise ValueError("no measured gains")
    worst_error = 0.0
    for f, gain in measured_gains_db.items():
        f = _scalar(f, "frequency")
        gain = _scalar(gain, f"gain at {f} Hz")
        if f <= 0:
            raise ValueError(f"frequency {f} must be positive")
        worst_error = max(worst_error, abs(gain - ideal_db(f)))
    return worst_error


def shape_error_db(measured_gains_db, fc=1e6, order=4):
    """Largest distance of the gains from a Butterworth low-pass of the given order."""
    fc = _scalar(fc, "fc")
    if fc <= 0 or order <= 0:
        raise ValueError("fc and order must be positive")
    return _worst_gain_error(measured_gains_db,
                             lambda f: -10 * math.log10(1 + (f / fc) ** (2 * order)))


def section_error_db(measured_gains_db, f0, q):
    """Largest distance of the gains from a second-order low-pass section of unity gain."""
    f0 = _scalar(f0, "f0")
    q = _scalar(q, "q")
    if f0 <= 0 or q <= 0:
        raise ValueError("f0 and q must be positive")

    def ideal(f):
        u = f / f0
        return -10 * math.log10((1 - u * u) ** 2 + (u / q) ** 2)

    return _worst_gain_error(measured_gains_db, ideal)


def phase_margin_deg(freqs, loop_gain):
    f, t = _pair(freqs, "freqs", loop_gain, "loop_gain", positive=True, complex_ok=True)
    magnitude = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    for index in range(1, f.size):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            before = math.log10(magnitude[index - 1])
            after = math.log10(max(magnitude[index], 1e-300))
            fraction = before / (before - after)
            crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])

            # a loop whose phase leads on its way to the crossing unwraps past +180, so the
            # margin is taken as the distance from -180 in (-180, 180]
            return (crossing_phase + 360) % 360 - 180
    raise ValueError("loop gain magnitude never falls through 1 (no unity-gain crossing)")


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios at one break.

    voltage_ratio = -v(driver side)/v(load side) with a series source injecting, and
    current_ratio = -i(driver)/i(load) with a shunt current injecting; both complex arrays."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0 or not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("injection ratios must be finite arrays of one shape")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ValueError("injection ratios give no loop gain (tv + ti = -2)")
    return (tv * ti - 1) / denominator


# NOISE
def integrated_noise_rms(freqs, density, f1, f2):
    f, d = _pair(freqs, "freqs", density, "density", positive=True)
    if np.any(d <= 0):
        raise ValueError("noise density must be positive")
    f1 = _scalar(f1, "f1")
    f2 = _scalar(f2, "f2")
    if not f[0] <= f1 < f2 <= f[-1]:
        raise ValueError(f"band {f1}..{f2} Hz is not inside the sweep {f[0]}..{f[-1]} Hz")

    # band edges by log-log interpolation
    log_f = np.log(f)
    log_power = 2 * np.log(d)
    inside = (f > f1) & (f < f2)
    grid = np.concatenate(([f1], f[inside], [f2]))
    power = np.exp(np.interp(np.log(grid), log_f, log_power))

    # each segment is integrated as a power law, which is exact for white and 1/f noise
    total = 0.0
    for fa, fb, pa, pb in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        ratio = fb / fa
        slope = math.log(pb / pa) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += pa * fa * math.log(ratio)
        else:
            total += pa * fa * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


# TRANSIENT
def _tone(t, v, frequencies, t_start, periods):
    t, v = _pair(t, "t", v, "v")
    t_start = _scalar(t_start, "t_start")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive integer, got {periods}")
    periods = int(periods)
    base = _scalar(frequencies[0], "f")
    if base <= 0:
        raise ValueError("frequency must be positive")
    t_stop = t_start + periods / base
    span = t[-1] - t[0]
    if t_start < t[0] or t_stop > t[-1] + 1e-9 * span:
        raise ValueError(f"window {t_start}..{t_stop} s is outside the waveform")

    # 64 points per period of the highest frequency asked
    highest = max(frequencies) / base
    count = periods * 64 * math.ceil(highest)
    grid = t_start + np.arange(count) * (t_stop - t_start) / count
    samples = np.interp(grid, t, v)
    amplitudes = []
    for frequency in frequencies:
        phasor = np.exp(-2j * math.pi * frequency * (grid - t_start))
        amplitudes.append(2 * abs(np.dot(samples, phasor)) / count)
    return amplitudes


def tone_amplitude(t, v, f, t_start, periods):
    return _tone(t, v, [f], t_start, periods)[0]


def hd3_db(t, v, f0, t_start, periods):
    fundamental, third = _tone(t, v, [f0, 3 * f0], t_start, periods)
    if fundamental <= 0 or third <= 0:
        raise ValueError("fundamental or third harmonic is absent")
    return 20 * math.log10(third / fundamental)


def settling_time(t, v, t_ref, target, tol):
    t, v = _pair(t, "t", v, "v")
    t_ref = _scalar(t_ref, "t_ref")
    target = _scalar(target, "target")
    tol = _scalar(tol, "tol")
    if tol <= 0:
        raise ValueError("tol must be positive")
    if not t[0] <= t_ref <= t[-1]:
        raise ValueError(f"t_ref {t_ref} s is outside the waveform")
    if abs(v[-1] - target) > tol:
        raise ValueError("waveform has not settled by its last sample")

    outside = np.nonzero((t >= t_ref) & (np.abs(v - target) > tol))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = target + tol if v[last] > target else target - tol
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - t_ref


def mean_power(t, currents_by_supply, volts_by_supply, t1, t2):
    t = _axis(t, "t")
    t1 = _scalar(t1, "t1")
    t2 = _scalar(t2, "t2")
    if not t[0] <= t1 < t2 <= t[-1]:
        raise ValueError(f"window {t1}..{t2} s is not inside the waveform")
    if not currents_by_supply:
        raise ValueError("no supply currents")
    if set(currents_by_supply) != set(volts_by_supply):
        raise ValueError("supplies of currents and voltages differ")

    power = np.zeros_like(t)
    for supply, current in currents_by_supply.items():
        current = _vector(current, f"current of {supply}")
        volts = np.asarray(volts_by_supply[supply], dtype=float)
        if volts.ndim == 0:
            volts = np.full(t.shape, float(volts))
        volts = _vector(volts, f"voltage of {supply}")
        if current.shape != t.shape or volts.shape != t.shape:
            raise ValueError(f"waveforms of {supply} do not match the time axis")
        power += volts * current

    inside = (t > t1) & (t < t2)
    grid = np.concatenate(([t1], t[inside], [t2]))
    values = np.interp(grid, t, power)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (t2 - t1))


# PORT CAPACITANCE
def _complex_scalar(value, name):
    array = _vector(np.atleast_1d(value) if value is not None else None, name, complex_ok=True)
    if array.size != 1:
        raise ValueError(f"{name} must hold one value, got {array.size}")
    return complex(array[0])


def port_capacitance(frequency, current, voltage):
    """Capacitance of a port from its admittance at one frequency: Im(I/V) over omega, with I
    the current into the port."""
    frequency = _scalar(frequency, "frequency")
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    current = _complex_scalar(current, "current")
    voltage = _complex_scalar(voltage, "voltage")
    if voltage == 0:
        raise ValueError("voltage is zero")
    return (current / voltage).imag / (2 * math.pi * frequency)


def mode_step(first, second):
    """Largest change of a figure between two modes over the same ports, as (port, change),
    each mode given as {port: value}."""
    if not first or not second:
        raise ValueError("a mode has no ports")
    if set(first) != set(second):
        raise ValueError(f"the modes name different ports: {sorted(first)} and {sorted(second)}")
    changes = {port: abs(_scalar(first[port], f"{port} (first mode)")
                         - _scalar(second[port], f"{port} (second mode)"))
               for port in sorted(first)}
    return worst(changes)


# SELECTION
def worst(values, larger_is_worse=True):
    if not values:
        raise ValueError("no values")
    checked = {name: _scalar(value, name) for name, value in values.items()}
    pick = max if larger_is_worse else min
    name = pick(checked, key=checked.get)
    return name, checked[name]


# REJECTION
def peak_gain_db(freqs, response, f1, f2):
    """Highest gain of a response between f1 and f2, as (frequency, dB).

    The sweep's own points inside the band are read, and the band edges by interpolation."""
    f, h = _pair(freqs, "freqs", response, "response", positive=True, complex_ok=True)
    f1 = _scalar(f1, "f1")
    f2 = _scalar(f2, "f2")
    if not f[0] <= f1 < f2 <= f[-1]:
        raise ValueError(f"band {f1}..{f2} Hz is not inside the sweep {f[0]}..{f[-1]} Hz")
    inside = (f > f1) & (f < f2)
    grid = np.concatenate(([f1], f[inside], [f2]))
    gains = np.interp(np.log10(grid), np.log10(f), _db(np.abs(h)))
    index = int(np.argmax(gains))
    return float(grid[index]), float(gains[index])


def rejection_db(freqs, reference, response, f):
    """How far a response lies below a reference response at f, in dB (positive when below)."""
    return gain_db_at(freqs, reference, f) - gain_db_at(freqs, response, f)


def sample_summary(values, larger_is_worse=True):
    """(median, worst) of one figure over mismatch samples."""
    samples = _vector(values, "samples")
    worst_value = samples.max() if larger_is_worse else samples.min()
    return float(np.median(samples)), float(worst_value)
