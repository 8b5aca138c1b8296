import math
import subprocess
import sys
from pathlib import Path

import pytest

from bukaf import tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
LINEAR = CASES / 'tables'
LOOKUP = dict(corner='tt', temp=27, directory=LINEAR)


def slope(l, vfb):
    """ID/(W/L) per volt of |VGS| in the hand-made table."""
    return 1e-6 * (1 + 2 * (l / 1e-6 - 1) + 10 * (vfb - 0.25))


# HAND-MADE TABLE

def test_density_on_grid_curve():
    # gm/ID = 30 - 50 |VGS|, so gm/ID = 22 sits at 0.16 V
    assert tables.density_at('pmos', l=1e-6, vfb=0.25, gm_id=22, **LOOKUP) == \
        pytest.approx(0.16 * slope(1e-6, 0.25), rel=1e-12)
    assert tables.density_at('pmos', l=2e-6, vfb=0.35, gm_id=22, **LOOKUP) == \
        pytest.approx(0.16 * slope(2e-6, 0.35), rel=1e-12)


@pytest.mark.parametrize('l, vfb', [(1.25e-6, 0.33), (1.75e-6, 0.27), (1.5e-6, 0.25), (1e-6, 0.30)])
def test_density_between_curves(l, vfb):
    # gmb/ID = 10 - 15 |VGS|, so gmb/ID = 7.75 sits at 0.15 V on every curve
    assert tables.density_at('pmos', l=l, vfb=vfb, gmb_id=7.75, **LOOKUP) == \
        pytest.approx(0.15 * slope(l, vfb), rel=1e-12)


def test_low_current_tail_is_ignored():
    # The 0 V rows bend gm/ID back down to 20 /V, which must not be matched
    assert tables.quantity_at('pmos', 'vgs', l=2e-6, vfb=0.25, gm_id=20, **LOOKUP) == \
        pytest.approx(0.2, rel=1e-12)
    assert tables.peak_at('pmos', 'gm_id', l=1e-6, vfb=0.25, **LOOKUP) == pytest.approx(25)


def test_other_quantity_at_gm_id():
    # cgg = 1e-14 + 1e-13 |VGS| L/um, at 0.2 V
    assert tables.quantity_at('pmos', 'cgg', l=1.5e-6, vfb=0.30, gm_id=20, **LOOKUP) == \
        pytest.approx(4e-14, rel=1e-12)


def test_gmb_id_at_density():
    assert tables.gmb_id_at('pmos', l=2e-6, vfb=0.35, id_per_wl=1.4e-6, **LOOKUP) == \
        pytest.approx(10 - 15 * 0.35, rel=1e-12)
    assert tables.gmb_id_at('pmos', l=1e-6, vfb=0.35, id_per_wl=0.5e-6, **LOOKUP) == \
        pytest.approx(10 - 15 * 0.25, rel=1e-12)
    # Halfway in L the per-curve values are averaged: 2.5 at L = 1 um, 6.25 at L = 2 um
    assert tables.gmb_id_at('pmos', l=1.5e-6, vfb=0.35, id_per_wl=1e-6, **LOOKUP) == \
        pytest.approx(4.375, rel=1e-12)


@pytest.mark.parametrize('arguments', [
    dict(l=1e-6, vfb=0.25, gm_id=26),
    dict(l=1e-6, vfb=0.25, gm_id=4),
    dict(l=3e-6, vfb=0.25, gm_id=20),
    dict(l=1e-6, vfb=0.20, gm_id=20),
    dict(l=1e-6, vfb=0.25, gm_id=20, gmb_id=7),
])
def test_lookup_out_of_range(arguments):
    with pytest.raises(ValueError):
        tables.density_at('pmos', **arguments, **LOOKUP)


def test_unknown_quantity():
    with pytest.raises(tables.TableError):
        tables.quantity_at('pmos', 'cdb', l=1e-6, vfb=0.25, gm_id=20, **LOOKUP)


# BAD TABLES

def test_missing_table():
    with pytest.raises(FileNotFoundError):
        tables.density_at('pmos', corner='ss', temp=27, l=1e-6, vfb=0.25, gm_id=20,
                          directory=LINEAR)


def test_garbled_table():
    with pytest.raises(tables.TableError, match='not a number'):
        tables.load_table(CASES / 'tables_garbled' / 'pmos_tt_27.csv')


def test_missing_column(tmp_path):
    lines = (LINEAR / 'pmos_tt_27.csv').read_text().splitlines()
    cut = [','.join(line.split(',')[:5] + line.split(',')[6:]) if not line.startswith('#') else line
           for line in lines]
    (tmp_path / 'pmos_tt_27.csv').write_text('\n'.join(cut) + '\n')
    with pytest.raises(tables.TableError, match='gmb_id'):
        tables.load_table(tmp_path / 'pmos_tt_27.csv')


@pytest.mark.parametrize('text', ['nan', 'inf', ''])
def test_non_finite_value(tmp_path, text):
    lines = (LINEAR / 'pmos_tt_27.csv').read_text().splitlines()
    fields = lines[4].split(',')
    fields[3] = text
    lines[4] = ','.join(fields)
    (tmp_path / 'pmos_tt_27.csv').write_text('\n'.join(lines) + '\n')
    with pytest.raises(tables.TableError):
        tables.load_table(tmp_path / 'pmos_tt_27.csv')


def test_ragged_row(tmp_path):
    lines = (LINEAR / 'pmos_tt_27.csv').read_text().splitlines()
    lines[6] += ',1.0'
    (tmp_path / 'pmos_tt_27.csv').write_text('\n'.join(lines) + '\n')
    with pytest.raises(tables.TableError, match='fields'):
        tables.load_table(tmp_path / 'pmos_tt_27.csv')


# KIT TABLES

@pytest.fixture(scope='module')
def kit_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp('tables')
    subprocess.run([sys.executable, str(ROOT / 'scripts' / 'gmid_tables.py'),
                    '--corner', 'tt', '--temp', '27', '--tables', str(folder), '--no-plots'],
                   check=True)
    return folder


def test_nmos_weak_inversion_slope(kit_tables):
    table = tables.get_table('nmos', 'tt', 27, kit_tables)
    for length in table.lengths:
        curve = table.curve(length, 0.0)
        weak = (curve['ic'] < 0.01) & (curve['vgs'] >= 0)
        assert weak.sum() > 20
        normalised = curve['gm_ut_id'][weak]
        assert normalised.min() > 1 / 1.6
        assert normalised.max() < 1 / 1.1


def test_pmos_bulk_to_gate_ratio(kit_tables):
    for length in (0.5e-6, 1e-6, 2e-6, 4e-6):
        for gmb_id in (3.0, 5.0, 7.0):
            gm_id = tables.quantity_at('pmos', 'gm_id', corner='tt', temp=27, l=length, vfb=0.30,
                                       gmb_id=gmb_id, directory=kit_tables)
            assert 0.1 * gm_id < gmb_id < 0.5 * gm_id


def test_kit_table_notes(kit_tables):
    notes = tables.get_table('pmos', 'tt', 27, kit_tables).notes
    assert any('n-well to substrate capacitance is not in the model' in note for note in notes)
    assert not math.isnan(tables.peak_at('pmos', 'gmb_id', corner='tt', temp=27, l=1e-6,
                                         vfb=0.30, directory=kit_tables))
