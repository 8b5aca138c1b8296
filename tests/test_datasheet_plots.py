import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from datasheet_plots import PlotError, read_curve, trimmed_code  # noqa: E402

CASES = Path(__file__).parent / "cases"


# CURVES

def test_curve_columns_by_name_not_position():
    curve = read_curve(CASES / "datasheet_response.csv", ["frequency_hz", "gain_db"])
    assert np.allclose(curve["frequency_hz"], [1e5, 1e6, 4e6])
    assert np.allclose(curve["gain_db"], [0, -3.01, -48])


def test_curve_missing_file_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        read_curve(tmp_path / "response.csv", ["frequency_hz"])


def test_curve_missing_column_fails():
    with pytest.raises(PlotError, match="no column"):
        read_curve(CASES / "datasheet_response.csv", ["frequency_hz", "density_v_per_rthz"])


def test_curve_garbled_line_fails():
    with pytest.raises(PlotError, match="line 3"):
        read_curve(CASES / "datasheet_garbled.csv", ["frequency_hz", "gain_db"])


# TRIM LOG

def test_trimmed_code_from_log():
    assert trimmed_code(CASES / "datasheet_trim.log") == 14


def test_trim_log_without_result_fails(tmp_path):
    log = tmp_path / "trim.log"
    log.write_text("code 14  a -2.9800 dB\n")
    with pytest.raises(PlotError, match="0 'trim code'"):
        trimmed_code(log)
    with pytest.raises(PlotError, match="missing"):
        trimmed_code(tmp_path / "none.log")


def test_curve_empty_field_is_a_point_not_taken():
    curve = read_curve(CASES / "datasheet_hd3.csv", ["amplitude_mvpp", "hd3_model_db", "hd3_transistor_db"])
    assert np.allclose(curve["amplitude_mvpp"], [50, 100])
    assert curve["hd3_model_db"][0] == -67.2 and np.isnan(curve["hd3_model_db"][1])
    assert np.isnan(curve["hd3_transistor_db"][0]) and curve["hd3_transistor_db"][1] == -51.1
