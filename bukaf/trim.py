import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass, field
from typing import Protocol

import numpy as np

CSV_HEADER = ["code", "frequency_hz", "real", "imag"]

# A DAC step near the trimmed code above this, in cutoff, is a wiring or weight fault
# (the nominal step is 1.6 to 2.6 %, a reversed bit order gives 8 steps or more)
MAX_STEP_PCT = 10.0

# A replayed frequency must lie this close to a recorded one, relative to itself. It moves the
# loss at the cutoff by under 2e-5 dB, against a half step of 0.1 dB or more, and it admits a
# frequency written to seven significant digits.
FREQUENCY_TOLERANCE = 1e-6


class InputError(ValueError):
    """A sweep or an argument that the procedure cannot use; the message names the file or option."""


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
    """Replays stored responses, either a table code -> H on a grid or a callable H(code, f).
    A table answers only at its own frequencies and never interpolates."""

    def __init__(self, responses, freqs=None, source="replay table"):
        self.source = str(source)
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
        # a spreadsheet may save its byte order mark ahead of the first line
        try:
            with open(path, newline="", encoding="utf-8-sig") as handle:
                lines = list(handle)
        except UnicodeDecodeError:
            raise InputError(f"{path}: not UTF-8 text") from None

        # a recorded sweep may open with comment lines naming its source
        parsed = []
        for number, line in enumerate(lines, start=1):
            if line.startswith("#"):
                continue
            try:
                parsed.append((number, next(csv.reader([line]), [])))
            except csv.Error as error:
                raise InputError(f"{path}:{number}: {error}") from None
        if not parsed or [name.strip() for name in parsed[0][1]] != CSV_HEADER:
            raise InputError(f"{path}: header must be {','.join(CSV_HEADER)}")

        rows = {}
        for number, row in parsed[1:]:
            if not row:
                continue
            if len(row) != len(CSV_HEADER):
                raise InputError(f"{path}:{number}: expected {len(CSV_HEADER)} columns, "
                                 f"got {len(row)}")
            try:
                code = int(row[0])
                frequency, real, imag = (float(value) for value in row[1:])
            except ValueError:
                raise InputError(f"{path}:{number}: non-numeric value in {shorten(row)}") from None
            if not all(math.isfinite(value) for value in (frequency, real, imag)):
                raise InputError(f"{path}:{number}: non-finite value in {shorten(row)}")
            rows.setdefault(code, []).append((frequency, complex(real, imag)))

        expected = set(codes)
        if set(rows) != expected:
            missing = sorted(expected - set(rows))
            extra = sorted(set(rows) - expected)
            raise InputError(f"{path}: missing codes {missing}, unexpected codes {extra}")

        grid = None
        responses = {}
        for code, points in rows.items():
            points.sort(key=lambda point: point[0])
            freqs = [point[0] for point in points]
            if grid is None:
                grid = freqs
            elif freqs != grid:
                raise InputError(f"{path}: code {code} is not on the same frequency grid")
            responses[code] = [point[1] for point in points]
        try:
            instrument = cls(responses, grid, source=path)
        except ValueError as error:
            raise InputError(f"{path}: {error}") from None

        # filter over direct falls across any grid, so a rise at every code means the
        # file holds direct over filter
        if len(grid) > 1 and all(abs(response[-1]) > abs(response[0])
                                 for response in instrument.table.values()):
            raise InputError(f"{path}: ratio rises with frequency at every code, "
                             f"so it is direct over filter, not filter over direct")
        return instrument

    def ratio(self, code, freqs):
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        if self._law is not None:
            return np.array([complex(self._law(code, f)) for f in freqs])
        if code not in self.table:
            raise InputError(f"{self.source}: no response for code {code}")

        nearest = [int(np.argmin(np.abs(self.freqs - f))) for f in freqs]
        missing = [f for f, index in zip(freqs, nearest)
                   if not abs(self.freqs[index] - f) <= FREQUENCY_TOLERANCE * f]
        if missing:
            listed = ", ".join(f"{f:.9g} Hz" for f in missing)
            raise InputError(f"{self.source}: no point at {listed} (within "
                             f"{FREQUENCY_TOLERANCE:g} relative), and a replay never interpolates")
        return self.table[code][nearest]


def shorten(row, limit=80):
    text = repr(row)
    return text if len(text) <= limit else text[:limit - 3] + "..."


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
    loss = -attenuation_db / 10
    if loss > 300:
        # 10 ** loss would overflow a float, and the 1 below no longer counts
        return 10 ** (-loss / 8)
    excess = 10 ** loss - 1
    return math.inf if excess <= 0 else excess ** (-1 / 8)


def attenuation(instrument, code, f_cut=1e6, f_low=10e3):
    ratio = np.asarray(instrument.ratio(code, [f_low, f_cut]), dtype=complex)
    if ratio.shape != (2,) or not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise ValueError(f"code {code}: unusable ratio {ratio}")
    with np.errstate(all="ignore"):
        gain = abs(ratio[1] / ratio[0])
    if not 0 < gain < math.inf:
        raise ValueError(f"code {code}: ratio {ratio} gives no finite loss")
    return 20 * math.log10(gain)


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


def log_lines(result):
    lines = [format_step(code, value) for code, value in result.steps]
    lines.append(f"trim code {result.code}  a {result.attenuation_db:+.4f} dB  "
                 f"error {result.error_db:+.4f} dB  pinned {'yes' if result.pinned else 'no'}  "
                 f"{'out of range' if result.out_of_range else 'in range'} ({result.reason})")
    return lines


def write_log(result, path):
    with open(path, "w") as handle:
        for line in log_lines(result):
            handle.write(line + "\n")


# COMMAND LINE
class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"error: {message}\n")


def say(line):
    try:
        print(line, flush=True)
    except OSError as error:
        # stdout goes to the null device, so that the interpreter's own flush at exit stays quiet
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        raise OSError(error.errno, error.strerror, "standard output") from None


def same_file(first, second):
    try:
        return os.path.samefile(first, second)
    except OSError:
        return False


def describe(error, sweep):
    if isinstance(error, InputError):
        text = str(error)
    elif isinstance(error, OSError):
        text = f"{error.filename or sweep}: {error.strerror or error}"
    elif isinstance(error, (ValueError, ArithmeticError)):
        text = f"{sweep}: {error}"
    else:
        text = f"{sweep}: {type(error).__name__}: {error}"
    return " ".join(text.splitlines())


def main(argv=None):
    parser = OneLineParser(
        prog="python3 -m bukaf.trim",
        description="Trim code from a recorded sweep of the test-buffer ratio "
                    "(CSV with columns code,frequency_hz,real,imag for codes 0 to 31).")
    parser.add_argument("sweep", help="recorded sweep")
    parser.add_argument("--log", help="also write the step log to this file")
    parser.add_argument("--cutoff", type=float, default=1e6, help="target cutoff in Hz")
    parser.add_argument("--low", type=float, default=10e3, help="reference frequency in Hz")
    args = parser.parse_args(argv)

    log = None
    try:
        if not 0 < args.low < args.cutoff < math.inf:
            raise InputError(f"--low {args.low:g} and --cutoff {args.cutoff:g} must be positive, "
                             f"finite and in rising order")

        # the log is opened before the search, so that a path it cannot take stops the run
        # ahead of any step, and a verdict is printed only once its log is written
        if args.log:
            if same_file(args.log, args.sweep):
                raise InputError(f"{args.log}: the log would overwrite the sweep")
            log = open(args.log, "w")

        instrument = ReplayInstrument.from_csv(args.sweep)
        result = search(instrument, f_cut=args.cutoff, f_low=args.low, log=say)
        if log is not None:
            try:
                log.write("".join(line + "\n" for line in log_lines(result)))
                log.close()
            except OSError as error:
                raise OSError(error.errno, error.strerror, args.log) from None

        if result.out_of_range:
            say(f"out of range: best code {result.code}, {result.reason}")
            return 1
        say(f"trim code {result.code}  error {result.error_db:+.4f} dB ({result.reason})")
        return 0

    # Python's own exit code for an uncaught exception is 1, the out-of-range code, so anything
    # unforeseen is reported here as a failed input too
    except Exception as error:
        problem = describe(error, args.sweep)

    if log is not None and not log.closed:
        try:
            log.write(f"error: {problem}\n")
            log.close()
        except OSError:
            pass
    print(f"error: {problem}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
