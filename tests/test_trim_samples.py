import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim_samples  # noqa: E402


def write_runs(root, corner, samples):
    for number, (code, error) in enumerate(samples, start=1):
        folder = root / "spec" / "response" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            "code 31  a +0.0938 dB\n"
            f"trim_code = {code}\ntrim_error_db = 0.01\ntrim_pinned = 0\ntrim_out_of_range = 0\n"
            f"cutoff_error_pct = {error}\ncm_error_mv = 2.5\ntrim_pass = 1\n")
    return root


def test_codes_and_ends(tmp_path):
    runs = write_runs(tmp_path, "fast_hot", [(3, 0.5), (10, 2.0), (7, 1.0)])
    facts = trim_samples.summary(trim_samples.collect(runs, "fast_hot", 3))
    assert (facts["lowest"], facts["highest"]) == (3, 10)
    assert (facts["left_below"], facts["left_above"]) == (3, 21)
    assert facts["worst_cutoff_pct"] == 2.0
    assert facts["passed"] == 3


@pytest.mark.parametrize("order", [[(5, 3.5), (6, 0.2)], [(6, 0.2), (5, 3.5)]])
def test_worst_in_both_orders(tmp_path, order):
    runs = write_runs(tmp_path, "slow_cold", order)
    facts = trim_samples.summary(trim_samples.collect(runs, "slow_cold", 2))
    assert facts["worst_cutoff_pct"] == 3.5
    assert (facts["lowest"], facts["highest"]) == (5, 6)


def test_table_names_every_sample(tmp_path):
    runs = write_runs(tmp_path, "fast_hot", [(30, 0.5), (31, 1.0)])
    text = trim_samples.table(trim_samples.collect(runs, "fast_hot", 2), "fast_hot", "signoff sim x")
    assert "Codes 30 to 31, which leaves 30 below and 0 above" in text
    assert "| 2 | 31 | 1.00 | 2.5 | yes |" in text


def test_missing_sample_fails(tmp_path):
    runs = write_runs(tmp_path, "fast_hot", [(3, 0.5), (4, 0.5)])
    with pytest.raises(trim_samples.SampleError, match=r"missing \[3\]"):
        trim_samples.collect(runs, "fast_hot", 3)


def test_no_runs_fail(tmp_path):
    assert trim_samples.main([str(tmp_path), "--corner", "fast_hot", "--samples", "30",
                              "--command", "x", "-o", str(tmp_path / "t.md")]) == 1


@pytest.mark.parametrize("text", ["trim_code = 12\n",
                                  "trim_code = x1\ntrim_out_of_range = 0\ncutoff_error_pct = 1\n"
                                  "cm_error_mv = 1\ntrim_pass = 1\n",
                                  "trim_code = 32\ntrim_out_of_range = 0\ncutoff_error_pct = 1\n"
                                  "cm_error_mv = 1\ntrim_pass = 1\n",
                                  "trim_code = 2.5\ntrim_out_of_range = 0\ncutoff_error_pct = 1\n"
                                  "cm_error_mv = 1\ntrim_pass = 1\n", ""])
def test_garbled_log_fails(tmp_path, text):
    folder = tmp_path / "spec" / "response" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    with pytest.raises(trim_samples.SampleError):
        trim_samples.collect(tmp_path, "tt", 1)
