import os
import subprocess
import sys
from pathlib import Path

from bukaf.flow import FlowError, figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run_flow.sh"


def run_flow(directory):
    # A hung flow is left to sign-off's own run limit, so the figures never depend on host speed.
    result = subprocess.run([str(SCRIPT), str(directory)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"flow script failed with exit code {result.returncode}\n{result.stderr.strip()}")


def main():
    try:
        if len(sys.argv) > 2:
            raise FlowError("usage: python3 -m benches.flow [RUN_FOLDER]")
        if len(sys.argv) == 2:
            directory = Path(sys.argv[1])
        elif os.environ.get("SIGNOFF_DIR"):
            directory = Path(os.environ["SIGNOFF_DIR"]) / "flow"
        else:
            raise FlowError("missing environment: SIGNOFF_DIR")
        directory.mkdir(parents=True, exist_ok=True)
        run_flow(directory.resolve())
        values, setup_corner, hold_corner = figures(directory)
    except (OSError, FlowError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    print(f"worst setup corner: {setup_corner}")
    print(f"worst hold corner: {hold_corner}")
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}", flush=True)


if __name__ == "__main__":
    main()
