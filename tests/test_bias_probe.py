import pytest

from benches import bias

FLAT = """* bias_core, extracted by Magic
.subckt bias_core iref vdd vss
X0 xdac_x vdd xdac_d34 vss sg13_lv_nmos w=8.5u l=0.5u
X1 xdac_d34 vdd xdac_x vss sg13_lv_nmos w=8.5u l=0.5u
X2 xdac_x vdd xdac_d34 vss sg13_lv_nmos w=8.5u l=0.5u
X3 xdac_x vdd xdac_d34 vss sg13_lv_nmos w=8.5u l=0.5u
X4 xdac_x code0 xdac_d0 vss sg13_lv_nmos w=0.5u l=0.5u
X5 xdac_x code1 xdac_d1 vss sg13_lv_nmos w=1u l=0.5u
X6 xdac_x code2 xdac_d2 vss sg13_lv_nmos w=2u l=0.5u
X7 xdac_x code3 xdac_d3 vss sg13_lv_nmos w=4u l=0.5u
X8 xdac_x code4 xdac_d4 vss sg13_lv_nmos w=4u l=0.5u
X9 xdac_d4 code4 xdac_x vss sg13_lv_nmos w=4u l=0.5u
X10 xdac_x xdac_gn vss vss sg13_lv_nmos w=5u l=16u
X11 xdac_x vbp vdd xdac_wa sg13_lv_pmos w=4.69u l=0.5u
X12 xdac_wa vdd xdac_ddv vss sg13_lv_nmos w=4.5u l=0.5u
X13 xdac_q vdd xdac_dq vss sg13_lv_nmos w=4.5u l=0.5u
.ends bias_core
"""


def test_switches_split_by_terminals():
    text = bias.split_switches(FLAT.replace("w=8.5u", "w=4.25u"))
    lines = text.splitlines()
    assert "X0 xdac_x_dac vdd xdac_d34 vss sg13_lv_nmos w=4.25u l=0.5u" in lines
    assert "X1 xdac_d34 vdd xdac_x_dac vss sg13_lv_nmos w=4.25u l=0.5u" in lines
    assert "X10 xdac_x xdac_gn vss vss sg13_lv_nmos w=5u l=16u" in lines  # the B mirror stays
    assert "X11 xdac_x vbp vdd xdac_wa sg13_lv_pmos w=4.69u l=0.5u" in lines
    assert "X12 xdac_wa_dv vdd xdac_ddv vss sg13_lv_nmos w=4.5u l=0.5u" in lines
    assert "X13 xdac_q vdd xdac_dq vss sg13_lv_nmos w=4.5u l=0.5u" in lines
    assert lines.index("vsense_dac xdac_x xdac_x_dac dc 0") < lines.index(".ends bias_core")
    assert "vsense_dv xdac_wa xdac_wa_dv dc 0" in lines


def test_switch_width_must_be_the_schematic_one():
    # twice the fixed branch's switch: a unit drawn twice over
    with pytest.raises(RuntimeError, match="dac switches"):
        bias.split_switches(FLAT)


def test_missing_dv_switch_fails():
    text = FLAT.replace("w=8.5u", "w=4.25u").replace("X12 xdac_wa", "X12 xdac_wz")
    with pytest.raises(RuntimeError, match="dv switches"):
        bias.split_switches(text)


def test_missing_cell_fails():
    with pytest.raises(RuntimeError, match="no bias_core"):
        bias.split_switches(FLAT.replace("bias_core", "bias_other"))


def test_probe_cell_has_no_mismatch():
    lines = bias.probe_cell()
    assert lines[0].startswith(".subckt gm_cell_probe inp inm outp outm ng vbp vdd vss")
    devices = [line for line in lines if " sg13_lv_" in line]
    assert len(devices) == 6 and all(line.endswith("mm_ok=0") for line in devices)


def corner_with(tmp_path, text):
    from bukaf.bench import Corner
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    return Corner("tt", 0.6, 27.0, 1.2, tmp_path, netlist, netlist)


def test_flat_and_schematic_cores(tmp_path):
    assert bias.is_flat(corner_with(tmp_path, FLAT))
    hierarchical = ".subckt bias_core iref vdd vss\nxdac iref vdd vss bias_dac\n.ends bias_core\n"
    assert not bias.is_flat(corner_with(tmp_path, hierarchical))
    assert not bias.is_flat(corner_with(tmp_path, ".subckt other a\n.ends other\n"))


def test_schematic_core_is_read_by_device_names(tmp_path):
    corner = corner_with(tmp_path, ".subckt other a\n.ends other\n")
    same, dac, dv = bias.switch_probes(corner, "xdut.xbias")
    assert same is corner
    assert dac[0] == "@n.xdut.xbias.xdac.xms34.nsg13_lv_nmos[ids]" and len(dac) == 6
    assert dv == "@n.xdut.xbias.xdac.xmsdv.nsg13_lv_nmos[ids]"


def test_flat_core_is_read_by_sense_sources(tmp_path):
    corner = corner_with(tmp_path, FLAT.replace("w=8.5u", "w=4.25u"))
    probed, dac, dv = bias.switch_probes(corner, "xdut")
    assert probed.netlist == tmp_path / "netlist_probe.spice"
    assert "vsense_dac xdac_x xdac_x_dac dc 0" in probed.netlist.read_text()
    assert (dac, dv) == (["i(v.xdut.vsense_dac)"], "i(v.xdut.vsense_dv)")
