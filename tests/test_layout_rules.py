import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scripts import layout_rules

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"

# KIT LAYERS (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e",
         "M5.f", "TM2.bR"]


def draw(folder, shapes, tops=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / "case.gds"
    layout.write(str(path))
    return path


def counts(path):
    return {rule: len(boxes) for rule, boxes in layout_rules.check(path).items()}


def only(found):
    return {rule: found.get(rule, 0) for rule in RULES}


# LATCH-UP
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))]

LATCHUP_CASES = {
    "n+ 19 um from tie": (TIE + [(ACTIV, (20, 0, 21, 1))], 0),
    "n+ 21 um from tie": (TIE + [(ACTIV, (22, 0, 23, 1))], 1),
    "n+ corner 14 um off both tie edges": (TIE + [(ACTIV, (14, 14, 15, 15))], 0),
    "n+ corner 15 um off both tie edges": (TIE + [(ACTIV, (16, 16, 17, 17))], 1),
    "n+ corner 20.6 um off the tie corner, inside the octagon": (TIE + [(ACTIV, (18, 10, 19, 11))],
                                                                 0),
    "n+ 21 um away in nwell": (TIE + [(ACTIV, (22, 0, 23, 1)), (NWELL, (21, -1, 24, 2))], 0),
    "n+ 21 um away under nsd block": (TIE + [(ACTIV, (22, 0, 23, 1)),
                                             (NSD_BLOCK, (21.5, -0.5, 23.5, 1.5))], 0),
    "tie in nwell does not count": (TIE + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (6, 0, 7, 1))], 1),
}


@pytest.mark.parametrize("case", LATCHUP_CASES)
def test_latchup(tmp_path, case):
    shapes, expected = LATCHUP_CASES[case]
    assert counts(draw(tmp_path, shapes)) == only({"LU.b": expected})


def test_latchup_flags_the_far_part_of_a_long_n_area(tmp_path):
    found = layout_rules.check(draw(tmp_path, TIE + [(ACTIV, (2, 0, 62, 1))]))
    assert [box.left for box in found["LU.b"]] == [pytest.approx(21.0)]
    assert found["LU.b"][0].right == pytest.approx(62.0)


# WIDE-LINE SPACE
def pair(layer, width, space, run, neighbour, length):
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 0, width + space + neighbour, run))]


def space_cases():
    # rule, layer, line width, space, run (each above and below its limit), neighbour, length
    limits = [("M1.e", METAL[1], (0.32, 0.28), (0.21, 0.23), (1.2, 0.9), 0.2, 3.0),
              ("M1.f", METAL[1], (10.5, 9.5), (0.55, 0.65), (10.5, 9.5), 1.0, 12.0),
              ("M3.f", METAL[3], (10.5, 9.5), (0.55, 0.65), (10.5, 9.5), 1.0, 12.0),
              ("TM2.bR", TOPMETAL2, (6.0, 4.5), (4.8, 5.2), (52.0, 48.0), 2.0, 60.0)]
    limits += [(f"M{number}.e", METAL[number], (0.41, 0.37), (0.23, 0.25), (1.2, 0.9), 0.2, 3.0)
               for number in range(2, 6)]

    cases = []
    for rule, layer, (wide, narrow), (close, far), (long, short), neighbour, length in limits:
        for label, shape, expected in [("violates", (wide, close, long), 1),
                                       ("narrow line", (narrow, close, long), 0),
                                       ("wide space", (wide, far, long), 0),
                                       ("short run", (wide, close, short), 0)]:
            shapes = pair(layer, *shape, neighbour, length)
            cases.append(pytest.param(shapes, {rule: expected}, id=f"{rule} {label}"))
    return cases


@pytest.mark.parametrize("shapes, expected", space_cases())
def test_wide_space_limits(tmp_path, shapes, expected):
    assert counts(draw(tmp_path, shapes)) == only(expected)


def test_two_wide_lines(tmp_path):
    # both lines wide: the kit deck's shielded check alone reports nothing here
    shapes = [(METAL[1], (0, 0, 0.32, 2)), (METAL[1], (0.53, 0, 0.85, 2))]
    assert counts(draw(tmp_path, shapes)) == only({"M1.e": 1})


def test_notch_of_a_wide_shape(tmp_path):
    shapes = [(METAL[2], (0, 0, 0.41, 2)), (METAL[2], (0, 0, 1.0, 0.41)),
              (METAL[2], (0.64, 0, 1.0, 2))]
    assert counts(draw(tmp_path, shapes)) == only({"M2.e": 1})


def test_neighbour_that_widens(tmp_path):
    # the 1.2 um run is split between a wide and a narrow part of the neighbour
    shapes = [(METAL[2], (0, 0, 0.41, 3)), (METAL[2], (0.64, 0, 1.05, 0.6)),
              (METAL[2], (0.64, 0.6, 0.84, 1.2))]
    assert counts(draw(tmp_path, shapes)) == only({"M2.e": 1})


def test_neighbours_on_both_sides(tmp_path):
    shapes = [(METAL[1], (0, 0, 0.32, 2)), (METAL[1], (0.53, 0, 0.73, 2)),
              (METAL[1], (-0.41, 0, -0.21, 2))]
    assert counts(draw(tmp_path, shapes)) == only({"M1.e": 2})


def test_wide_topmetal2_over_inductor_is_exempt(tmp_path):
    shapes = pair(TOPMETAL2, 6.0, 4.8, 52.0, 2.0, 60.0) + [(IND, (-1, -1, 7, 61))]
    assert counts(draw(tmp_path, shapes)) == only({})


# FAILURES
def test_missing_gds(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout_rules.check(tmp_path / "none.gds")


@pytest.mark.parametrize("damage", ["not a stream", "truncated"])
def test_garbled_gds(tmp_path, damage):
    path = draw(tmp_path, pair(METAL[1], 0.32, 0.21, 1.2, 0.2, 3.0))
    data = path.read_bytes()
    path.write_bytes(bytes(range(256)) * 8 if damage == "not a stream" else data[:len(data) // 2])
    with pytest.raises(Exception):
        layout_rules.check(path)


def test_missing_top_cell(tmp_path):
    path = draw(tmp_path, TIE)
    with pytest.raises(ValueError):
        layout_rules.check(path, top="bukaf_hq")

    with pytest.raises(ValueError):
        layout_rules.check(draw(tmp_path, TIE, tops=("A", "B")))
    assert not any(layout_rules.check(draw(tmp_path, TIE, tops=("A", "B")), top="B").values())

    with pytest.raises(ValueError):
        layout_rules.check(draw(tmp_path, [], tops=()))


# COMMAND LINE
def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_line(tmp_path):
    clean = run(draw(tmp_path, pair(METAL[1], 0.32, 0.23, 1.2, 0.2, 3.0)))
    assert clean.returncode == 0
    assert [line.split() for line in clean.stdout.splitlines()] == [[rule, "0"] for rule in RULES]

    failing = run(draw(tmp_path, pair(METAL[1], 0.32, 0.21, 1.2, 0.2, 3.0)))
    assert failing.returncode == 1
    lines = {line.split()[0]: line.split()[1:] for line in failing.stdout.splitlines()}
    assert lines["M1.e"] == ["1", "(0.320,0.000;0.530,1.266)"]
    assert all(lines[rule] == ["0"] for rule in RULES if rule != "M1.e")

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    for arguments in [(tmp_path / "none.gds",), (garbled,), (tmp_path / "case.gds", "--top", "X")]:
        broken = run(*arguments)
        assert broken.returncode == 2
        assert broken.stdout == "" and "cannot check" in broken.stderr
