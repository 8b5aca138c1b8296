import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import lock_sigma  # noqa: E402
from trim_samples import SampleError  # noqa: E402


def write_runs(root, corner, samples):
    for number, (low, high) in enumerate(samples, start=1):
        folder = root / "spec" / "bias" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            "worst gmb point: code0_0.55V_0C\n"
            f"gmb_code0_us = {low}\nratio_code0 = 3.78\ngmb_code31_us = {high}\nratio_code31 = 7.23\n"
            "gmb_drift_pct = 1.1\nratio_drift_pct = 0.24\n")
    return root


def spreads(root, corner, count):
    return lock_sigma.spread(lock_sigma.collect(root, corner, count, "bias", lock_sigma.FIGURES))


def test_known_spread(tmp_path):
    found = spreads(write_runs(tmp_path, "tt", [(20.0, 40.0), (24.0, 44.0), (22.0, 42.0)]), "tt", 3)
    mean, sigma, relative = found[0]
    assert mean == pytest.approx(22.0)
    assert sigma == pytest.approx(2.0)
    assert relative == pytest.approx(100 * 2.0 / 22.0)
    assert found[31][1] == pytest.approx(2.0)
    assert found[31][2] == pytest.approx(100 * 2.0 / 42.0)


def test_codes_not_swapped(tmp_path):
    found = spreads(write_runs(tmp_path, "tt", [(20.0, 40.0), (20.0, 48.0)]), "tt", 2)
    assert found[0][1] == 0.0
    assert found[31][1] == pytest.approx(math.sqrt(32.0))


def test_table(tmp_path):
    found = spreads(write_runs(tmp_path, "slow_cold", [(20.0, 40.0), (24.0, 44.0)]), "slow_cold", 2)
    text = lock_sigma.table({"slow_cold": found}, 2, "signoff sim x")
    assert "| slow_cold | 0 | 22.000 | 2.828 | 12.86 |" in text
    assert "over 2 fixed-seed" in text


def test_one_sample_fails(tmp_path):
    with pytest.raises(SampleError, match="two samples"):
        spreads(write_runs(tmp_path, "tt", [(20.0, 40.0)]), "tt", 1)


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, "tt", [(20.0, 40.0), (21.0, 41.0)])
    with pytest.raises(SampleError, match=r"missing \[3\]"):
        spreads(tmp_path, "tt", 3)


@pytest.mark.parametrize("text", ["gmb_code0_us = 20\n", "gmb_code0_us = x\ngmb_code31_us = 40\n", ""])
def test_garbled_log_fails(tmp_path, text):
    folder = tmp_path / "spec" / "bias" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    with pytest.raises(SampleError):
        lock_sigma.collect(tmp_path, "tt", 1, "bias", lock_sigma.FIGURES)


def test_no_runs_fail(tmp_path):
    assert lock_sigma.main([str(tmp_path), "--corners", "tt", "--samples", "20", "--command", "x",
                            "-o", str(tmp_path / "t.md")]) == 1
