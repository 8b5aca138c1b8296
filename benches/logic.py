import os
import sys
from pathlib import Path

from bukaf.logic import LogicError, compile_bench, count, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "logic"
MODEL = ROOT / "model" / "bukaf_core.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# NETLISTS: sources, compile options and cell libraries
# The kit's cell models hold specify forms that Icarus cannot build, so the gate
# netlist is compiled without specify blocks and takes only the cells that it uses.
NETLISTS = {
    "rtl": ([ROOT / "rtl" / "trim_reg.sv"], ["-Wall", "-Wno-timescale"], []),
    "gates": ([ROOT / "build" / "rtl" / "trim_reg.synth.v"], ["-gno-specify"],
              [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]),
}


def run(bench, netlist, directory):
    sources, options, libraries = NETLISTS[netlist]
    name = f"{bench}_{netlist}"
    image = compile_bench([BENCHES / f"{bench}.sv", MODEL, *sources],
                          directory / f"{name}.vvp", directory / f"{name}.compile.log",
                          options, libraries)
    return simulate(image, directory / f"{name}.log")


def figures(directory):
    """Every count of both benches on the RTL and on the gate netlist."""
    values = {}
    for netlist in NETLISTS:
        output = run("trim_reg_bench", netlist, directory)
        values[f"checks_{netlist}"] = count(output, "checks")
        values[f"failures_{netlist}"] = count(output, "failures")
        if values[f"checks_{netlist}"] == 0:
            raise LogicError(f"trim_reg_bench made no check on the {netlist} netlist")

        output = run("reset_bench", netlist, directory)
        if count(output, "unknown_at_power_up") == 0:
            raise LogicError(f"reset_bench did not start from unknown outputs on the {netlist} netlist")
        values[f"unknown_outputs_{netlist}"] = count(output, "unknown_outputs")

    values["failures"] = sum(values[f"failures_{netlist}"] for netlist in NETLISTS)
    values["unknown_outputs"] = sum(values[f"unknown_outputs_{netlist}"] for netlist in NETLISTS)
    return values


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise LogicError("missing environment: SIGNOFF_DIR")
        directory = Path(os.environ["SIGNOFF_DIR"])
        directory.mkdir(parents=True, exist_ok=True)
        values = figures(directory)
    except (OSError, LogicError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
