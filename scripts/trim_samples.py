"""Table of the trimmed codes of a response run over mismatch samples.

Reads `<runs>/spec/response/<corner>_sample_<n>/command.log` of a `signoff sim ... response
--samples N` run and writes the code, cutoff error, common-mode error and pass of every sample,
with the lowest and highest code and the codes left at each end of the 0 to 31 range."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = ("trim_code", "trim_out_of_range", "cutoff_error_pct", "cm_error_mv", "trim_pass")
TOP_CODE = 31
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class SampleError(Exception):
    pass


def read_figures(path, wanted=FIGURES):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SampleError(f"{path}: {line.strip()!r} is no number") from None
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SampleError(f"{path}: no {', '.join(missing)}")
    code = figures.get("trim_code")
    if code is not None and (code != int(code) or not 0 <= code <= TOP_CODE):
        raise SampleError(f"{path}: trim_code {code} is no code")
    return figures


def collect(runs, corner, samples, bench="response", wanted=FIGURES):
    folder = Path(runs) / "spec" / bench
    found = {}
    for path in folder.glob(f"{corner}_sample_*/command.log"):
        number = path.parent.name[len(corner) + len("_sample_"):]
        if number.isdigit():
            found[int(number)] = read_figures(path, wanted)
    wanted = set(range(1, samples + 1))
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        extra = sorted(set(found) - wanted)
        raise SampleError(f"{folder}: samples missing {missing}, not asked {extra}")
    return [found[number] for number in sorted(found)]


def summary(results):
    codes = [int(figures["trim_code"]) for figures in results]
    return {"lowest": min(codes), "highest": max(codes),
            "left_below": min(codes), "left_above": TOP_CODE - max(codes),
            "worst_cutoff_pct": max(figures["cutoff_error_pct"] for figures in results),
            "passed": sum(int(figures["trim_pass"]) for figures in results),
            "out_of_range": sum(int(figures["trim_out_of_range"]) for figures in results)}


def table(results, corner, command):
    facts = summary(results)
    lines = [f"Trimmed codes of {len(results)} fixed-seed mismatch samples at {corner}, from "
             f"`{command}`.", "",
             f"Codes {facts['lowest']} to {facts['highest']}, which leaves {facts['left_below']} "
             f"below and {facts['left_above']} above. Largest cutoff error "
             f"{facts['worst_cutoff_pct']:.2f} %, {facts['passed']} of {len(results)} passed, "
             f"{facts['out_of_range']} out of range.", "",
             "| Sample | Code | Cutoff error (%) | Common mode (mV) | Passed |",
             "|---|---|---|---|---|"]
    for number, figures in enumerate(results, start=1):
        lines.append(f"| {number} | {int(figures['trim_code'])} | {figures['cutoff_error_pct']:.2f} | "
                     f"{figures['cm_error_mv']:.1f} | {'yes' if figures['trim_pass'] else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="the --out folder of the signoff sim run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        results = collect(args.runs, args.corner, args.samples)
    except (SampleError, OSError) as error:
        print(f"trim samples: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(table(results, args.corner, args.command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
