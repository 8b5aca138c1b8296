import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from typing import Protocol

import numpy as np

CSV_HEADER = ["code", "frequency_hz", "real", "imag"]

# A DAC step near the trimmed code above this, in cutoff, is a wiring or weight fault
# (the nominal step is 1.6 to 2.6 %, a reversed bit order gives 8 steps or more)
MAX_STEP_PCT = 10.0


@dataclass
class TrimResult:
    code: int
    attenuation_db: float
    error_db: float
    pinned: bool
    steps: list = field(default_factory=list)  # (code, attenuation_db) in measurement order
    out_of_range: bool = True
    reason: str = ""
    half_step_db: float = 0.0  # half the step to the neighbour across the target


# INSTRUMENTS
class Instrument(Protocol):
    def ratio(self, code, freqs):
        """Complex ratio of the filter path to the direct path at each frequency, at this code."""


class ReplayInstrument:
    """Replays stored responses, either a table code -> H on a grid or a callable H(code, f)."""

    def __init__(self, responses, freqs=None):
        if callable(responses):
            self._law = responses
            return
        self._law = None
        self.freqs = np.asarray(freqs, dtype=float)
        if self.freqs.ndim != 1 or self.freqs.size < 1 or np.any(self.freqs <= 0):
            raise ValueError("replay needs a positive frequency grid")
        if np.any(np.diff(self.freqs) <= 0):
            raise ValueError("replay frequency grid must be strictly increasing")
        self.table = {}
        for code, response in responses.items():
            response = np.asarray(response, dtype=complex)
            if response.shape != self.freqs.shape or not np.all(np.isfinite(response)):
                raise ValueError(f"response of code {code} does not fit the frequency grid")
            if np.any(response == 0):
                raise ValueError(f"response of code {code} has zero magnitude")
            self.table[int(code)] = response

    @classmethod
    def from_csv(cls, path, codes=range(32)):
        rows = {}
        with open(path, newline="") as handle:
            # a recorded sweep may open with comment lines naming its source
            numbered = [(number, line) for number, line in enumerate(handle, start=1)
                        if not line.startswith("#")]
        parsed = [(number, row) for (number, _), row
                  in zip(numbered, csv.reader(line for _, line in numbered))]
        if not parsed or [name.strip() for name in parsed[0][1]] != CSV_HEADER:
            raise ValueError(f"{path}: header must be {','.join(CSV_HEADER)}")
        for number, row in parsed[1:]:
            if not row:
                continue
            if len(row) != len(CSV_HEADER):
                raise ValueError(f"{path}:{number}: expected {len(CSV_HEADER)} columns, "
                                 f"got {len(row)}")
            try:
                code = int(row[0])
                frequency, real, imag = (float(value) for value in row[1:])
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric value in {row}") from None
            if not all(math.isfinite(value) for value in (frequency, real, imag)):
                raise ValueError(f"{path}:{number}: non-finite value in {row}")
            rows.setdefault(code, []).append((frequency, complex(real, imag)))

        expected = set(codes)
        if set(rows) != expected:
            missing = sorted(expected - set(rows))
            extra = sorted(set(rows) - expected)
            raise ValueError(f"{path}: missing codes {missing}, unexpected codes {extra}")

        grid = None
        responses = {}
        for code, points in rows.items():
            points.sort(key=lambda point: point[0])
            freqs = [point[0] for point in points]
            if grid is None:
                grid = freqs
            elif freqs != grid:
                raise ValueError(f"{path}: code {code} is not on the same frequency grid")
            responses[code] = [point[1] for point in points]
        return cls(responses, grid)

    def ratio(self, code, freqs):
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        if self._law is not None:
            return np.array([complex(self._law(code, f)) for f in freqs])
        if code not in self.table:
            raise ValueError(f"no replay response for code {code}")
        low, high = self.freqs[0], self.freqs[-1]
        if np.any(freqs < low * (1 - 1e-9)) or np.any(freqs > high * (1 + 1e-9)):
            raise ValueError(f"frequencies {freqs} leave the replay grid {low}..{high} Hz")

        # magnitude and phase are interpolated in log frequency
        response = self.table[code]
        log_grid = np.log(self.freqs)
        log_f = np.log(np.clip(freqs, low, high))
        magnitude = np.interp(log_f, log_grid, np.log(np.abs(response)))
        phase = np.interp(log_f, log_grid, np.unwrap(np.angle(response)))
        return np.exp(magnitude + 1j * phase)


class NgspiceInstrument:
    """Measures the test-buffer ratio in an ngspice Session, one small AC run per frequency."""

    def __init__(self, session, apply_code, out_expr, in_expr):
        self.session = session
        self.apply_code = apply_code
        self.out_expr = out_expr
        self.in_expr = in_expr

    def ratio(self, code, freqs):
        self.apply_code(code)
        values = []
        for frequency in np.atleast_1d(freqs):
            plot = self.session.run(f"ac lin 1 {frequency:.12g} {frequency:.12g}")
            out = self.session.evaluate(self.out_expr, plot)[0]
            into = self.session.evaluate(self.in_expr, plot)[0]

            # the trim loop makes many runs, so each plot is dropped once read
            self.session.destroy(plot)
            if into == 0:
                raise ValueError(f"direct path is zero at {frequency} Hz for code {code}")
            values.append(complex(out) / complex(into))
        return np.array(values)


# SEARCH
def format_step(code, attenuation):
    return f"code {code:2d}  a {attenuation:+.4f} dB"


def cutoff_over_frequency(attenuation_db):
    """Cutoff over the measuring frequency of a fourth-order Butterworth response with this
    attenuation there; infinite where the response shows no loss."""
    excess = 10 ** (-attenuation_db / 10) - 1
    return math.inf if excess <= 0 else excess ** (-1 / 8)


def attenuation(instrument, code, f_cut=1e6, f_low=10e3):
    ratio = np.asarray(instrument.ratio(code, [f_low, f_cut]), dtype=complex)
    if ratio.shape != (2,) or not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise ValueError(f"code {code}: unusable ratio {ratio}")
    return 20 * math.log10(abs(ratio[1] / ratio[0]))


def search(instrument, f_cut=1e6, f_low=10e3, target_db=-3.01, codes=range(32), log=None):
    """Find the code whose attenuation at f_cut is closest to target_db.

    codes lists the codes in order of rising cutoff, so a DAC with a
    different bit order is searched by passing its own order. The result is
    out of range when no two neighbouring measured codes straddle the target,
    or when the best code misses it by more than half its step to the neighbour
    across the target (the smaller step to a neighbour where none lies across)."""
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("codes must be a non-empty list of distinct codes")
    measured = {}
    steps = []

    def measure(index):
        code = codes[index]
        if code not in measured:
            measured[code] = attenuation(instrument, code, f_cut, f_low)
            steps.append((code, measured[code]))
            if log is not None:
                log(format_step(code, measured[code]))
        return measured[code]

    # bisection for the crossing
    low, high = 0, len(codes) - 1
    below_top = measure(high) < target_db
    above_bottom = measure(low) > target_db
    bracketed = not below_top and not above_bottom
    if bracketed:
        while high - low > 1:
            middle = (low + high) // 2
            if measure(middle) <= target_db:
                low = middle
            else:
                high = middle
    elif above_bottom:
        high = low
    else:
        low = high

    # neighbours, so that a non-monotonic DAC step cannot trap the bisection
    for index in range(max(0, low - 2), min(len(codes), high + 3)):
        measure(index)

    # both neighbours of the best code, for its step size
    position = {code: index for index, code in enumerate(codes)}
    for _ in range(len(codes)):
        best = min(steps, key=lambda step: abs(step[1] - target_db))[0]
        around = [index for index in (position[best] - 1, position[best] + 1)
                  if 0 <= index < len(codes)]
        if all(codes[index] in measured for index in around):
            break
        for index in around:
            measure(index)

    # verdict
    error = measured[best] - target_db
    # the step is the one across the target where a neighbour lies beyond it, since the
    # steps on either side of a code differ by a few per cent and the smaller one would
    # reject a code that sits near the middle of its own step
    across = [index for index in around
              if (measured[codes[index]] - target_db) * (measured[best] - target_db) <= 0]
    half_step = min((abs(measured[codes[index]] - measured[best]) / 2
                     for index in (across or around)), default=0.0)
    crossed = any((measured[low_code] - target_db) * (measured[high_code] - target_db) <= 0
                  for low_code, high_code in zip(codes, codes[1:])
                  if low_code in measured and high_code in measured)
    pinned = not crossed and best in (codes[0], codes[-1])

    # DAC steps next to the best code, in cutoff
    own = cutoff_over_frequency(measured[best])
    jumps = []
    for index in around:
        other = cutoff_over_frequency(measured[codes[index]])
        jump = math.inf if math.isinf(own) or math.isinf(other) else abs(other / own - 1) * 100
        jumps.append((jump, codes[index]))
    jump, jump_code = max(jumps, default=(0.0, best))
    broken_dac = jump > MAX_STEP_PCT

    out_of_range = pinned or not crossed or broken_dac or abs(error) > half_step
    if pinned:
        reason = f"pinned at code {best}"
    elif not crossed:
        reason = "target not bracketed"
    elif broken_dac:
        reason = (f"DAC step of {jump:.1f} % in cutoff between codes {best} and {jump_code} "
                  f"exceeds {MAX_STEP_PCT:.0f} %")
    elif abs(error) > half_step:
        reason = f"best error {abs(error):.3f} dB exceeds half a step of {half_step:.3f} dB"
    else:
        reason = f"error {abs(error):.3f} dB within half a step of {half_step:.3f} dB"
    return TrimResult(code=best, attenuation_db=measured[best], error_db=error, pinned=pinned,
                      steps=steps, out_of_range=out_of_range, reason=reason,
                      half_step_db=half_step)


def write_log(result, path):
    with open(path, "w") as handle:
        for code, value in result.steps:
            handle.write(format_step(code, value) + "\n")
        handle.write(f"trim code {result.code}  a {result.attenuation_db:+.4f} dB  "
                     f"error {result.error_db:+.4f} dB  pinned {'yes' if result.pinned else 'no'}  "
                     f"{'out of range' if result.out_of_range else 'in range'} ({result.reason})\n")


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bukaf.trim",
        description="Trim code from a recorded sweep of the test-buffer ratio "
                    "(CSV with columns code,frequency_hz,real,imag for codes 0 to 31).")
    parser.add_argument("sweep", help="recorded sweep")
    parser.add_argument("--log", help="also write the step log to this file")
    parser.add_argument("--cutoff", type=float, default=1e6, help="target cutoff in Hz")
    parser.add_argument("--low", type=float, default=10e3, help="reference frequency in Hz")
    args = parser.parse_args(argv)

    try:
        instrument = ReplayInstrument.from_csv(args.sweep)
        result = search(instrument, f_cut=args.cutoff, f_low=args.low, log=print)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.log:
        write_log(result, args.log)

    if result.out_of_range:
        print(f"out of range: best code {result.code}, {result.reason}")
        return 1
    print(f"trim code {result.code}  error {result.error_db:+.4f} dB ({result.reason})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
