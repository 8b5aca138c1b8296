import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import well_loads  # noqa: E402

NETLIST = """* cell
.subckt cell a b vss
X1 a g vss vss sg13_lv_nmos w=1u l=1u
X2 b g vdd b sg13_lv_pmos w=1u l=1u
Cw0 a b 1e-16
.ends cell
"""


def write(path, text):
    path.write_text(text)
    return path


def test_capacitance_of_a_well():
    # 10 um x 4 um: 40 um2 of area and 28 um of sidewall
    assert well_loads.well_capacitance(10, 4) == pytest.approx(40 * 70.13e-18 + 28 * 471.3e-18)
    assert well_loads.well_capacitance(4, 10) == pytest.approx(well_loads.well_capacitance(10, 4))
    for width, height in ((0, 4), (4, -1)):
        with pytest.raises(ValueError):
            well_loads.well_capacitance(width, height)


def test_wells_of_one_net_add_up(tmp_path):
    wells = write(tmp_path / "w.csv", "net,x0,y0,x1,y1\nb,0,0,10,4\nb,20,0,30,4\na,0,10,2,12\n")
    loads = well_loads.read_wells(wells)
    assert loads["b"] == pytest.approx(2 * well_loads.well_capacitance(10, 4))
    assert loads["a"] == pytest.approx(4 * 70.13e-18 + 8 * 471.3e-18)

    text = well_loads.add_loads(NETLIST, loads, "cell")
    lines = text.splitlines()
    assert lines[-1] == ".ends cell"
    added = [line.split() for line in lines if line.startswith("Cwell_")]
    assert [words[:3] for words in added] == [["Cwell_a", "a", "vss"], ["Cwell_b", "b", "vss"]]
    assert float(added[1][3]) == pytest.approx(loads["b"], rel=1e-5)
    assert "Cw0 a b 1e-16" in lines


@pytest.mark.parametrize("text", ["", "net,x0,y0\nb,0,0\n", "net,x0,y0,x1,y1\n",
                                  "net,x0,y0,x1,y1\nb,0,0,x,4\n", "net,x0,y0,x1,y1\n,0,0,1,1\n",
                                  "net,x0,y0,x1,y1\nb,0,0,1\n", "net,x0,y0,x1,y1\nb,0,0,nan,1\n"])
def test_garbled_wells_fail(tmp_path, text):
    with pytest.raises(ValueError):
        well_loads.read_wells(write(tmp_path / "w.csv", text))


def test_unknown_net_or_cell_fails():
    with pytest.raises(ValueError, match="nope"):
        well_loads.add_loads(NETLIST, {"nope": 1e-15}, "cell")
    with pytest.raises(ValueError, match="subcircuits other"):
        well_loads.add_loads(NETLIST, {"a": 1e-15}, "other")
    with pytest.raises(ValueError, match=".ends"):
        well_loads.add_loads(NETLIST.replace(".ends cell", ""), {"a": 1e-15}, "cell")


def test_command_line(tmp_path):
    script = Path(well_loads.__file__)
    netlist = write(tmp_path / "cell.spice", NETLIST)
    wells = write(tmp_path / "w.csv", "net,x0,y0,x1,y1\na,0,0,10,4\n")
    output = tmp_path / "out" / "cell.spice"
    done = subprocess.run([sys.executable, script, netlist, wells, "--cell", "cell", "-o", output],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "Cwell_a a vss" in output.read_text()

    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", wells, "--cell", "cell",
                              "-o", tmp_path / "x.spice"], capture_output=True, text=True)
    assert missing.returncode == 1 and "well loads:" in missing.stderr
    assert not (tmp_path / "x.spice").exists()
