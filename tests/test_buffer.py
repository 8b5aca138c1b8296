import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches import buffer
from bukaf import bench, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * 1e6


# PORT CAPACITANCE
@pytest.mark.parametrize("capacitance", [4.7e-15, -4.7e-15, 1.3e-12])
def test_capacitance_from_admittance(capacitance):
    voltage = 0.37 * complex(math.cos(0.7), math.sin(0.7))
    admittance = 2e-6 + 1j * OMEGA * capacitance  # the conductance must not leak in
    current = admittance * voltage
    assert measure.port_capacitance(1e6, [current], [voltage]) == pytest.approx(capacitance, rel=1e-9)


def test_capacitance_scales_with_frequency():
    admittance = 1j * 2 * math.pi * 250e3 * 3e-15
    assert measure.port_capacitance(250e3, admittance, 1.0) == pytest.approx(3e-15, rel=1e-9)
    assert measure.port_capacitance(1e6, admittance, 1.0) == pytest.approx(0.75e-15, rel=1e-9)


@pytest.mark.parametrize("frequency, current, voltage", [
    (0, 1j, 1), (-1e6, 1j, 1), (1e6, 1j, 0), (1e6, None, 1), (1e6, 1j, None),
    (1e6, "abc", 1), (1e6, complex(math.nan, 1), 1), (1e6, [1j, 2j], 1), (1e6, [], 1),
    ("x", 1j, 1)])
def test_capacitance_refuses_bad_input(frequency, current, voltage):
    with pytest.raises(ValueError):
        measure.port_capacitance(frequency, current, voltage)


# WORST MODE STEP
@pytest.mark.parametrize("swap", [False, True])
def test_mode_step_picks_the_largest_change(swap):
    test = {"p": 1.0e-15, "m": 2.0e-15}
    mission = {"p": 1.5e-15, "m": 0.2e-15}
    if swap:
        test, mission = mission, test
    side, step = measure.mode_step(test, mission)
    assert side == "m"
    assert step == pytest.approx(1.8e-15, rel=1e-12)


def test_mode_step_either_side():
    side, step = measure.mode_step({"p": 4e-15, "m": 1e-15}, {"p": 1e-15, "m": 1.5e-15})
    assert (side, step) == ("p", pytest.approx(3e-15, rel=1e-12))
    side, step = measure.mode_step({"m": 4e-15, "p": 1e-15}, {"m": 1e-15, "p": 1.5e-15})
    assert (side, step) == ("m", pytest.approx(3e-15, rel=1e-12))


@pytest.mark.parametrize("test, mission", [
    ({}, {}), ({"p": 1e-15}, {}), ({"p": 1e-15, "m": 1e-15}, {"p": 1e-15}),
    ({"p": 1e-15, "m": 1e-15}, {"p": 1e-15, "x": 1e-15}), ({"p": None}, {"p": 1e-15}),
    ({"p": "1f"}, {"p": 1e-15}), ({"p": math.nan}, {"p": 1e-15}), ({"p": 1e-15}, {"p": math.inf})])
def test_mode_step_refuses_missing_or_garbled(test, mission):
    with pytest.raises(ValueError):
        measure.mode_step(test, mission)


# TEST BRANCH from bias_dac
def test_branch_is_bias_dac_own():
    lines = buffer.test_branch()
    text = (ROOT / "circuits" / "bias_dac.spice").read_text().splitlines()
    for name in buffer.TEST_BRANCH:
        assert [line for line in lines if line.split()[:1] == [name]] == \
               [line for line in text if line.split()[:1] == [name]]


def test_branch_missing_device_fails(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    text = (ROOT / "circuits" / "bias_dac.spice").read_text()
    (tmp_path / "circuits" / "bias_dac.spice").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("xmst ")))
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(RuntimeError, match="xmst"):
        buffer.test_branch()


# WHOLE BENCH on stand-in netlists
def run_bench(folder, netlist, vdd_test="1.2"):
    header = folder / "header.spice"
    header.write_text("* tt\n"
                      f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                      ".temp 27\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.6",
               SIGNOFF_TEMP="27", SIGNOFF_VDD_TEST=vdd_test, SIGNOFF_DIR=str(folder),
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, "-m", "benches.buffer"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def test_bench_known_capacitances(tmp_path):
    done = run_bench(tmp_path, CASES / "buffer_capacitors.spice")
    assert done.returncode == 0, done.stderr[-3000:]
    found = figures(done.stdout)
    assert found["cin_test_p_ff"] == pytest.approx(2.2, rel=1e-4)
    assert found["cin_mission_p_ff"] == pytest.approx(2.2, rel=1e-4)
    assert found["cin_test_m_ff"] == pytest.approx(2.2, rel=1e-4)
    assert found["cin_mission_m_ff"] == pytest.approx(5.5, rel=1e-4)
    assert found["mode_step_ff"] == pytest.approx(3.3, rel=1e-4)
    assert "worst side: m" in done.stdout


def test_bench_dead_buffer_fails(tmp_path):
    done = run_bench(tmp_path, CASES / "buffer_dead.spice")
    assert done.returncode != 0
    assert "not on" in done.stderr
    assert "mode_step_ff" not in done.stdout


def test_bench_missing_netlist_fails(tmp_path):
    done = run_bench(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "mode_step_ff" not in done.stdout


def test_bench_netlist_without_buffer_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    done = run_bench(tmp_path, netlist)
    assert done.returncode != 0
    assert "mode_step_ff" not in done.stdout
