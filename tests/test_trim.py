import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bukaf import trim

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CASES))

from trim_sweeps import butterworth4, law, reverse_bits, scale_for  # noqa: E402
import trim_sweeps  # noqa: E402


def replay(attenuations):
    """Flat at 10 kHz and the given attenuation in dB at 1 MHz, one entry a code."""
    return trim.ReplayInstrument({code: [1.0, 10 ** (value / 20)]
                                  for code, value in enumerate(attenuations)}, [1e4, 1e6])


def half_step(instrument, code, target=-3.01):
    own = trim.attenuation(instrument, code)
    others = [trim.attenuation(instrument, other) for other in (code - 1, code + 1) if 0 <= other < 32]
    across = [other for other in others if (other - target) * (own - target) <= 0]
    return min(abs(other - own) / 2 for other in (across or others))


# SEARCH
@pytest.mark.parametrize("expected", [5, 10, 14, 20])
def test_finds_the_code(expected):
    instrument = trim.ReplayInstrument(law(scale_for(34 + expected)))
    result = trim.search(instrument)
    assert result.code == expected
    assert not result.pinned
    assert not result.out_of_range
    assert abs(result.error_db) < 0.01
    assert result.half_step_db == pytest.approx(half_step(instrument, expected), rel=1e-9)
    assert result.attenuation_db == pytest.approx(-3.0103, abs=1e-3)

    # bisection plus neighbours, never a full sweep
    codes = [code for code, _ in result.steps]
    assert len(codes) == len(set(codes)) <= 13


def test_reset_code_from_table():
    freqs = np.array([1e4, 1e6])
    responses = {code: law(1.0)(code, freqs) for code in range(32)}
    result = trim.search(trim.ReplayInstrument(responses, freqs))
    assert result.code == 14


def test_reversed_bit_order():
    expected = 6
    assert reverse_bits(expected) == 12
    straight = trim.search(trim.ReplayInstrument(law(scale_for(34 + expected))))
    assert straight.code == expected

    # a DAC wired MSB-first is searched in its own order of rising current
    order = [reverse_bits(dac) for dac in range(32)]
    crossed = trim.ReplayInstrument(law(scale_for(34 + expected), reversed_bits=True))
    result = trim.search(crossed, codes=order)
    assert result.code == reverse_bits(expected)
    assert not result.out_of_range


def test_non_monotonic_msb_step():
    # the MSB is 1.5 LSB weak, so code 16 gives less current than code 15
    # and the bisection brackets 14/15 while the best code is 16
    instrument = trim.ReplayInstrument(law(scale_for(48.55), msb_error=1.5))
    a15 = trim.attenuation(instrument, 15)
    a16 = trim.attenuation(instrument, 16)
    assert a16 < -3.01 < a15
    result = trim.search(instrument)
    assert result.code == 16
    assert abs(result.error_db) < abs(a15 + 3.01)
    assert not result.pinned
    assert not result.out_of_range


@pytest.mark.parametrize("k,code", [(scale_for(65) * 1.2, 31), (scale_for(34) / 1.2, 0)])
def test_pinned(k, code):
    result = trim.search(trim.ReplayInstrument(law(k)))
    assert result.code == code
    assert result.pinned
    assert result.out_of_range
    assert result.reason == f"pinned at code {code}"
    assert abs(result.error_db) > 0.5


def test_end_code_inside_range_is_not_pinned():
    result = trim.search(trim.ReplayInstrument(law(scale_for(65) / 1.005)))
    assert result.code == 31
    assert not result.pinned
    assert not result.out_of_range


# OUT OF RANGE
@pytest.mark.parametrize("peak", [-3.43, -3.03])
def test_inner_peak_below_target_is_out_of_range(tmp_path, peak):
    # slow corner: the cutoff rises up to code 29, then falls for lack of headroom,
    # and a peak within half a step of the target is still out of range
    rising = [peak - 0.08 * (29 - code) for code in range(30)]
    result = trim.search(replay(rising + [peak - 0.08, peak - 0.19]))
    assert result.code == 29
    assert result.error_db == pytest.approx(peak + 3.01)
    assert not result.pinned
    assert result.out_of_range
    assert result.reason == "target not bracketed"

    path = tmp_path / "trim.log"
    trim.write_log(result, path)
    assert path.read_text().splitlines()[-1].endswith("out of range (target not bracketed)")


def test_fold_back_past_target_is_in_range():
    # codes 29 and 30 straddle the target although code 31 falls below it again
    rising = [-2.95 - 0.1 * (29 - code) for code in range(30)]
    result = trim.search(replay(rising + [-3.05, -3.2]))
    assert result.code == 30
    assert not result.pinned
    assert not result.out_of_range


def test_gap_is_judged_by_its_own_step():
    # 0.1 dB steps with a 1 dB gap between codes 15 and 16; the target lies in the gap,
    # 0.06 dB past code 15, which is the nearest that the DAC can come
    levels = [-3.07 - 0.1 * (15 - code) for code in range(16)]
    levels += [levels[-1] + 1.0 + 0.1 * (code - 16) for code in range(16, 32)]
    result = trim.search(replay(levels))
    assert result.code == 15
    assert result.error_db == pytest.approx(-0.06)
    assert result.half_step_db == pytest.approx(0.5)
    assert not result.out_of_range


def test_unequal_neighbour_steps_near_the_middle():
    # the step below code 14 is 5 % smaller than the step across the target, and code 14
    # sits 0.49 of its own step from the target, so it is the right code
    levels = [-3.108 - 0.19 * (14 - code) for code in range(15)]
    levels += [-3.108 + 0.2 * (code - 14) for code in range(15, 32)]
    result = trim.search(replay(levels))
    assert result.code == 14
    assert result.half_step_db == pytest.approx(0.1)
    assert not result.out_of_range


@pytest.mark.parametrize("miss,out", [(0.4, False), (0.6, True)])
def test_best_code_away_from_the_crossing(miss, out):
    # a DAC bump brings code 10 within miss steps of the target without crossing it, while
    # the crossing between codes 20 and 21 lies farther off on both sides
    levels = [-4.0 + 0.1 * code for code in range(32)]
    levels[10] = -3.01 - 0.1 * miss
    levels[9], levels[11] = levels[10] - 0.1, levels[10] - 0.1
    levels[20], levels[21] = -3.01 - 0.2, -3.01 + 0.2
    result = trim.search(replay(levels), codes=[10, 9, 11] + [c for c in range(32) if c not in (9, 10, 11)])
    assert result.code == 10
    assert result.half_step_db == pytest.approx(0.05)
    assert result.out_of_range == out
    if out:
        assert result.reason == "best error 0.060 dB exceeds half a step of 0.050 dB"


def test_log(tmp_path):
    lines = []
    result = trim.search(trim.ReplayInstrument(law(1.0)), log=lines.append)
    assert len(lines) == len(result.steps)
    assert lines[0] == trim.format_step(*result.steps[0])

    path = tmp_path / "trim.log"
    trim.write_log(result, path)
    text = path.read_text().splitlines()
    assert text[:-1] == lines
    assert text[-1].startswith("trim code 14 ")
    assert "pinned no  in range (error 0.000 dB within half a step of " in text[-1]


def test_bad_codes_and_ratios():
    with pytest.raises(ValueError):
        trim.search(trim.ReplayInstrument(law(1.0)), codes=[])
    with pytest.raises(ValueError):
        trim.search(trim.ReplayInstrument(law(1.0)), codes=[1, 2, 2])
    with pytest.raises(ValueError):
        trim.search(trim.ReplayInstrument(lambda code, f: float("nan")))
    table = trim.ReplayInstrument({0: [1, 1]}, [1e4, 1e6])
    with pytest.raises(ValueError):
        table.ratio(1, [1e4, 1e6])
    with pytest.raises(ValueError):
        table.ratio(0, [1e4, 2e6])


# SWEEP FILES
def test_sweep_file():
    instrument = trim.ReplayInstrument.from_csv(CASES / "trim_sweep.csv")
    assert trim.search(instrument).code == 14

    assert instrument.ratio(14, [1e6])[0] == pytest.approx(butterworth4(1e6, 1e6), rel=1e-9)


def test_table_never_interpolates():
    freqs = np.logspace(4, 7, 61)
    instrument = trim.ReplayInstrument({14: butterworth4(freqs, 1e6)}, freqs, source="table 14")
    assert np.all(instrument.ratio(14, freqs[[40, 3]]) == butterworth4(freqs[[40, 3]], 1e6))
    for f in (3.3e5, 1.37e6):
        with pytest.raises(trim.InputError, match=f"^table 14: no point at {f:.9g} Hz "):
            instrument.ratio(14, [1e6, f])


@pytest.mark.parametrize("offset,found", [(0.9e-6, True), (-0.9e-6, True),
                                          (1.1e-6, False), (-1.1e-6, False)])
def test_frequency_tolerance(offset, found):
    freqs = np.array([1e4, 1e6, 2e6])
    instrument = trim.ReplayInstrument({0: [1.0, 0.5, 0.25]}, freqs)
    asked = 1e6 * (1 + offset)
    assert trim.FREQUENCY_TOLERANCE == 1e-6
    if found:
        assert instrument.ratio(0, [asked, 2e6]).tolist() == [0.5, 0.25]
    else:
        with pytest.raises(trim.InputError, match=f"no point at {asked:.9g} Hz"):
            instrument.ratio(0, [asked, 2e6])


@pytest.mark.parametrize("name,missing", [
    ("trim_sweep_no_1mhz.csv", "1000000 Hz"), ("trim_sweep_no_10khz.csv", "10000 Hz"),
    ("trim_sweep_tenth_decade.csv", "10000 Hz, 1000000 Hz"),
    ("trim_sweep_beyond_grid.csv", "1000000 Hz")])
def test_sweep_without_the_measured_frequencies(name, missing):
    instrument = trim.ReplayInstrument.from_csv(CASES / name)
    with pytest.raises(trim.InputError, match=f"^{re.escape(str(CASES / name))}: no point at {missing} "):
        trim.search(instrument)


def test_sweep_near_its_frequencies():
    near = trim.ReplayInstrument.from_csv(CASES / "trim_sweep_near_grid.csv")
    assert trim.search(near).code == 14
    assert near.ratio(14, [1e6])[0] == pytest.approx(butterworth4(1e6, 1e6), rel=1e-5)


def test_byte_order_mark():
    assert (CASES / "trim_sweep_bom.csv").read_bytes().startswith(b"\xef\xbb\xbf# generated")
    marked = trim.ReplayInstrument.from_csv(CASES / "trim_sweep_bom.csv")
    plain = trim.ReplayInstrument.from_csv(CASES / "trim_sweep.csv")
    assert np.all(marked.freqs == plain.freqs)
    assert all(np.all(marked.table[code] == plain.table[code]) for code in range(32))


def test_inverse_ratio_is_rejected(tmp_path):
    with pytest.raises(trim.InputError, match="ratio rises with frequency at every code"):
        trim.ReplayInstrument.from_csv(CASES / "trim_sweep_inverse.csv")

    # a single code that rises is a part's fault for the search to judge, not an inverse file
    lines = (CASES / "trim_sweep_inverse.csv").read_text().splitlines()
    plain = (CASES / "trim_sweep.csv").read_text().splitlines()
    mixed = tmp_path / "mixed.csv"
    mixed.write_text("\n".join(plain[:-5] + lines[-5:]) + "\n")
    instrument = trim.ReplayInstrument.from_csv(mixed)
    assert abs(instrument.table[31][-1]) > abs(instrument.table[31][0])
    assert abs(instrument.table[30][-1]) < abs(instrument.table[30][0])


def test_field_beyond_the_csv_limit():
    with pytest.raises(trim.InputError, match=r"trim_sweep_long_field.csv:21: field larger than field limit"):
        trim.ReplayInstrument.from_csv(CASES / "trim_sweep_long_field.csv")


def test_sweep_that_is_not_utf8(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_bytes((CASES / "trim_sweep.csv").read_bytes().replace(b"3,1000,", b"3,1\xff00,", 1))
    with pytest.raises(trim.InputError, match=f"^{re.escape(str(path))}: not UTF-8 text$"):
        trim.ReplayInstrument.from_csv(path)


def garble(tmp_path, edit):
    lines = (CASES / "trim_sweep.csv").read_text().splitlines()
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("7,")],
    lambda lines: lines[:-1],
    lambda lines: lines[:20] + [lines[20].replace(",", ";", 1)] + lines[21:],
    lambda lines: lines[:20] + [lines[20] + ",0"] + lines[21:],
    lambda lines: lines[:20] + ["3,1e4,abc,0"] + lines[21:],
    lambda lines: lines[:20] + ["3,1e4,nan,0"] + lines[21:],
    lambda lines: lines + ["32,1e4,1,0"],
    lambda lines: [line for line in lines if not line.startswith("code,")],
    lambda lines: [],
], ids=["missing code", "missing point", "separator", "extra column", "text", "nan",
        "extra code", "no header", "empty"])
def test_garbled_sweep_file(tmp_path, edit):
    path = garble(tmp_path, edit)
    with pytest.raises(trim.InputError, match=f"^{re.escape(str(path))}"):
        trim.ReplayInstrument.from_csv(path)


def test_missing_sweep_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim.ReplayInstrument.from_csv(tmp_path / "absent.csv")


def test_sweep_cases_match_their_generator(tmp_path):
    trim_sweeps.main(tmp_path)
    for name, *_ in trim_sweeps.CASES:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
        first = (CASES / name).read_text(encoding="utf-8-sig").splitlines()[0]
        assert first.startswith("# generated by tests/cases/trim_sweeps.py: "), name


# DAC FAULTS
def test_cutoff_from_attenuation():
    assert trim.cutoff_over_frequency(-10 * np.log10(2)) == pytest.approx(1.0)
    # a section at half the cutoff loses 1 + 2^8 in power at the measuring frequency
    assert trim.cutoff_over_frequency(-10 * np.log10(257)) == pytest.approx(0.5)
    assert trim.cutoff_over_frequency(-10 * np.log10(1 + 2 ** -8)) == pytest.approx(2.0)
    assert trim.cutoff_over_frequency(0.0) == float("inf")


@pytest.mark.parametrize("expected", [7, 20])
def test_code_is_not_off_by_a_factor_of_two(expected):
    # codes 7 and 20 each sit more than two half steps from half and twice their value
    instrument = trim.ReplayInstrument(law(scale_for(34 + expected)))
    result = trim.search(instrument)
    assert result.code == expected
    for wrong in (expected // 2, 2 * expected):
        if wrong <= 31:
            assert abs(trim.attenuation(instrument, wrong) + 3.01) > 2 * result.half_step_db


def test_reversed_bit_order_is_out_of_range():
    # searched in the natural order, a DAC wired LSB for MSB jumps eight steps or more
    # between neighbouring codes
    result = trim.search(trim.ReplayInstrument(law(scale_for(34 + 6), reversed_bits=True)))
    assert result.out_of_range
    assert result.reason.startswith("DAC step of ")
    assert float(result.reason.split()[3]) > 2 * trim.MAX_STEP_PCT


@pytest.mark.parametrize("neighbour,level", [(13, -8.0), (15, -0.5)])
def test_dac_step_on_either_side(neighbour, level):
    # 0.3 dB steps with code 14 just past the target, and one broken step below or above it
    levels = [-3.05 + 0.3 * (code - 14) for code in range(32)]
    levels[neighbour] = level
    result = trim.search(replay(levels))
    assert result.code == 14
    assert result.out_of_range
    assert result.reason.startswith("DAC step of ")
    assert f"between codes 14 and {neighbour} " in result.reason


def test_nominal_steps_are_far_below_the_dac_limit():
    # the widest nominal step, at code 0 of a fast section, against the limit
    instrument = trim.ReplayInstrument(law(scale_for(34)))
    steps = [trim.cutoff_over_frequency(trim.attenuation(instrument, code)) for code in (0, 1)]
    assert 1.5 < (steps[1] / steps[0] - 1) * 100 < trim.MAX_STEP_PCT / 3


# COMMAND LINE
def run_cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "bukaf.trim", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name,code", [("trim_sweep.csv", 14), ("trim_sweep_code7.csv", 7),
                                       ("trim_sweep_code20.csv", 20)])
def test_cli_prints_the_code(tmp_path, name, code):
    log = tmp_path / "trim.log"
    done = run_cli(CASES / name, "--log", log)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[-1].startswith(f"trim code {code} ")
    assert lines[:-1] == log.read_text().splitlines()[:-1]
    assert len(lines) - 1 <= 13
    assert log.read_text().splitlines()[-1].startswith(f"trim code {code}  a ")


@pytest.mark.parametrize("name,reason", [("trim_sweep_pinned.csv", "pinned at code 31"),
                                         ("trim_sweep_reversed.csv", "DAC step of ")])
def test_cli_out_of_range(name, reason):
    done = run_cli(CASES / name)
    assert done.returncode == 1
    verdict = done.stdout.splitlines()[-1]
    assert verdict.startswith("out of range: best code ")
    assert reason in verdict


def test_cli_missing_sweep(tmp_path):
    done = run_cli(tmp_path / "absent.csv")
    assert done.returncode == 2
    assert done.stdout == ""
    assert "absent.csv" in done.stderr
    assert done.stderr == f"error: {tmp_path / 'absent.csv'}: No such file or directory\n"


def failed(done, message):
    """Exit 2 with exactly one line on stderr, and no verdict on stdout."""
    assert done.returncode == 2, done
    assert done.stderr.endswith("\n") and done.stderr.count("\n") == 1, done.stderr
    assert done.stderr.startswith("error: ")
    assert message in done.stderr, done.stderr
    assert "trim code" not in done.stdout and "out of range" not in done.stdout


@pytest.mark.parametrize("name,missing", [
    ("trim_sweep_no_1mhz.csv", "1000000 Hz"), ("trim_sweep_no_10khz.csv", "10000 Hz"),
    ("trim_sweep_tenth_decade.csv", "10000 Hz, 1000000 Hz"),
    ("trim_sweep_beyond_grid.csv", "1000000 Hz")])
def test_cli_missing_frequency(name, missing):
    done = run_cli(CASES / name)
    failed(done, f"error: {CASES / name}: no point at {missing} (within 1e-06 relative)")
    assert done.stdout == ""


def test_cli_missing_cutoff_option_frequency():
    failed(run_cli(CASES / "trim_sweep.csv", "--cutoff", "1.2e6"),
           f"{CASES / 'trim_sweep.csv'}: no point at 1200000 Hz ")


@pytest.mark.parametrize("name", ["trim_sweep_near_grid.csv", "trim_sweep_bom.csv"])
def test_cli_accepts(name):
    done = run_cli(CASES / name)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1].startswith("trim code 14 ")
    assert done.stderr == ""


def test_cli_inverse_ratio():
    failed(run_cli(CASES / "trim_sweep_inverse.csv"),
           f"{CASES / 'trim_sweep_inverse.csv'}: ratio rises with frequency at every code")


def test_cli_field_beyond_the_csv_limit():
    failed(run_cli(CASES / "trim_sweep_long_field.csv"),
           f"{CASES / 'trim_sweep_long_field.csv'}:21: field larger than field limit (131072)")


# the log is opened before the search, so a log that cannot be written stops the run before any step
@pytest.mark.parametrize("where", ["absent folder", "folder"])
def test_cli_unwritable_log(tmp_path, where):
    log = tmp_path / "absent" / "trim.log" if where == "absent folder" else tmp_path
    done = run_cli(CASES / "trim_sweep.csv", "--log", log)
    failed(done, f"error: {log}: ")
    assert done.stdout == ""


def test_cli_log_that_fails_while_written():
    done = run_cli(CASES / "trim_sweep.csv", "--log", "/dev/full")
    failed(done, "error: /dev/full: No space left on device")
    assert done.stdout.splitlines()[0].startswith("code 31 ")


def test_cli_log_never_overwrites_the_sweep(tmp_path):
    sweep = tmp_path / "sweep.csv"
    sweep.write_bytes((CASES / "trim_sweep.csv").read_bytes())
    failed(run_cli(sweep, "--log", sweep), f"error: {sweep}: the log would overwrite the sweep")
    assert sweep.read_bytes() == (CASES / "trim_sweep.csv").read_bytes()


def test_cli_log_of_a_failed_run(tmp_path):
    log = tmp_path / "trim.log"
    log.write_text("stale log of an earlier part\n")
    done = run_cli(CASES / "trim_sweep_no_1mhz.csv", "--log", log)
    failed(done, "no point at 1000000 Hz")
    assert log.read_text() == done.stderr


def test_cli_unwritable_output():
    with open("/dev/full", "w") as full:
        done = subprocess.run([sys.executable, "-m", "bukaf.trim", str(CASES / "trim_sweep.csv")],
                              cwd=ROOT, stdout=full, stderr=subprocess.PIPE, text=True, timeout=120)
    assert done.returncode == 2
    assert done.stderr == "error: standard output: No space left on device\n"


def test_cli_other_input_failures(tmp_path):
    failed(run_cli(tmp_path), f"error: {tmp_path}: Is a directory")

    binary = tmp_path / "sweep.csv"
    binary.write_bytes(b"code,frequency_hz,real,imag\n0,1e4,\xff\xfe,0\n")
    failed(run_cli(binary), f"error: {binary}: not UTF-8 text")


@pytest.mark.parametrize("args,message", [
    (["--cutoff", "0"], "--cutoff 0 must be positive"),
    (["--low", "2e6"], "--low 2e+06 and --cutoff 1e+06 must be positive, finite and in rising order"),
    (["--cutoff", "nan"], "--cutoff nan"),
    (["--cutoff", "abc"], "argument --cutoff: invalid float value: 'abc'")],
    ids=["zero cutoff", "low above cutoff", "nan cutoff", "text cutoff"])
def test_cli_bad_arguments(args, message):
    failed(run_cli(CASES / "trim_sweep.csv", *args), message)
    assert run_cli(*args).returncode == 2


@pytest.mark.parametrize("edit", [lambda lines: lines[:-1], lambda lines: lines[:30] + ["3,1e4,abc,0"] + lines[31:]],
                         ids=["missing point", "text"])
def test_cli_garbled_sweep(tmp_path, edit):
    done = run_cli(garble(tmp_path, edit))
    assert done.returncode == 2
    assert "trim code" not in done.stdout
    assert done.stderr.startswith("error: ")
    failed(done, f"error: {tmp_path / 'sweep.csv'}")
