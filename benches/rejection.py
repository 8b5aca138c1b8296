import argparse
import re
import sys
from pathlib import Path

import numpy as np

from bukaf import bench, measure

SWEEP = (10e3, 2e6)
PSRR_POINTS = {"psrr_10khz_db": 10e3, "psrr_1mhz_db": 1e6}
CM_FREQUENCY = 100e3

# figure, words, unit, larger is worse, taken as a magnitude
TABLE_ROWS = [
    ("psrr_10khz_db", "Differential PSRR at 10 kHz", "dB", True, False),
    ("psrr_1mhz_db", "Differential PSRR at 1 MHz", "dB", True, False),
    ("psrr_worst_db", "Differential PSRR, highest from 10 kHz to 2 MHz", "dB", True, False),
    ("cm_rejection_db", "Common-mode to differential rejection at 100 kHz", "dB", False, False),
    ("offset_mv", "DC differential output offset, magnitude", "mV", True, True),
]
CORNER_ORDER = ("tt", "slow_cold", "fast_hot")


def ac_response(session, sources):
    """Differential output of an AC run with only the given sources on, each at its (mag, phase)."""
    for name in ("vinp", "vinm", "vcm_in", "vdd"):
        magnitude, phase = sources.get(name, (0, 0))
        session.command(f"alter {name} acmag={magnitude:.6g}")
        session.command(f"alter {name} acphase={phase:.6g}")
    plot = session.run(f"ac dec 50 {SWEEP[0]:.6g} {SWEEP[1]:.6g}")
    freqs = np.real(session.vector("frequency", plot))
    response = session.evaluate("v(outp)-v(outm)", plot)
    session.destroy(plot)
    return freqs, response


def run(corner):
    # the trim sees the same input common mode as every other bench (half of 0.6 V)
    lines = bench.deck(corner, "rejection", input_cm=bench.TRIM_VDD / 2)
    session = bench.open_session(corner, lines)
    result = bench.trim(session, corner)
    bench.mission_mode(session, corner, result.code)
    session.alter("vcm_in", corner.vdd / 2)

    # OFFSET
    plot = session.run("op")
    offset = float(np.real(session.evaluate("v(outp)-v(outm)", plot)[0]))
    session.destroy(plot)

    # SUPPLY, COMMON-MODE AND DIFFERENTIAL RESPONSES
    freqs, supply = ac_response(session, {"vdd": (1, 0)})
    _, common = ac_response(session, {"vcm_in": (1, 0)})
    _, differential = ac_response(session, {"vinp": (0.5, 0), "vinm": (0.5, 180)})
    worst_frequency, worst_psrr = measure.peak_gain_db(freqs, supply, freqs[0], freqs[-1])
    bench.write_curve(corner, "rejection", {
        "frequency_hz": freqs,
        "psrr_db": 20 * np.log10(np.abs(supply)),
        "cm_to_differential_db": 20 * np.log10(np.abs(common)),
        "gain_db": 20 * np.log10(np.abs(differential))})

    for name, frequency in PSRR_POINTS.items():
        bench.report(name, measure.gain_db_at(freqs, supply, frequency))
    bench.report("psrr_worst_db", worst_psrr)
    bench.report("psrr_worst_hz", worst_frequency)
    bench.report("cm_rejection_db",
                 measure.rejection_db(freqs, differential, common, CM_FREQUENCY))
    bench.report("offset_mv", offset * 1e3)


# DATASHEET TABLE
def read_sample(folder):
    """Figures and seed of one mismatch run folder (CORNER_sample_N)."""
    match = re.fullmatch(r"(.+)_sample_(\d+)", folder.name)
    if not match:
        raise ValueError(f"{folder}: not a mismatch sample, and the nominal circuit is symmetric")
    figures = {}
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{log}: missing")
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and re.fullmatch(r"\w+", name):
            try:
                figures[name] = float(value)
            except ValueError:
                raise ValueError(f"{log}: {line!r} is not a figure") from None
    wanted = [row[0] for row in TABLE_ROWS] + ["psrr_worst_hz"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    seeds = re.findall(r"^\.option seed=(\d+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if len(set(seeds)) != 1:
        raise ValueError(f"{folder / 'header.spice'}: {len(set(seeds))} seeds")
    extracted = re.findall(r"^\* (\w+), extracted", (folder / "cells.spice").read_text(), re.MULTILINE)
    return match.group(1), int(seeds[0]), figures, sorted(extracted)


def read_runs(folder):
    samples = {}
    extracted = set()
    runs = sorted(path for path in Path(folder).glob("*") if path.is_dir())
    if not runs:
        raise ValueError(f"{folder}: no runs")
    for run_folder in runs:
        corner, seed, figures, cells = read_sample(run_folder)
        samples.setdefault(corner, {})[seed] = figures
        extracted.add(tuple(cells))
    if len(extracted) != 1:
        raise ValueError(f"{folder}: runs differ in their extracted cells")
    return samples, list(extracted.pop())


def signoff_netlist(log):
    """signoff's own words on the netlists of the run, from its printed output."""
    for line in Path(log).read_text().splitlines():
        if line.startswith("Not a sign-off. "):
            return line[len("Not a sign-off. "):].split("; runs in")[0].rstrip(".")
    raise ValueError(f"{log}: signoff printed no netlist line")


def seed_list(seeds):
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[-1] + 1)) and len(seeds) > 2:
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def table(samples, extracted, netlist, command):
    corners = sorted(samples, key=lambda name: (CORNER_ORDER + (name,)).index(name))
    counts = " or ".join(str(count) for count in sorted({len(samples[corner]) for corner in corners}))
    seeds = "; ".join(f"{seed_list(samples[corner])} ({corner})" for corner in corners)
    netlists = netlist[:1].lower() + netlist[1:] + "".join(f", {cell} extracted" for cell in extracted)
    lines = ["# Supply and common-mode rejection and offset", "",
             f"Run `{command}`, {counts} mismatch samples a corner with seeds {seeds}. "
             f"Netlists: {netlists}. Each sample is trimmed at 0.6 V and 27 C and read in mission "
             "mode at its corner, with the input common mode held at half the corner's supply.",
             "", "| Figure | Corner | Median | Worst | Worst sample |", "|---|---|---|---|---|"]
    for name, words, unit, larger_is_worse, magnitude in TABLE_ROWS:
        for corner in corners:
            by_seed = {seed: abs(values[name]) if magnitude else values[name]
                       for seed, values in samples[corner].items()}
            median, worst_value = measure.sample_summary(list(by_seed.values()), larger_is_worse)
            seed = min(seed for seed, value in by_seed.items() if value == worst_value)
            where = f"seed {seed}"
            if name == "psrr_worst_db":
                where += f", {samples[corner][seed]['psrr_worst_hz'] / 1e3:.0f} kHz"
            lines.append(f"| {words} ({unit}) | {corner} | {median:.1f} | {worst_value:.1f} | {where} |")
    return "\n".join(lines) + "\n"


def write_table(argv):
    parser = argparse.ArgumentParser(prog="python3 -m benches.rejection table",
                                     description="Median and worst sample of each figure a corner")
    parser.add_argument("runs", help="the bench's run folders (OUT/spec/rejection)")
    parser.add_argument("--log", required=True, help="what signoff printed for the run")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        samples, extracted = read_runs(args.runs)
        text = table(samples, extracted, signoff_netlist(args.log), args.command)
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
    except (OSError, ValueError) as error:
        print(f"rejection table: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["table"]:
        sys.exit(write_table(sys.argv[2:]))
    bench.main(run)
