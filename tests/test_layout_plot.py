import subprocess
import sys
from pathlib import Path

import pytest

from scripts import layout_plot

ROOT = Path(__file__).resolve().parents[1]


def test_image_keeps_the_cell_aspect():
    assert layout_plot.image_size(199.3, 351.7, 900) == (510, 900)
    assert layout_plot.image_size(351.7, 199.3, 900) == (1588, 900)


@pytest.mark.parametrize("size", [(0, 10, 900), (10, -1, 900), (10, 10, 0)])
def test_empty_sizes_fail(size):
    with pytest.raises(ValueError):
        layout_plot.image_size(*size)


def test_missing_gds_fails(tmp_path):
    run = subprocess.run([sys.executable, "scripts/layout_plot.py", str(tmp_path / "none.gds"),
                          "-o", str(tmp_path / "none.png")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no GDS" in run.stderr
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    run = subprocess.run([sys.executable, "scripts/layout_plot.py", str(gds), "-o", str(tmp_path / "g.png")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "g.png").exists()
