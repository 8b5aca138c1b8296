import pytest

from scripts import cap_units

TEXT = """.subckt biquad_hq a b
xgin a b cell
* UNITS, typed out by scripts/cap_units.py
xold a vss cap_cmim w=1u l=1u
* END OF UNITS
.ends biquad_hq
"""


def test_units_follow_the_table():
    lines = cap_units.rewrite(TEXT, "biquad_hq").splitlines()
    units = [line for line in lines if "cap_cmim" in line]
    assert "xold a vss cap_cmim w=1u l=1u" not in lines
    wanted = sum(count for *_, count in cap_units.SECTIONS["biquad_hq"]) + cap_units.DUMMIES["biquad_hq"]
    assert len(units) == wanted
    assert "xc1p1 n1p vss cap_cmim w=6.495u l=6.495u" in units
    assert "xb1m1 n1m ng1 cap_cmim w=6.495u l=6.495u" in units
    assert lines[0] == ".subckt biquad_hq a b" and lines[-1] == ".ends biquad_hq"


def test_p_and_m_counts_are_equal():
    for section, groups in cap_units.SECTIONS.items():
        counts = {}
        for prefix, top, bottom, count in groups:
            counts[(top[:-1], bottom)] = counts.get((top[:-1], bottom), []) + [count]
        assert all(len(pair) == 2 and pair[0] == pair[1] for pair in counts.values()), section


@pytest.mark.parametrize("text", [TEXT.replace("* END OF UNITS\n", ""),
                                  "* END OF UNITS\n* UNITS, typed out by scripts/cap_units.py\n"])
def test_markers_missing_or_reversed_fail(text):
    with pytest.raises(ValueError):
        cap_units.rewrite(text, "biquad_hq")


def test_committed_circuits_match_the_table():
    assert cap_units.main(["--check"]) == 0
