import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "trim_reg"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

# The flow's own session loads both corners at once, ours one at a time on the same SPEF.
SLACK_AGREEMENT_NS = 0.025

SLACK_LINE = re.compile(r"^worst slack (max|min) (.*)$", re.M)
ANNOTATION_LINE = re.compile(r"^Found (\S+) (unannotated|partially unannotated) drivers\.$", re.M)
DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*)$", re.M)


class FlowError(RuntimeError):
    pass


# READERS
def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def _json(path):
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"garbled metrics {path}: not an object")
    return metrics


def _number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"garbled {name}: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite: {text!r}")
    return value


def _metric(metrics, key, path, count=False):
    """A number of the flow's metrics; a count must be a whole number, never negative."""
    if key not in metrics:
        raise FlowError(f"no {key} in {path}")
    value = metrics[key]
    kinds = int if count else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or (count and value < 0):
        raise FlowError(f"garbled {key} in {path}: {value!r}")
    return value if count else _number(value, key)


# ROUTING AND LAYOUT DRC
def route_violations(path):
    """The detailed router's last DRC count and its antenna nets, from 5_2_route.json."""
    metrics = _json(path)
    return {"route_drc_errors": _metric(metrics, "detailedroute__route__drc_errors", path, count=True),
            "antenna_nets": _metric(metrics, "detailedroute__antenna__violating__nets", path, count=True)}


def layout_violations(path, top=DESIGN):
    """Markers in a KLayout report database, each counted with its multiplicity."""
    try:
        root = ElementTree.fromstring(_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"garbled DRC report {path}: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"{path} is no KLayout report database")
    if root.findtext("top-cell") != top:
        raise FlowError(f"{path} checks cell {root.findtext('top-cell')!r}, not {top}")
    if not root.findall("categories/category"):
        raise FlowError(f"{path} holds no rule, so the deck did not run")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{path} has no item list")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1")
        if not re.fullmatch(r"\d+", multiplicity.strip()):
            raise FlowError(f"garbled multiplicity {multiplicity!r} in {path}")
        count += max(int(multiplicity), 1)
    return count


# TIMING
def corner_slack(path):
    """Worst setup and hold slack in ns from one corner's final timing report."""
    text = _text(path)
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")):
            raise FlowError(f"{Path(path).name}: {line.strip()}")

    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FlowError(f"{path} does not give times in ns")

    annotation = {}
    for count, kind in ANNOTATION_LINE.findall(text):
        if kind in annotation or not re.fullmatch(r"\d+", count):
            raise FlowError(f"garbled parasitic annotation in {path}")
        annotation[kind] = int(count)
    if set(annotation) != {"unannotated", "partially unannotated"}:
        raise FlowError(f"no parasitic annotation report in {path}")
    if any(annotation.values()):
        raise FlowError(f"{path}: drivers without parasitics {annotation}")

    slack = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slack:
            raise FlowError(f"{path} gives worst slack {kind} twice")
        slack[kind] = _number(value.strip(), f"worst slack {kind} in {path}")
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"no worst slack {kind} in {path}")
    return slack["max"], slack["min"]


def worst_slack(slacks):
    """Worst setup and hold over the corners; slacks maps each corner to (setup, hold)."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError("no timing at corner " + " ".join(missing))
    setup_corner = min(CORNERS, key=lambda corner: slacks[corner][0])
    hold_corner = min(CORNERS, key=lambda corner: slacks[corner][1])
    return slacks[setup_corner][0], setup_corner, slacks[hold_corner][1], hold_corner


def flow_slack(path):
    """The flow's own last worst setup and hold slack, from 6_report.json."""
    metrics = _json(path)
    return (_metric(metrics, "finish__timing__setup__ws", path),
            _metric(metrics, "finish__timing__hold__ws", path))


def check_agreement(name, ours, flows):
    if abs(ours - flows) > SLACK_AGREEMENT_NS:
        raise FlowError(f"{name} of {ours:.4f} ns differs from the flow's own {flows:.4f} ns")


def electrical_violations(path):
    """Slew, capacitance and fanout violations of the finished layout, from 6_report.json."""
    metrics = _json(path)
    return sum(_metric(metrics, f"finish__timing__drv__{kind}", path, count=True)
               for kind in ("max_slew", "max_cap", "max_fanout"))


def check_derates(path):
    """The written SDC must carry exactly the early and late derates."""
    found = {kind: [] for kind in DERATES}
    for arguments in DERATE_LINE.findall(_text(path)):
        words = arguments.split()
        kinds = [kind for kind in DERATES if f"-{kind}" in words]
        if len(kinds) != 1:
            raise FlowError(f"derate without -early or -late in {path}: {arguments!r}")
        found[kinds[0]].append(_number(words[-1], f"{kinds[0]} derate in {path}"))
    for kind, target in DERATES.items():
        if not found[kind]:
            raise FlowError(f"no {kind} derate in {path}")
        if any(abs(value - target) > 1e-6 for value in found[kind]):
            raise FlowError(f"{kind} derate {found[kind]} in {path}, not {target}")


# ONE RUN FOLDER
def figures(directory):
    """Every figure of a finished run folder of flow/run_flow.sh."""
    directory = Path(directory)
    logs = directory / "logs/ihp-sg13g2" / DESIGN / "base"
    results = directory / "results/ihp-sg13g2" / DESIGN / "base"

    check_derates(results / "6_final.sdc")

    values = route_violations(logs / "5_2_route.json")
    values["layout_drc_errors"] = layout_violations(directory / "drc" / f"{DESIGN}.lyrdb")
    violations = values["route_drc_errors"] + values["antenna_nets"] + values["layout_drc_errors"]

    slacks = {corner: corner_slack(directory / "sta" / f"{corner}.rpt") for corner in CORNERS}
    setup, setup_corner, hold, hold_corner = worst_slack(slacks)
    flow_setup, flow_hold = flow_slack(logs / "6_report.json")
    check_agreement("setup slack", setup, flow_setup)
    check_agreement("hold slack", hold, flow_hold)

    printed = {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}
    printed.update(values)
    for corner in CORNERS:
        printed[f"setup_slack_{corner}_ns"] = slacks[corner][0]
        printed[f"hold_slack_{corner}_ns"] = slacks[corner][1]
    printed["electrical_violations"] = electrical_violations(logs / "6_report.json")
    return printed, setup_corner, hold_corner
