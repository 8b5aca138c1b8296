"""Runs the shortest bench of each block at the crossings of process, supply, temperature
and passives that the operating ranges allow, outside the sign-off corners.

The results are printed and kept in build/crossings/; doc/crossings.md records them."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# name: process, vdd, temp, passives, vdd_test
CROSSINGS = {
    "ss_high_cold": ("ss", 0.65, 0, "wcs", 1.08),
    "ss_low_hot": ("ss", 0.55, 70, "wcs", 1.08),
    "ff_low_hot": ("ff", 0.55, 70, "bcs", 1.32),
    "ff_high_cold": ("ff", 0.65, 0, "bcs", 1.32),
    "ss_bcs": ("ss", 0.55, 0, "bcs", 1.08),
    "ff_wcs": ("ff", 0.65, 70, "wcs", 1.32),
}

# shortest bench of each block: the lock and DAC (bias), the filter cells and buffers through
# the trim (response), the master and slave loops (cmloop), start-up of every loop (startup);
# the drawn bias core also runs its own bench alone (bias_core:bias)
BENCHES = ("bias", "response", "cmloop", "startup", "bias_core:bias")


def configuration(include="signoff/bukaf.toml"):
    lines = [f'include = "{include}"', ""]
    for name, (process, vdd, temp, passives, vdd_test) in CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"',
                  f'hbt = "{passives}"', f"params = {{vdd_test = {vdd_test}}}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("-j", "--cores", type=int, default=6)
    args = parser.parse_args()

    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)

    failed = []
    for entry in args.benches:
        leaf, _, bench = entry.rpartition(":")
        name = f"{leaf}_{bench}" if leaf else bench
        config = folder / f"crossings{'_' + leaf if leaf else ''}.toml"
        config.write_text(configuration(f"signoff/{leaf}.toml" if leaf else "signoff/bukaf.toml"))
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench,
                   "--corner", ",".join(CROSSINGS), "--samples", "0", "-j", str(args.cores),
                   "--out", str((folder / name).relative_to(ROOT))]
        print("$ " + " ".join(command), flush=True)
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(run.stdout + run.stderr)
        for line in run.stdout.splitlines():
            if line.startswith(f"{bench} ") or line.startswith("row "):
                print(line, flush=True)
        if run.returncode != 0:
            failed.append(f"{entry} (exit {run.returncode})")
    if failed:
        print("crossing runs that failed: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
