import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import parallel_devices  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core a b vss
Cw0 a b 1e-15
X0 a g vss vss sg13_lv_nmos ad=1p as=3p pd=2u ps=6u w=2u l=16u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=5p as=1p pd=10u ps=2u w=2u l=16u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=1p as=1p pd=2u ps=2u w=2u l=16u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=1p as=1p pd=2u ps=2u w=2u l=16u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=1p as=1p pd=2u ps=2u w=4u l=16u pre_layout=0
X5 a h vss vss sg13_lv_nmos ad=1p as=1p pd=2u ps=2u w=2u l=16u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=1p as=1p pd=2u ps=2u w=2u l=16u pre_layout=0
X7 a b vss rppd l=10u w=0.5u
.ends core
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        device = parallel_devices.parse(line)
        if device:
            found[device[0]] = device[1:]
    return found


def test_parallel_units_merge_with_their_sums():
    found = devices(parallel_devices.merge(NETLIST, "core"))
    drain, gate, source, bulk, model, params = found["X0"]
    assert (drain, gate, source, bulk, model) == ("a", "g", "vss", "vss", "sg13_lv_nmos")
    assert params["m"] == "3"
    # X1 is X0 with drain and source exchanged, so its as and ps go with the others' ad and pd;
    # without the exchange ad would read (1 + 5 + 1) / 3 pF
    assert parallel_devices.number(params["ad"]) == pytest.approx(1e-12)
    assert parallel_devices.number(params["as"]) == pytest.approx(3e-12)
    assert parallel_devices.number(params["pd"]) == pytest.approx(2e-6)
    assert parallel_devices.number(params["ps"]) == pytest.approx(6e-6)


def test_other_nets_and_sizes_stay_apart():
    found = devices(parallel_devices.merge(NETLIST, "core"))
    assert set(found) == {"X0", "X3", "X4", "X5"}
    assert found["X3"][5]["m"] == "1"
    assert found["X4"][5]["w"] == "4u"
    assert found["X5"][1] == "h"


def test_other_lines_kept():
    text = parallel_devices.merge(NETLIST, "core")
    assert "X7 a b vss rppd l=10u w=0.5u" in text.splitlines()
    assert "Cw0 a b 1e-15" in text.splitlines()
    assert text.splitlines()[-1] == ".ends core"


def test_counts_of_m_add():
    text = NETLIST.replace("X2 a g vss vss sg13_lv_nmos ad=1p", "X2 a g vss vss sg13_lv_nmos m=4 ad=1p")
    found = devices(parallel_devices.merge(text, "core"))
    assert found["X0"][5]["m"] == "6"


@pytest.mark.parametrize("old, new", [("ad=1p as=3p", "ad=1p as=3p junk"), ("w=4u ", ""),
                                      ("ad=5p", "ad=5x"), ("X5 a h vss vss sg13_lv_nmos", "X5 a h vss vss sg13_lv_nmos m=1.5")])
def test_garbled_device_fails(old, new):
    with pytest.raises(ValueError):
        parallel_devices.merge(NETLIST.replace(old, new), "core")


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    assert parallel_devices.main([str(path), "--cell", "other", "-o", str(tmp_path / "o.spice")]) == 1
    assert parallel_devices.main([str(tmp_path / "none.spice"), "--cell", "core",
                                  "-o", str(tmp_path / "o.spice")]) == 1
