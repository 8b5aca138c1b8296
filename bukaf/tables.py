import csv
import math
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLE_DIR = Path(__file__).resolve().parents[1] / 'build' / 'tables'
REQUIRED = ('l', 'vfb', 'vgs', 'id_wl', 'gm_id', 'gmb_id')
DEVICES = ('nmos', 'pmos')

# Keys that fall as the current density rises, and the sweep variables that rise with it
FALLING = ('gm_id', 'gmb_id', 'gm_ut_id')
RISING = ('id_wl', 'id_w', 'id', 'vgs', 'ic')


class TableError(ValueError):
    pass


class Table:
    def __init__(self, path, columns, notes):
        self.path = Path(path)
        self.columns = columns
        self.notes = notes
        self.lengths = np.unique(columns['l'])
        self.biases = np.unique(columns['vfb'])

    def column(self, name):
        if name not in self.columns:
            raise TableError(f'{self.path}: no column {name!r}')
        return self.columns[name]

    def curve(self, length, vfb):
        """Rows of one (L, forward bias) pair, in order of rising |VGS|."""
        mask = np.isclose(self.columns['l'], length, rtol=1e-6, atol=0) & \
            np.isclose(self.columns['vfb'], vfb, rtol=0, atol=1e-6)
        if not mask.any():
            raise TableError(f'{self.path}: no curve at L = {length:g} m, vfb = {vfb:g} V')
        order = np.argsort(self.columns['vgs'][mask], kind='stable')
        return {name: values[mask][order] for name, values in self.columns.items()}

    def branch(self, length, vfb, key):
        """The monotonic tail of a curve that ends at the highest current.

        Weak inversion is flat and leakage bends the low-current end, so the
        lookup only uses the run from the strong-inversion end back to the first
        turn of the key.
        """
        if key not in FALLING and key not in RISING:
            raise TableError(f'{key!r} cannot be used as a lookup key')
        self.column(key)
        curve = self.curve(length, vfb)
        values = curve[key]
        sign = -1 if key in FALLING else 1
        step = sign * np.diff(values)
        start = len(values) - 1
        while start > 0 and step[start - 1] > 0:
            start -= 1
        if start == len(values) - 1:
            raise TableError(f'{self.path}: {key} is not monotonic at L = {length:g} m')
        return {name: column[start:] for name, column in curve.items()}


def _number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f'{path}:{line}: {text!r} is not a number') from None
    if not math.isfinite(value):
        raise TableError(f'{path}:{line}: {text!r} is not a finite number')
    return value


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f'no table at {path} (run make tables)')
    notes = []
    header = None
    rows = []
    with path.open(newline='') as handle:
        for line, fields in enumerate(csv.reader(handle), start=1):
            if not fields or not ''.join(fields).strip():
                continue
            if fields[0].lstrip().startswith('#'):
                notes.append(','.join(fields))
                continue
            if header is None:
                header = [name.strip() for name in fields]
                continue
            if len(fields) != len(header):
                raise TableError(f'{path}:{line}: {len(fields)} fields, header has {len(header)}')
            rows.append([_number(field, path, line) for field in fields])

    if header is None or not rows:
        raise TableError(f'{path}: no header or no data')
    missing = [name for name in REQUIRED if name not in header]
    if missing:
        raise TableError(f'{path}: missing columns {", ".join(missing)}')
    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(header)}
    return Table(path, columns, notes)


def table_path(device, corner, temp, directory=None):
    if device not in DEVICES:
        raise ValueError(f'unknown device {device!r}')
    return Path(directory or TABLE_DIR) / f'{device}_{corner}_{int(temp)}.csv'


@lru_cache(maxsize=64)
def _cached(path, stamp):
    return load_table(path)


def get_table(device, corner, temp, directory=None):
    path = table_path(device, corner, temp, directory)
    if not path.is_file():
        raise FileNotFoundError(f'no table at {path} (run make tables)')
    return _cached(path, path.stat().st_mtime_ns)


def _bracket(grid, value, name):
    """Grid neighbours and weights for linear interpolation, no extrapolation."""
    for point in grid:
        if math.isclose(point, value, rel_tol=1e-6, abs_tol=1e-9):
            return [(point, 1.0)]
    if value < grid[0] or value > grid[-1]:
        raise ValueError(f'{name} = {value:g} is outside the table ({grid[0]:g} to {grid[-1]:g})')
    upper = int(np.searchsorted(grid, value))
    low, high = grid[upper - 1], grid[upper]
    weight = (value - low) / (high - low)
    return [(low, 1.0 - weight), (high, weight)]


def _on_curve(table, length, vfb, key, value, quantity):
    branch = table.branch(length, vfb, key)
    x = branch[key]
    y = branch[quantity]
    if key in FALLING:
        x, y = x[::-1], y[::-1]
    if value < x[0] or value > x[-1]:
        raise ValueError(f'{key} = {value:g} is outside {x[0]:g} to {x[-1]:g} '
                         f'at L = {length:g} m, vfb = {vfb:g} V ({table.path.name})')
    return float(np.interp(value, x, y))


def quantity_at(device, quantity, *, corner, temp, l, vfb=0.0, gm_id=None, gmb_id=None,
                id_per_wl=None, vgs=None, ic=None, directory=None):
    """A table column at one gm/ID, gmb/ID, ID/(W/L), |VGS| or IC, interpolated in L and vfb."""
    given = {'gm_id': gm_id, 'gmb_id': gmb_id, 'id_wl': id_per_wl, 'vgs': vgs, 'ic': ic}
    given = {key: value for key, value in given.items() if value is not None}
    if len(given) != 1:
        raise ValueError('give exactly one of gm_id, gmb_id, id_per_wl, vgs and ic')
    (key, value), = given.items()

    table = get_table(device, corner, temp, directory)
    table.column(quantity)
    result = 0.0
    for length, length_weight in _bracket(table.lengths, l, 'l'):
        for bias, bias_weight in _bracket(table.biases, vfb, 'vfb'):
            result += length_weight * bias_weight * _on_curve(table, length, bias, key, value, quantity)
    return result


def density_at(device, *, corner, temp, l, vfb=0.0, gm_id=None, gmb_id=None, directory=None):
    """ID/(W/L) in A at a given gm/ID or gmb/ID."""
    return quantity_at(device, 'id_wl', corner=corner, temp=temp, l=l, vfb=vfb,
                       gm_id=gm_id, gmb_id=gmb_id, directory=directory)


def gm_id_at(device, *, corner, temp, l, vfb=0.0, id_per_wl, directory=None):
    return quantity_at(device, 'gm_id', corner=corner, temp=temp, l=l, vfb=vfb,
                       id_per_wl=id_per_wl, directory=directory)


def gmb_id_at(device, *, corner, temp, l, vfb=0.0, id_per_wl, directory=None):
    return quantity_at(device, 'gmb_id', corner=corner, temp=temp, l=l, vfb=vfb,
                       id_per_wl=id_per_wl, directory=directory)


def peak_at(device, key, *, corner, temp, l, vfb=0.0, directory=None):
    """Largest value of a falling key (gm_id, gmb_id) on the usable branch."""
    if key not in FALLING:
        raise ValueError(f'{key!r} has no weak-inversion peak')
    table = get_table(device, corner, temp, directory)
    result = 0.0
    for length, length_weight in _bracket(table.lengths, l, 'l'):
        for bias, bias_weight in _bracket(table.biases, vfb, 'vfb'):
            result += length_weight * bias_weight * table.branch(length, bias, key)[key][0]
    return result
