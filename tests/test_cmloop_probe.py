import pytest

from benches.cmloop import open_flat_slaves

FLAT = """.subckt biquad_hq inp inm outp outm vbp vngm vcm vdd vss
X1 ng1 xcm1_sense vss vss sg13_lv_nmos w=2.6u l=8u
X2 vdd vbp ng1 vcm sg13_lv_pmos w=1u l=1u
X3 n1p ng1 xgin_slp vss sg13_lv_nmos w=3u l=2u
X4 ng1 ng1 vngm vngm sg13_lv_pmos w=2u l=0.5u
X5 ng2 vbp vdd vcm sg13_lv_pmos w=1u l=1u
X6 ng2 xcm2_sense vss vss sg13_lv_nmos w=2.6u l=8u
X7 xcm2_sense vbp vdd outp sg13_lv_pmos w=1u l=1u
X8 ng1 outp cap_cmim w=34u l=34u
.ends biquad_hq
"""


def test_slave_drivers_move_to_the_break():
    lines = open_flat_slaves(FLAT, "biquad_hq").splitlines()
    assert lines[0].endswith(" vss ng1 ng1_drv ng2 ng2_drv")
    assert lines[1].startswith("X1 ng1_drv xcm1_sense vss vss")
    assert lines[2].startswith("X2 vdd vbp ng1_drv vcm")
    assert lines[5].startswith("X5 ng2_drv vbp vdd vcm")
    assert lines[6].startswith("X6 ng2_drv xcm2_sense")

    # loads, the pseudo-resistor, the sense pair and the bridges stay on the load side
    for kept in (3, 4, 7, 8):
        assert lines[kept] == FLAT.splitlines()[kept]


def test_no_driver_found_fails():
    without = "\n".join(line for line in FLAT.splitlines() if not line.startswith(("X5", "X6")))
    with pytest.raises(RuntimeError, match="no slave driver"):
        open_flat_slaves(without, "biquad_hq")
    with pytest.raises(RuntimeError):
        open_flat_slaves(FLAT, "biquad_lq")


def test_both_sections_of_one_netlist_open_apart():
    text = FLAT.replace("biquad_hq", "biquad_lq") + FLAT
    opened = open_flat_slaves(open_flat_slaves(text, "biquad_lq"), "biquad_hq").splitlines()
    headers = [line for line in opened if line.startswith(".subckt")]
    assert all(line.endswith(" vss ng1 ng1_drv ng2 ng2_drv") for line in headers) and len(headers) == 2
    assert sum(line.startswith("X1 ng1_drv xcm1_sense") for line in opened) == 2
    assert sum(line.startswith("X8 ng1 outp") for line in opened) == 2
