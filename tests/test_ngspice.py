import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from bukaf import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASE_SCRIPT = ROOT / "tests" / "cases" / "ngspice_case.py"
BOLTZMANN = 1.380649e-23


def run_case(name, folder):
    """libngspice allows one session per process, so every case runs in its own."""
    env = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(CASE_SCRIPT), name], cwd=folder, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-3000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_rc_lowpass_corner(tmp_path):
    result = run_case("rc_lowpass", tmp_path)
    assert result["complex"]
    assert result["cutoff_hz"] == pytest.approx(159.15e3, rel=2e-3)
    assert "Doing analysis" in (tmp_path / "session.log").read_text()


def test_divider_op_alter_and_temperature(tmp_path):
    result = run_case("divider", tmp_path)
    assert not result["complex"]
    assert result["out"] == pytest.approx(0.8, rel=1e-9)
    assert result["current"] == pytest.approx(-0.4e-3, rel=1e-9)
    assert result["altered"] == pytest.approx(0.4, rel=1e-9)

    # r1 rises by 10 % at 127 C
    assert result["hot"] == pytest.approx(0.6 * 2 / 3.1, rel=1e-6)


def test_rc_step(tmp_path):
    result = run_case("rc_step", tmp_path)
    assert result["one_tau"] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert result["settling"] == pytest.approx(math.log(100) * 1e-6, rel=1e-2)
    assert result["final"] == pytest.approx(1.0, abs=1e-4)


def test_noise(tmp_path):
    result = run_case("noise", tmp_path)
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 500)
    assert result["density"] == pytest.approx(density, rel=1e-3)
    assert result["rms"] == pytest.approx(density * math.sqrt(1.09e6), rel=1e-3)
    assert result["spectrum_plot"] in result["plots"]


def test_errors_raise(tmp_path):
    result = run_case("errors", tmp_path)
    for key in ("missing_vector", "missing_in_plot", "bad_expression", "bad_analysis",
                "no_plot", "bad_command", "bad_device", "second_session"):
        assert result[key], key
    assert "one ngspice Session" in result["second_session"]
    assert "TSTART" in result["bad_analysis"]
    assert result["still_works"] == pytest.approx(0.0, abs=1e-12)


def test_recovered_singular_matrix_is_no_failure():
    recovered = ["Doing analysis at TEMP = 0.000000 and TNOM = 27.000000",
                 "Warning: singular matrix:  check node n.x1.nr1#i2",
                 "Note: Starting dynamic gmin stepping",
                 "Note: Dynamic gmin stepping completed",
                 "No. of Data Rows : 121"]
    assert ngspice.failed_lines(recovered) == []

    # the same warning with every stepping failed, or with nothing after it, is a failure
    failed = recovered[:3] + ["Warning: Dynamic gmin stepping failed",
                              "Note: Starting true gmin stepping",
                              "Warning: True gmin stepping failed",
                              "doAnalyses: iteration limit reached"]
    assert ngspice.failed_lines(failed) == [1, 6]
    assert ngspice.failed_lines(recovered[:2]) == [1]

    # a completed stepping does not excuse other errors
    assert ngspice.failed_lines(["Error: no such vector v(x)"] + recovered) == [0]
    assert ngspice.failed_lines(["Warning: singular matrix, timestep too small"] + recovered[2:4]) == [0]


@pytest.mark.parametrize("case,cause", [("syntax_error", "foo"),
                                        ("missing_model", "nosuchmodel")])
def test_bad_deck_raises(tmp_path, case, cause):
    error = run_case(case, tmp_path)["error"]
    assert error and cause in error


def test_kit_nmos_loads_osdi(tmp_path):
    result = run_case("kit_nmos", tmp_path)
    assert 5e-6 < result["drain"] < 100e-6
    assert abs(result["drain_off"]) < 1e-9


def test_ngspice_instrument(tmp_path):
    result = run_case("instrument", tmp_path)
    assert result["code"] == 20
    assert not result["pinned"]
    assert result["steps"] <= 13

    # first-order ratio at fc(20) = 1 MHz
    for f, real, imag in zip((10e3, 1e6, 2e6), result["ratio_real"], result["ratio_imag"]):
        expected = 1 / (1 + 1j * f / 1e6)
        assert complex(real, imag) == pytest.approx(expected, rel=1e-6)

    # plots are destroyed after each reading
    assert len(result["plots"]) <= 2


def test_operating_point_guess(tmp_path):
    for name in ("on", "off"):
        (tmp_path / name).mkdir()
    guessed = run_case("guess_on", tmp_path / "on")
    plain = run_case("guess_off", tmp_path / "off")

    # the guess is taken in test mode, the answer is the deck's own state
    held = float(guessed["nodeset"].split("v(a)=")[1].split()[0])
    assert held == pytest.approx(0.61, abs=0.05)
    assert guessed["a"] == pytest.approx(plain["a"], abs=1e-6)
    assert abs(held - guessed["a"]) > 0.02
    assert guessed["title"] == plain["title"] == "* guessed operating point"
    assert plain["nodeset"] == ""

    # a uic transient would start from the guess, so it is refused there
    assert "uic" in guessed["uic_refused"]
    assert plain["uic_refused"] is None
