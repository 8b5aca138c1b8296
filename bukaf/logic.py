import re
import subprocess
from pathlib import Path

IVERILOG = "iverilog"
VVP = "vvp"

FIGURE_LINE = re.compile(r"^(\w+)\s*=(.*)$", re.M)


class LogicError(RuntimeError):
    pass


def count(output, name):
    """The count printed once as 'name = N' in a simulator's output."""
    values = [value.strip() for key, value in FIGURE_LINE.findall(output) if key == name]
    if not values:
        raise LogicError(f"no line '{name} = N' in the simulator output")
    if len(values) > 1:
        raise LogicError(f"{len(values)} lines give {name}")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"garbled {name}: {values[0]!r}")
    return int(values[0])


def compile_bench(sources, image, log, options=(), libraries=()):
    """Compile sources (and the modules that they use from libraries) into a vvp image."""
    image = Path(image)
    missing = [str(path) for path in [*sources, *libraries] if not Path(path).is_file()]
    if missing:
        raise LogicError("missing source " + " ".join(missing))
    command = [IVERILOG, "-g2012", *options, "-o", str(image), *map(str, sources)]
    for library in libraries:
        command += ["-l", str(library)]
    image.unlink(missing_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed with exit code {result.returncode} (log {log})")
    return image


def simulate(image, log):
    """Run a vvp image and return what it printed; any non-zero exit is a failure."""
    result = subprocess.run([VVP, "-n", str(image)], capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed with exit code {result.returncode} (log {log})")
    return result.stdout
