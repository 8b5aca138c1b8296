import subprocess
import sys
from pathlib import Path

import pytest

from scripts import extraction_figures as figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "extraction_figures.py"
CASES = ROOT / "tests" / "cases"
UNIT_10UM = 151.6e-15  # 100 um2 x 1.5 fF/um2 + 40 um x 0.04 fF/um


def case(name):
    return (CASES / f"extraction_{name}.spice").read_text()


def run(path, cell="biquad"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--cell", cell],
                          capture_output=True, text=True)


def measure(text, cell="biquad"):
    return figures.figures(figures.read_capacitors(text, cell))


def reversed_body(text):
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    last = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return "\n".join(lines[:first + 1] + lines[first + 1:last][::-1] + lines[last:]) + "\n"


def mirrored(text):
    swap = {"inp": "inm", "inm": "inp", "n1p": "n1m", "n1m": "n1p", "outp": "outm", "outm": "outp"}
    return "\n".join(" ".join(swap.get(word, word) for word in line.split())
                     for line in text.splitlines()) + "\n"


# VALUES
@pytest.mark.parametrize("text, unit, value", [
    ("1.2f", "f", 1.2e-15), ("1.2fF", "f", 1.2e-15), ("1.2F", "f", 1.2e-15),
    ("1.2e-15", "f", 1.2e-15), ("3.3562E-16", "f", 3.3562e-16), (".5p", "f", 0.5e-12),
    ("2meg", "f", 2e6), ("6.605u", "m", 6.605e-6), ("6.605um", "m", 6.605e-6)])
def test_spice_numbers(text, unit, value):
    assert figures.spice_number(text, unit) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2x", "1,2e-15", "abc", "", "1.2fFF", "1e400", "1.2um"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        figures.spice_number(text, "f")


def test_cmim_unit():
    assert figures.cmim_capacitance(10e-6, 10e-6) == pytest.approx(UNIT_10UM)
    assert figures.cmim_capacitance(6.605e-6, 6.605e-6) == pytest.approx(
        6.605 ** 2 * 1.5e-15 + 4 * 6.605 * 0.04e-15)
    assert figures.cmim_capacitance(20e-6, 5e-6) == pytest.approx(150e-15 + 2e-15)


# FIGURES
def test_totals_count_every_capacitor_once():
    found = measure(case("met"))
    totals = {net: value * 1e15 for net, value in found["totals"].items()}
    assert totals["n1p"] == pytest.approx(151.6 + 1.9 + 1.2 + 5.0)
    assert totals["n1m"] == pytest.approx(151.6 + 5.0 + 3.1)
    assert totals["inp"] == pytest.approx(50.0)
    assert totals["outp"] == pytest.approx(100.45)
    assert totals["outm"] == pytest.approx(99.55)


def test_capacitor_to_its_own_net_counts_once():
    text = case("met").replace(".ends", "Cself outm outm 1f\n.ends")
    assert measure(text)["totals"]["outm"] == pytest.approx(100.55e-15)


def test_both_figures_met():
    found = measure(case("met"))
    assert found["coupling"] == pytest.approx(1.9e-15)
    assert found["coupled"] == ("n1p", "outm")
    assert found["mismatch"] == pytest.approx(0.9)
    assert found["mismatch_pair"] == ("outp", "outm")


def test_coupling_in_parts_misses():
    found = measure(case("coupling"))
    assert found["coupling"] == pytest.approx(2.1e-15)
    assert found["coupled"] == ("n1p", "outm")
    assert found["mismatch"] == pytest.approx(0.9)


def test_coupling_within_a_pair_is_not_counted():
    text = case("met").replace("Cw3 n1p n1m 5fF", "Cw3 n1p n1m 50fF")
    assert measure(text)["coupling"] == pytest.approx(1.9e-15)


def test_largest_mismatch_is_picked():
    found = measure(case("mismatch"))
    assert found["mismatch"] == pytest.approx(1.1)
    assert found["mismatch_pair"] == ("inp", "inm")


@pytest.mark.parametrize("name", ["met", "coupling", "mismatch"])
def test_worst_independent_of_order_and_side(name):
    straight = measure(case(name))
    for text in (reversed_body(case(name)), mirrored(case(name)),
                 reversed_body(mirrored(case(name)))):
        found = measure(text)
        assert found["coupling"] == pytest.approx(straight["coupling"])
        assert found["mismatch"] == pytest.approx(straight["mismatch"])
        assert found["mismatch_pair"] == straight["mismatch_pair"]
    assert measure(mirrored(case("met")))["coupled"] == ("n1m", "outp")


def test_continuation_lines_are_joined():
    text = case("met").replace("X1 n1p vss cap_cmim w=10u l=10u", "X1 n1p vss cap_cmim\n+ w=10u\n+ l=10u")
    assert measure(text)["totals"]["n1p"] == pytest.approx(159.7e-15)


# SUPPLY COUPLING
def supplies(text):
    return figures.supply_figures(figures.read_capacitors(text, "biquad"))


def test_supply_differences_of_every_pair():
    found = supplies(case("supply_met"))["differences"]
    wanted = {("inp", "inm", "vdd"): 0.9, ("inp", "inm", "vss"): 0.4, ("n1p", "n1m", "vdd"): 0.0,
              ("n1p", "n1m", "vss"): 0.0, ("outp", "outm", "vdd"): 0.0, ("outp", "outm", "vss"): 0.8}
    assert {key: value * 1e15 for key, value in found.items()} == pytest.approx(wanted, abs=1e-9)


@pytest.mark.parametrize("name, difference, pair", [
    ("supply_met", 0.9, ("inp", "inm", "vdd")),
    ("supply_vss", 1.1, ("outp", "outm", "vss")),
    ("supply_vdd", 1.2, ("n1p", "n1m", "vdd"))])
def test_largest_supply_difference_is_picked(name, difference, pair):
    for text in (case(name), reversed_body(case(name)), mirrored(case(name))):
        found = supplies(text)
        assert found["supply"] == pytest.approx(difference * 1e-15)
        assert found["supply_pair"] == pair


def test_supply_coupling_counts_both_orders_of_a_line():
    text = case("supply_met").replace("Cv1 inm vdd 10.9f", "Cv1 vdd inm 10.9f")
    assert supplies(text)["supply"] == pytest.approx(0.9e-15)


def test_coupling_to_another_net_is_no_supply_coupling():
    text = case("supply_met").replace("Cv1 inm vdd 10.9f", "Cv1 inm vbp 10.9f\nCv9 inm vdd 10.0f")
    assert supplies(text)["differences"][("inp", "inm", "vdd")] == pytest.approx(0.0, abs=1e-21)


@pytest.mark.parametrize("supply, text", [
    ("vdd", lambda: case("supply_absent")),
    ("vss", lambda: case("supply_met").replace("vss", "gnd")),
    ("vdd", lambda: case("met"))])
def test_missing_supply_fails(supply, text):
    with pytest.raises(figures.NetlistError, match=f"no capacitor joins {supply}"):
        supplies(text())


# COMMAND LINE
def changed(tmp_path, old, new):
    text = case("supply_met")
    assert old in text
    path = tmp_path / "case.spice"
    path.write_text(text.replace(old, new))
    return path


MET_LINES = ["1.900 fF (n1p-outm), target 2 fF, met", "0.900 % (outp/outm), target 1 %, met",
             "0.900 fF (inp/inm to vdd), target 1 fF, met"]


@pytest.mark.parametrize("name, change, code, lines", [
    ("supply_met", None, 0, MET_LINES),
    ("supply_met", ("Cw0 n1p outm 1.9f", "Cw0 n1p outm 2.1f"), 1,
     ["2.100 fF (n1p-outm), target 2 fF, missed", "0.699 % (outp/outm), target 1 %, met"]),
    ("supply_met", ("Cw5 inm vss 48.8f", "Cw5 inm vss 49.4f"), 1,
     ["1.639 % (inp/inm), target 1 %, missed", "0.900 fF (inp/inm to vdd), target 1 fF, met"]),
    ("supply_vss", None, 1, MET_LINES[:2] + ["1.100 fF (outp/outm to vss), target 1 fF, missed"]),
    ("supply_vdd", None, 1, MET_LINES[:2] + ["1.200 fF (n1p/n1m to vdd), target 1 fF, missed"])])
def test_command_line_verdicts(tmp_path, name, change, code, lines):
    path = changed(tmp_path, *change) if change else CASES / f"extraction_{name}.spice"
    result = run(path)
    assert result.returncode == code, result.stderr
    for line in lines:
        assert line in result.stdout
    assert "inp/inm coupling to supplies, p/m difference  vdd 0.900 fF   vss" in result.stdout
    assert "junction" in result.stdout


@pytest.mark.parametrize("name", ["met", "supply_absent"])
def test_netlists_without_supply_coupling_fail(name):
    result = run(CASES / f"extraction_{name}.spice")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "no capacitor joins vdd to a filter node" in result.stderr


def test_missing_pair_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text("".join(line for line in case("supply_met").splitlines(keepends=True)
                            if not line.startswith("C") or " outm " not in line))
    result = run(path)
    assert result.returncode == 2
    assert "no capacitor on outm" in result.stderr


@pytest.mark.parametrize("name", ["garbled", "truncated", "absent"])
def test_bad_files_fail(name):
    result = run(CASES / f"extraction_{name}.spice")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "extraction_figures" in result.stderr


def test_missing_cell_fails():
    result = run(CASES / "extraction_met.spice", cell="biquad_hq")
    assert result.returncode == 2
    assert "0 subcircuits biquad_hq" in result.stderr


BROKEN = {
    "value with a unit other than farad": ("Cw4 inp vss 49.2f", "Cw4 inp vss 49.2fx"),
    "missing value": ("Cw4 inp vss 49.2f", "Cw4 inp vss"),
    "capacitor with a model": ("Cw4 inp vss 49.2f", "Cw4 inp vss cmodel 49.2f"),
    "value in an expression": ("Cw4 inp vss 49.2f", "Cw4 inp vss {49.2f}"),
    "negative value": ("Cw4 inp vss 49.2f", "Cw4 inp vss -49.2f"),
    "other keyword": ("Cw2 inp outp c=0.8f", "Cw2 inp outp l=0.8f"),
    "cmim without w": ("X1 n1p vss cap_cmim w=10u l=10u", "X1 n1p vss cap_cmim l=10u"),
    "cmim with m": ("X1 n1p vss cap_cmim w=10u l=10u", "X1 n1p vss cap_cmim w=10u l=10u m=2"),
    "cmim of three terminals": ("X1 n1p vss cap_cmim w=10u l=10u", "X1 n1p vss vdd cap_cmim w=10u l=10u"),
    "cmim garbled size": ("X1 n1p vss cap_cmim w=10u l=10u", "X1 n1p vss cap_cmim w=10q l=10u"),
    "unknown capacitor model": ("X1 n1p vss cap_cmim w=10u l=10u", "X1 n1p vss vss cap_rfcmim w=10u l=10u"),
    "cparasitic without c": ("X5 outp vss cparasitic c=99.65f", "X5 outp vss cparasitic w=99.65f"),
    "hierarchical instance": ("Cw6 n1m vss 3.1f", "Xsub n1m vss biquad"),
    "second subcircuit of the cell": (".ends biquad", ".ends biquad\n.subckt biquad a b\n.ends biquad"),
}


@pytest.mark.parametrize("fault", BROKEN)
def test_broken_netlists_fail(fault):
    old, new = BROKEN[fault]
    text = case("met")
    assert old in text
    with pytest.raises(figures.NetlistError):
        figures.figures(figures.read_capacitors(text.replace(old, new), "biquad"))


def test_pairs_and_supplies_of_another_leaf(tmp_path):
    # the buffer's pairs and its own supply: inp/inm 0.4 fF apart on vdd_test, outp/outm 1.5 fF
    text = "\n".join([".subckt buffer inp inm outp outm vdd_test vss",
                      "C1 inp vdd_test 2.0f", "C2 inm vdd_test 2.4f",
                      "C3 outp vdd_test 10.0f", "C4 outm vdd_test 11.5f",
                      "C5 inp vss 1f", "C6 inm vss 1f", "C7 outp vss 5f", "C8 outm vss 5f",
                      ".ends buffer", ""])
    path = tmp_path / "buffer.spice"
    path.write_text(text)
    capacitors = figures.read_capacitors(text, "buffer")
    pairs = figures.pair_list("inp/inm,outp/outm")
    found = figures.supply_figures(capacitors, pairs, ("vdd_test", "vss"))
    assert found["supply"] == pytest.approx(1.5e-15)
    assert found["supply_pair"] == ("outp", "outm", "vdd_test")
    assert found["differences"][("inp", "inm", "vdd_test")] == pytest.approx(0.4e-15)
    args = [str(path), "--cell", "buffer", "--pairs", "inp/inm,outp/outm"]
    assert figures.main(args + ["--supplies", "vdd_test,vss"]) == 1
    # the sections' supplies are absent from the buffer, which must fail, not pass
    assert figures.main(args) == 2


@pytest.mark.parametrize("text", ["inp", "inp/", "/inm", "inp/inp", "inp/inm,outp"])
def test_garbled_pairs_fail(text):
    with pytest.raises(Exception):
        figures.pair_list(text)
