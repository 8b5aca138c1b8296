import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench_model
from bukaf import bench
from bukaf import model as fit
from scripts import model_records as records

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE_SCRIPT = CASES / "model_session.py"
FREQS = np.logspace(5, 7, 21)
ROLES = ("in", "damp", "loop", "int")


def run_case(folder, *arguments):
    """libngspice allows one session per process, so every case runs in its own."""
    env = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(CASE_SCRIPT), *arguments], cwd=folder, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-3000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


# FITS
def test_shunt_admittance_known_answer():
    g, c = fit.shunt_admittance(FREQS, 2e-6 + 2j * math.pi * FREQS * 300e-15)
    assert g == pytest.approx(2e-6, rel=1e-9)
    assert c == pytest.approx(300e-15, rel=1e-9)

    # an inductive (leading current) admittance gives a negative capacitance, not its size
    assert fit.shunt_admittance(FREQS, 1e-6 - 2j * math.pi * FREQS * 300e-15)[1] < 0


@pytest.mark.parametrize("freqs,values", [
    (None, np.ones(3)),
    (FREQS, None),
    (FREQS, ["a"] * FREQS.size),
    (FREQS, np.ones(FREQS.size - 1)),
    (FREQS[::-1], np.ones(FREQS.size)),
    (-FREQS, np.ones(FREQS.size)),
    (FREQS, np.full(FREQS.size, np.nan)),
])
def test_shunt_admittance_rejects_garbled_sweeps(freqs, values):
    with pytest.raises(ValueError):
        fit.shunt_admittance(freqs, values)


def test_single_pole_known_answer():
    gm, pole = fit.single_pole(FREQS, 33e-6 / (1 + 1j * FREQS / 1.2e9))
    assert gm == pytest.approx(33e-6, rel=1e-9)
    assert pole == pytest.approx(1.2e9, rel=1e-6)

    # twice the lag is half the pole frequency
    assert fit.single_pole(FREQS, 33e-6 / (1 + 2j * FREQS / 1.2e9))[1] == pytest.approx(0.6e9, rel=1e-6)


@pytest.mark.parametrize("transfer", [
    -33e-6 / (1 + 1j * FREQS / 1e9),  # inverted cell
    33e-6 * (1 + 1j * FREQS / 1e9),  # leading phase
    np.zeros(FREQS.size),
])
def test_single_pole_refuses_what_is_no_pole(transfer):
    with pytest.raises(ValueError):
        fit.single_pole(FREQS, transfer)


def _law_sweep(g1, a3, offset=0.0, even=0.0, low=-0.2, high=0.2, step=0.01):
    volts = np.arange(low, high + step / 2, step)
    return volts, offset + even * volts ** 2 + g1 * (volts + a3 * volts ** 3)


@pytest.mark.parametrize("a3", [1.6, -2.5])
def test_odd_law_known_answer_without_even_part(a3):
    volts, currents = _law_sweep(30e-6, a3, offset=1e-6, even=2e-4)
    g1, fitted = fit.odd_law(volts, currents, 0.15)
    assert g1 == pytest.approx(30e-6, rel=1e-6)
    assert fitted == pytest.approx(a3, rel=1e-6)


def test_odd_law_uses_only_what_was_swept_on_both_sides():
    volts, currents = _law_sweep(30e-6, 1.6, low=-0.1, high=0.2)
    g1, a3 = fit.odd_law(volts, currents, 0.15)
    assert (g1, a3) == (pytest.approx(30e-6, rel=1e-6), pytest.approx(1.6, rel=1e-6))


@pytest.mark.parametrize("volts,currents,span", [
    (*_law_sweep(-30e-6, 1.6), 0.15),  # current measured the wrong way round
    (*_law_sweep(30e-6, 1.6, low=0.0), 0.15),  # one side only
    (*_law_sweep(30e-6, 1.6), 0.02),  # too few points inside the span
    (*_law_sweep(30e-6, 1.6), 0.0),
    (np.arange(5.0), np.arange(4.0), 1.0),
    (np.array([np.nan, 0.0, 1.0]), np.zeros(3), 1.0),
    (["a", "b"], [1, 2], 1.0),
])
def test_odd_law_rejects_bad_sweeps(volts, currents, span):
    with pytest.raises(ValueError):
        fit.odd_law(volts, currents, span)


# PARAMETERS
def test_node_capacitance_known_answer():
    # inputs 1, outputs 10 (fF) for every role, the damping cell twice as large
    cells = {role: (1.0, 10.0) for role in ROLES}
    cells["damp"] = (2.0, 20.0)
    nodes = fit.node_capacitance(cells, {"n1": 100.0, "out": 50.0}, {"n1": [7.0], "out": [3.0, 4.0]})

    # n1: outputs of in, damp, loop and inputs of damp and int; out: int's output, loop's input
    assert nodes == {"in": 1.0, "n1": 100 + 10 + 20 + 10 + 2 + 1 + 7, "out": 50 + 10 + 1 + 3 + 4}


@pytest.mark.parametrize("cells,passives,slaves", [
    ({role: (1.0, 1.0) for role in ROLES[:3]}, {}, {}),  # a role without a cell
    ({role: (1.0, 1.0) for role in ROLES}, {"n2": 1.0}, {}),  # no such pair
    ({role: (0.0, 0.0) for role in ROLES}, {"n1": 1.0, "out": 1.0}, {}),  # nothing on "in"
])
def test_node_capacitance_rejects_incomplete_input(cells, passives, slaves):
    with pytest.raises(ValueError):
        fit.node_capacitance(cells, passives, slaves)


def test_ideal_gm_follows_the_lock_law():
    gm = fit.ideal_gm(14, 607e3, 75e-6, 20e-6, 9)
    assert gm == pytest.approx(3.75 * 48 / (9 * 607e3), rel=1e-12)
    assert fit.ideal_gm(31, 607e3, 75e-6, 20e-6, 9) / gm == pytest.approx(65 / 48, rel=1e-12)
    for arguments in ((32, 607e3, 75e-6, 20e-6, 9), (-1, 607e3, 75e-6, 20e-6, 9),
                      (14, 0, 75e-6, 20e-6, 9), (14, 607e3, 75e-6, -20e-6, 9)):
        with pytest.raises(ValueError):
            fit.ideal_gm(*arguments)


def test_agreement_in_both_orders():
    assert fit.agreement_pct(1.03e6, 1e6) == pytest.approx(3.0, rel=1e-9)
    assert fit.agreement_pct(0.97e6, 1e6) == pytest.approx(3.0, rel=1e-9)
    assert fit.agreement_pct(1e6, 2e6) == pytest.approx(50.0, rel=1e-9)
    for value, reference in ((0, 1e6), (1e6, -1e6), (float("nan"), 1e6), (1e6, float("inf"))):
        with pytest.raises(ValueError):
            fit.agreement_pct(value, reference)


def test_level_crossing_interpolates_on_log_amplitude():
    amplitude = fit.level_crossing([0.1, 0.2, 0.4], [-50.0, -45.0, -35.0], -40.0)
    assert amplitude == pytest.approx(0.2 * math.sqrt(2), rel=1e-12)

    # the first crossing counts, not a later one
    assert fit.level_crossing([1, 2, 4, 8], [-50, -30, -50, -30], -40) == pytest.approx(2 ** 0.5)


@pytest.mark.parametrize("x,y", [
    ([0.1, 0.2], [-50, -45]),  # never reaches the level
    ([0.1, 0.2], [-39, -30]),  # starts above it
    ([0.2, 0.1], [-50, -30]),
    ([0.0, 0.1], [-50, -30]),
    ([0.1], [-50]),
    ([0.1, 0.2], [-50, float("nan")]),
    ([0.1, 0.2], ["x", -30]),
])
def test_level_crossing_rejects_bad_sweeps(x, y):
    with pytest.raises(ValueError):
        fit.level_crossing(x, y, -40)


def test_va_parameters_skip_comments():
    text = """
    parameter real a = 1; // parameter real commented = 2;
    /* parameter integer hidden = 3; */
    parameter integer code = 14 from [0:31];
    parameter  real  w_x=2e-6;
    """
    assert fit.va_parameters(text) == ["a", "code", "w_x"]


def test_model_declares_what_the_bench_writes():
    cells = {f"{kind}_{section}_{role}" for kind in ("w", "lock", "gain")
             for section in ("lq", "hq") for role in ROLES}
    expected = cells | {"code", "dv_units", "r_dv", "w_replica", "tau", "a3",
                        "c_in", "c_lq1", "c_lq2", "c_hq1", "c_hq2"}
    declared = fit.va_parameters(bench_model.MODEL_SOURCE.read_text())
    assert len(declared) == len(set(declared))
    assert set(declared) == expected
    bench_model.check_parameters(dict.fromkeys(expected, 1.0), set(declared))
    with pytest.raises(RuntimeError):
        bench_model.check_parameters(dict.fromkeys(expected - {"c_in"}, 1.0), set(declared))


# NETLISTS
SECTION = """* a section
.subckt sec inp inm outp outm vdd vss k=2
+ extra=1
.param half={k/2}
x1 inp inm outp outm vdd vss cell wf=2u  ; a comment
c1 outp vss 10f
c2 outp outm 2f
c3 vdd vss 50f
xc4 outm vss cap_cmim w=6u l=6u
xw5 inp vss cparasitic c=5f
.ends sec
.subckt other a b
r1 a b 1k
.ends other
"""


def test_subcircuit_joins_continuations_and_drops_comments():
    header, body = fit.subcircuit(SECTION, "SEC")
    assert header == [".subckt", "sec", "inp", "inm", "outp", "outm", "vdd", "vss", "k=2", "extra=1"]
    assert body[1] == "x1 inp inm outp outm vdd vss cell wf=2u"
    assert len(body) == 7
    assert fit.split_header(header) == (["inp", "inm", "outp", "outm", "vdd", "vss"],
                                        {"k": "2", "extra": "1"})


@pytest.mark.parametrize("text", [SECTION.replace(".ends sec", ""), SECTION + SECTION, "r1 a b 1k"])
def test_subcircuit_rejects_missing_or_doubled_blocks(text):
    with pytest.raises(ValueError):
        fit.subcircuit(text, "sec")


def test_passive_copy_maps_the_pair_and_grounds_the_rest():
    header, body = fit.subcircuit(SECTION, "sec")
    lines, count = fit.passive_copy(header, body, ("outp", "outm"), "caps")
    assert count == 3  # c3 and xw5 join grounded nets only and are left out
    assert lines[0] == ".subckt caps p m g k=2 extra=1"
    assert ".param half={k/2}" in lines
    assert "c1 p g 10f" in lines
    assert "c2 p m 2f" in lines
    assert "xc4 m g cap_cmim w=6u l=6u" in lines
    assert "xw5 g g cparasitic c=5f" not in lines and "xw5 g vss cparasitic c=5f" not in lines
    assert lines[-1] == ".ends caps"
    assert fit.passive_copy(header, body, ("inp", "inm"), "caps")[1] == 1


def test_stripped_copy_and_instances():
    header, body = fit.subcircuit(SECTION, "sec")
    lines = fit.stripped_copy(header, body, "bare")
    assert lines[0].startswith(".subckt bare inp inm")
    assert not [line for line in lines if line.startswith(("c", "xc4", "xw5"))]
    assert "x1 inp inm outp outm vdd vss cell wf=2u" in lines
    assert fit.instances(body, "cell") == [("x1", ["inp", "inm", "outp", "outm", "vdd", "vss"],
                                            {"wf": "2u"})]
    assert fit.instances(body, "nosuch") == []


@pytest.mark.parametrize("text,value", [("5u", 5e-6), ("5.36U", 5.36e-6), ("2meg", 2e6), ("1e-15", 1e-15),
                                        ("10f", 1e-14), ("3", 3.0), ("1.5kohm", 1.5e3)])
def test_number_units(text, value):
    assert fit.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{wf*2}", "", "u5", "five"])
def test_number_rejects_expressions(text):
    with pytest.raises(ValueError):
        fit.number(text)


def _schematic(name):
    return fit.subcircuit((ROOT / "circuits" / f"{name}.spice").read_text(), name)


def test_cell_sizes_of_the_schematic_sections():
    cell_header = _schematic("gm_cell")[0]
    assert fit.cell_sizes(_schematic("biquad_lq")[1], cell_header) == {
        "in": (4.6875e-6, 18), "damp": (4.6875e-6, 12), "loop": (4.6875e-6, 16), "int": (4.6875e-6, 16)}
    assert fit.cell_sizes(_schematic("biquad_hq")[1], cell_header)["in"] == (4.6875e-6, 16)
    assert fit.cell_sizes(_schematic("biquad_hq")[1], cell_header)["damp"] == (4.6875e-6, 12)


def test_cell_sizes_reject_a_missing_or_doubled_role():
    cell_header = _schematic("gm_cell")[0]
    body = _schematic("biquad_lq")[1]
    without_damp = [card for card in body if not card.startswith("xgdamp")]
    with pytest.raises(ValueError, match="damp"):
        fit.cell_sizes(without_damp, cell_header)
    doubled = body + [card.replace("xgint", "xgint2") for card in body if card.startswith("xgint")]
    with pytest.raises(ValueError, match="two cells"):
        fit.cell_sizes(doubled, cell_header)
    swapped = [card.replace("xgint n1p n1m outp outm", "xgint n1p n1m outm outp") for card in body]
    with pytest.raises(ValueError, match="no known pair"):
        fit.cell_sizes(swapped, cell_header)


def test_flat_cell_sizes_count_input_fingers_only():
    body = fit.subcircuit((CASES / "model_flat_biquad.spice").read_text(), "biquad_hq")[1]
    assert fit.flat_cell_sizes(body) == {"in": (2.5e-6, 2), "damp": (1e-6, 3), "loop": (2e-6, 2),
                                         "int": (2e-6, 2)}
    with pytest.raises(ValueError, match="int"):
        fit.flat_cell_sizes([card for card in body if not card.startswith(("x9 ", "x10 "))])


def _corner(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return bench.Corner(name="tt", vdd=0.6, temp=27.0, vdd_test=1.2, directory=tmp_path,
                        header=header, netlist=netlist)


def test_blocks_read_the_schematic_structure(tmp_path):
    text = "".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in ("gm_cell", "cm_slave"))
    structure = bench_model.blocks(_corner(tmp_path, text))
    lq = structure["sections"]["biquad_lq"]
    assert not lq["flat"]
    assert lq["slaves"] == {"n1": 1, "out": 1}
    assert structure["buffers"] == {"in": 1, "out": 1}
    assert structure["standard"] == (4.6875e-6, 16)
    assert set(structure["size_prefix"]) == {(4.6875e-6, 16), (4.6875e-6, 12), (4.6875e-6, 18)}

    # every node pair with capacitors of its own gets a drive in the node deck
    prefixes = [prefix for prefix, _ in bench_model._node_copies(structure)]
    assert {"biquad_lq_n1", "biquad_lq_out", "biquad_hq_n1", "biquad_hq_out",
            "bukaf_core_mid"} <= set(prefixes)
    assert "biquad_lq_in" not in prefixes


def test_blocks_size_a_flat_section_from_its_fingers(tmp_path):
    text = "".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in ("gm_cell", "cm_slave"))
    text += (CASES / "model_flat_biquad.spice").read_text()
    structure = bench_model.blocks(_corner(tmp_path, text))
    hq = structure["sections"]["biquad_hq"]
    assert hq["flat"]
    assert hq["sizes"]["damp"] == (1e-6, 3)
    assert hq["slaves"] == {"n1": 1, "out": 1}  # from the schematic


# SESSION WITH SEVERAL CIRCUITS
def test_session_holds_several_circuits(tmp_path):
    result = run_case(tmp_path, "circuits")
    assert result["title"] == "second divider"
    assert result["titles"] == ["first divider", "second divider"]
    assert result["second"] == pytest.approx(1.5, rel=1e-9)
    assert "loaded already" in result["duplicate"]
    assert "no circuit titled" in result["unknown"]

    # r1 rises by 10 % at 127 C, and the first circuit is still at 127 C after the second ran
    assert result["first_hot"] == pytest.approx(1 / 2.1, rel=1e-6)
    assert result["first_again"] == pytest.approx(result["first_hot"], rel=1e-12)
    assert result["first_temperature"] == 127
    assert result["second_temperature"] is None
    assert result["loaded"] == [True, False]


# COMPILED MODEL
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    compiler = shutil.which("openvaf")
    assert compiler, "openvaf is not on PATH"
    target = tmp_path_factory.mktemp("openvaf") / "bukaf.osdi"
    done = subprocess.run([compiler, str(bench_model.MODEL_SOURCE), "-o", str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert target.stat().st_size > 0
    return target


def _parameters(**changes):
    params = {"code": 14, "dv_units": 9, "r_dv": 607e3, "w_replica": 20e-6, "tau": 0.0, "a3": 0.0,
              "c_in": 0.0}
    for section in ("lq", "hq"):
        for role in ROLES:
            params.update({f"w_{section}_{role}": 75e-6, f"lock_{section}_{role}": 1.0,
                           f"gain_{section}_{role}": 1e6})
    params.update(changes)
    return params


def _butterworth(**changes):
    """Equal cells, C1/C2 = Q^2 and gm/sqrt(C1 C2) = 2 pi 1 MHz in each section."""
    gm = fit.ideal_gm(14, 607e3, 75e-6, 20e-6, 9)
    omega = 2 * math.pi * 1e6
    params = _parameters(**changes)
    for section, q in (("lq", 0.5412), ("hq", 1.3066)):
        params[f"c_{section}1"] = gm * q / omega
        params[f"c_{section}2"] = gm / (q * omega)
    params["c_hq2"] -= bench.OUTPUT_LOAD
    return params


def _reference(freqs, p):
    """The model's node equations, solved for the differential output over the source voltage."""
    s = 2j * math.pi * np.asarray(freqs)
    pole = 1 / (1 + s * p["tau"])
    unit = (34 + p["code"]) / (p["dv_units"] * p["r_dv"] * p["w_replica"])

    def gm(name):
        return unit * p[f"w_{name}"] * p[f"lock_{name}"]

    def section(name, source, c1, c2):
        g1 = sum(gm(f"{name}_{role}") / p[f"gain_{name}_{role}"] for role in ("in", "damp", "loop"))
        y1 = c1 * s + g1 + gm(f"{name}_damp") * pole
        y2 = c2 * s + gm(f"{name}_int") / p[f"gain_{name}_int"]
        loop = gm(f"{name}_loop") * gm(f"{name}_int") * pole ** 2 / y2
        first = gm(f"{name}_in") * pole * source / (y1 + loop)
        return gm(f"{name}_int") * pole * first / y2

    source = 1 / (1 + s * bench.INPUT_RESISTANCE * p["c_in"])
    middle = section("lq", source, p["c_lq1"], p["c_lq2"])
    return section("hq", middle, p["c_hq1"], p["c_hq2"] + bench.OUTPUT_LOAD)


def test_openvaf_compiles_the_model(osdi):
    assert osdi.read_bytes()[:4] == b"\x7fELF"


def test_reference_is_a_butterworth_filter():
    freqs = np.array([1e3, 1e6, 2e6])
    gain = np.abs(_reference(freqs, _butterworth()))
    assert 20 * math.log10(gain[0]) == pytest.approx(0.0, abs=1e-4)
    assert 20 * math.log10(gain[1]) == pytest.approx(-3.01, abs=0.01)
    assert 20 * math.log10(gain[2]) == pytest.approx(-10 * math.log10(1 + 2 ** 8), abs=0.01)


def test_compiled_model_is_a_butterworth_filter_at_1_mhz(osdi, tmp_path):
    from bukaf import measure

    result = run_case(tmp_path, "model_ac", str(osdi), json.dumps(_butterworth()))
    response = np.array(result["real"]) + 1j * np.array(result["imag"])
    assert measure.cutoff_hz(result["freqs"], response) == pytest.approx(1e6, rel=2e-3)
    assert abs(response[0]) == pytest.approx(1.0, abs=1e-4)  # not inverted, not halved


def test_compiled_model_follows_its_equations(osdi, tmp_path):
    # unequal cells, finite gain, a cell pole, input capacitance and another code
    params = _butterworth(code=5, tau=2e-9, c_in=2e-12, w_lq_in=80.4e-6, w_hq_damp=52.95e-6,
                          lock_lq_loop=0.95, lock_hq_int=1.02, gain_lq_int=14.0, gain_hq_in=9.0,
                          gain_hq_damp=20.0, r_dv=540e3)
    result = run_case(tmp_path, "model_ac", str(osdi), json.dumps(params))
    response = np.array(result["real"]) + 1j * np.array(result["imag"])
    expected = _reference(result["freqs"], params)
    assert np.max(np.abs(response / expected - 1)) < 1e-6


@pytest.mark.parametrize("a3", [0.0, 2.0, -2.0])
def test_compiled_model_cell_law(osdi, tmp_path, a3):
    # with no output conductance, the low-Q section's DC output solves law(out) = 2 law(in)
    params = _butterworth(a3=a3, w_lq_in=150e-6, **{f"gain_{section}_{role}": 1e5
                                                      for section in ("lq", "hq") for role in ROLES})
    result = run_case(tmp_path, "model_dc", str(osdi), json.dumps(params))
    volts = np.array(result["input"])
    if a3 > 0:
        limit = math.sqrt(1 / (6 * a3))
        expected = limit * np.arcsinh(2 * np.sinh(volts / limit))
    elif a3 < 0:
        limit = math.sqrt(-1 / (3 * a3))
        expected = limit * np.arctanh(2 * np.tanh(volts / limit))
    else:
        expected = 2 * volts
    assert np.array(result["output"]) == pytest.approx(expected, rel=1e-3, abs=1e-6)


# RECORDS
def _summary(**changes):
    summary = {"record": "codes", "corner": "tt", "vdd": 0.6, "temp": 27.0, "code": 14,
               "rows": [[0, "7.2e5", "7.21e5", "0.1387"], [1, "7.4e5", "7.38e5", "0.2710"]],
               "result": {"worst_difference_pct": 0.271, "worst_code": 1, "model_cutoff_code0_hz": 7.2e5,
                          "model_cutoff_code31_hz": 1.35e6, "smallest_step_pct": 1.5,
                          "largest_step_pct": 2.8},
               "parameters": {"code": 0, "r_dv": 607e3, "c_lq1": 2.9e-12, "w_lq_in": 80.4e-6,
                              "tau": 1.3e-10, "lock_lq_in": 0.96},
               "source": {"header": "h", "netlist": "n", "netlist_cells": ["biquad_hq", "gm_cell"]},
               "files": ["cutoff_code_tt.csv"], "seconds": 120.0}
    summary.update(changes)
    return summary


def test_read_summary_accepts_a_complete_one(tmp_path):
    path = tmp_path / "codes_tt.json"
    path.write_text(json.dumps(_summary()))
    assert records.read_summary(path)["code"] == 14


@pytest.mark.parametrize("text", [None, "{not json", "[1, 2]", json.dumps({"record": "codes"}),
                                  json.dumps(_summary(rows=[]))])
def test_read_summary_rejects_missing_or_garbled_files(tmp_path, text):
    path = tmp_path / "codes_tt.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        records.read_summary(path)


def test_render_names_the_command_source_and_figures():
    text = records.render("codes", "tt", _summary())
    assert "model_codes --corner tt" in text
    assert "(schematic biquad_lq, extracted biquad_hq, schematic test_buffer, schematic bias_core, every other block" in text
    assert "within 0.27 % of the transistors' at every code (worst at code 1)" in text
    assert "| 1 | 740.00 | 738.00 | 0.2710 |" in text
    assert "| c_lq1 | 2.9000 pF |" in text


def test_render_records_a_failure():
    text = records.render("hd3", "slow_cold", failure="signoff sim exited with 1", log="bench failed: x")
    assert text.startswith("# Model HD3 against amplitude, slow_cold")
    assert "The record failed: signoff sim exited with 1" in text
    assert "bench failed: x" in text


def test_render_hd3_names_both_figures_and_the_crossing():
    summary = _summary(record="hd3", rows=[["100", "-55.132", "50.17", ""], ["100", "", "50.40", "-51.086"]],
                       result={"model_hd3_spec_db": -55.13, "model_one_percent_mvpp": 237.0,
                               "transistor_hd3_spec_db": -51.09, "transistor_common_mode_2f_mv": 0.95,
                               "transistor_common_mode_2f_node": "outp",
                               "transistor_hd3_at_model_one_percent_db": -36.04})
    text = records.render("hd3", "tt", summary)
    assert "the model gives -55.1 dB and the transistors -51.1 dB" in text
    assert "reaches -40 dB at 237 mVpp, where the transistors give -36.0 dB" in text
    assert "| 100 | - | -51.086 | 50.40 |" in text
