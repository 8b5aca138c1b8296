import shutil
from pathlib import Path

import pytest

from bukaf.flow import (FlowError, check_agreement, check_derates, corner_slack, electrical_violations,
                        figures, flow_slack, layout_violations, route_violations, worst_slack)

CASES = Path(__file__).parent / "cases"


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert text.count(old) == 1
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# CORNER REPORTS

def test_corner_slack_known_answer():
    assert corner_slack(CASES / "flow_slow.rpt") == (399.9453, 0.3064)
    assert corner_slack(CASES / "flow_fast.rpt") == (399.9826, 0.1289)


def test_negative_slack_keeps_its_sign():
    assert corner_slack(CASES / "flow_negative.rpt") == (-1.25, -0.0425)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        corner_slack(tmp_path / "slow.rpt")


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.3064", "worst slack min 0.30x4", "garbled"),
    ("worst slack min 0.3064", "worst slack min INF", "not finite"),
    ("worst slack min 0.3064", "worst slack min", "no worst slack min"),
    ("worst slack max 399.9453\n", "", "no worst slack max"),
    ("worst slack min 0.3064\n", "worst slack min 0.3064\nworst slack min 0.1\n", "twice"),
    (" time 1ns", " time 1ps", "in ns"),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers.", "without parasitics"),
    ("Found 0 partially unannotated drivers.\n", "", "no parasitic annotation"),
])
def test_garbled_corner_report_fails(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        corner_slack(edited(tmp_path, "flow_slow.rpt", old, new))


def test_check_setup_warning_fails():
    with pytest.raises(FlowError, match="unclocked"):
        corner_slack(CASES / "flow_unconstrained.rpt")


# WORST OVER THE CORNERS

def test_worst_slack_takes_each_check_at_its_own_corner():
    slacks = {"slow": corner_slack(CASES / "flow_slow.rpt"), "fast": corner_slack(CASES / "flow_fast.rpt")}
    assert worst_slack(slacks) == (399.9453, "slow", 0.1289, "fast")


def test_worst_slack_in_the_other_order():
    slacks = {"fast": corner_slack(CASES / "flow_slow.rpt"), "slow": corner_slack(CASES / "flow_fast.rpt")}
    assert worst_slack(slacks) == (399.9453, "fast", 0.1289, "slow")
    assert worst_slack({"slow": (5.0, -0.2), "fast": (-3.0, 0.4)}) == (-3.0, "fast", -0.2, "slow")
    assert worst_slack({"fast": (-3.0, 0.4), "slow": (5.0, -0.2)}) == (-3.0, "fast", -0.2, "slow")


def test_worst_slack_needs_both_corners():
    with pytest.raises(FlowError, match="fast"):
        worst_slack({"slow": (1.0, 1.0)})


# FLOW METRICS

def test_route_violations_known_answer():
    assert route_violations(CASES / "flow_route.json") == {"route_drc_errors": 0, "antenna_nets": 0}
    assert route_violations(CASES / "flow_route_errors.json") == {"route_drc_errors": 3, "antenna_nets": 1}


@pytest.mark.parametrize("old, new, message", [
    ('"detailedroute__route__drc_errors": 0,', "", "no detailedroute__route__drc_errors"),
    ('"detailedroute__route__drc_errors": 0,', '"detailedroute__route__drc_errors": "0",', "garbled"),
    ('"detailedroute__route__drc_errors": 0,', '"detailedroute__route__drc_errors": -1,', "garbled"),
    ('"detailedroute__antenna__violating__nets": 0,', '"detailedroute__antenna__violating__nets": 0.5,',
     "garbled"),
    ('"detailedroute__route__wirelength": 810,', '"detailedroute__route__wirelength": 810', "garbled"),
])
def test_garbled_route_metrics_fail(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        route_violations(edited(tmp_path, "flow_route.json", old, new))


def test_flow_slack_known_answer():
    assert flow_slack(CASES / "flow_report.json") == (399.945, 0.12814)
    assert electrical_violations(CASES / "flow_report.json") == 0


def test_flow_slack_missing_hold_fails(tmp_path):
    path = edited(tmp_path, "flow_report.json", '"finish__timing__hold__ws": 0.12814,', "")
    with pytest.raises(FlowError, match="hold__ws"):
        flow_slack(path)


def test_agreement_with_the_flow():
    check_agreement("hold slack", 0.1289, 0.12814)
    with pytest.raises(FlowError, match="differs"):
        check_agreement("hold slack", 0.1289, 0.0889)
    with pytest.raises(FlowError, match="differs"):
        check_agreement("hold slack", 0.1289, -0.1289)


# DERATES

def test_derates_found():
    check_derates(CASES / "flow_final.sdc")


@pytest.mark.parametrize("old, new, message", [
    ("set_timing_derate -late 1.0500\n", "", "no late derate"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early 0.9000", "not 0.95"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -early 1.0500", "not 0.95"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.05x", "garbled"),
])
def test_wrong_derates_fail(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        check_derates(edited(tmp_path, "flow_final.sdc", old, new))


# LAYOUT DRC

def test_layout_violations_known_answer():
    assert layout_violations(CASES / "flow_drc.lyrdb") == 0
    assert layout_violations(CASES / "flow_drc_errors.lyrdb") == 3


@pytest.mark.parametrize("old, new, message", [
    ("</report-database>", "", "garbled"),
    ("<top-cell>trim_reg</top-cell>", "<top-cell>bukaf</top-cell>", "not trim_reg"),
    (" <items>\n </items>\n", "", "no item list"),
])
def test_garbled_drc_report_fails(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        layout_violations(edited(tmp_path, "flow_drc.lyrdb", old, new))


def test_drc_report_without_rules_fails(tmp_path):
    text = (CASES / "flow_drc.lyrdb").read_text()
    start, end = text.index(" <categories>"), text.index(" <cells>")
    path = tmp_path / "empty.lyrdb"
    path.write_text(text[:start] + " <categories>\n </categories>\n" + text[end:])
    with pytest.raises(FlowError, match="no rule"):
        layout_violations(path)


# WHOLE RUN FOLDER

def run_folder(tmp_path, route="flow_route.json", drc="flow_drc.lyrdb"):
    logs = tmp_path / "logs/ihp-sg13g2/trim_reg/base"
    results = tmp_path / "results/ihp-sg13g2/trim_reg/base"
    for folder in (logs, results, tmp_path / "drc", tmp_path / "sta"):
        folder.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_final.sdc", results / "6_final.sdc")
    shutil.copy(CASES / drc, tmp_path / "drc/trim_reg.lyrdb")
    shutil.copy(CASES / "flow_slow.rpt", tmp_path / "sta/slow.rpt")
    shutil.copy(CASES / "flow_fast.rpt", tmp_path / "sta/fast.rpt")
    return tmp_path


def test_run_folder_figures(tmp_path):
    values, setup_corner, hold_corner = figures(run_folder(tmp_path))
    assert (setup_corner, hold_corner) == ("slow", "fast")
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == 399.9453
    assert values["hold_slack_ns"] == 0.1289
    assert values["hold_slack_slow_ns"] == 0.3064


def test_run_folder_counts_every_violation(tmp_path):
    values, _, _ = figures(run_folder(tmp_path, "flow_route_errors.json", "flow_drc_errors.lyrdb"))
    assert values["route_violations"] == 3 + 1 + 3


def test_run_folder_without_a_corner_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "sta/fast.rpt").unlink()
    with pytest.raises(FlowError, match="missing report"):
        figures(folder)
