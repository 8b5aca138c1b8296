"""Spread of the net gmb that the gmb lock sets, over mismatch samples of the bias core.

Reads `<runs>/spec/bias/<corner>_sample_<n>/command.log` of a `signoff sim signoff/bias_core.toml
bias --samples N` run, in which the probe cell has no mismatch of its own, and writes the mean,
the sigma and sigma over mean of the probe's gmb at codes 0 and 31 (0.6 V, 27 C) at each corner."""

import argparse
import statistics
import sys
from pathlib import Path

from trim_samples import SampleError, collect

CODES = (0, 31)
FIGURES = tuple(f"gmb_code{code}_us" for code in CODES)


def spread(results):
    """{code: (mean, sigma, sigma over mean in %)} of the probe's gmb over the samples."""
    if len(results) < 2:
        raise SampleError("a spread needs two samples or more")
    found = {}
    for code, name in zip(CODES, FIGURES):
        values = [figures[name] for figures in results]
        mean = statistics.fmean(values)
        if not mean > 0:
            raise SampleError(f"{name}: mean {mean} is not positive")
        sigma = statistics.stdev(values)
        found[code] = (mean, sigma, 100 * sigma / mean)
    return found


def table(spreads, samples, command):
    lines = [f"Net gmb of a probe cell without mismatch, set by the drawn bias core over {samples} "
             f"fixed-seed mismatch samples at 0.6 V and 27 C, from `{command}`.", "",
             "| Corner | Code | Mean (uS) | Sigma (uS) | Sigma over mean (%) |",
             "|---|---|---|---|---|"]
    for corner, found in spreads.items():
        for code, (mean, sigma, relative) in found.items():
            lines.append(f"| {corner} | {code} | {mean:.3f} | {sigma:.3f} | {relative:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="the --out folder of the signoff sim run")
    parser.add_argument("--corners", required=True, help="comma-separated")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        spreads = {corner: spread(collect(args.runs, corner, args.samples, "bias", FIGURES))
                   for corner in args.corners.split(",")}
    except (SampleError, OSError) as error:
        print(f"lock sigma: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(table(spreads, args.samples, args.command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
