#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

DEVICES = ('nmos', 'pmos')
CORNERS = ('tt', 'ss', 'ff')
TEMPERATURES = (0, 27, 70)
LENGTHS = (0.5e-6, 1e-6, 2e-6, 4e-6)
WIDTH = 10e-6
SUPPLY = 0.6
VDS = SUPPLY / 2
PMOS_FORWARD_BIAS = (0.275, 0.30, 0.325)
VGS_START, VGS_STOP, VGS_STEP = -0.1, 0.8, 1e-3
BULK_STEP = 1e-3          # forward-bias offset of the check device
CHECK_LENGTH = 1e-6
CHECK_VGS = 0.3
CHECK_TOLERANCE = 0.01

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

OP_VECTORS = ('gm', 'gmb', 'gds', 'ibe', 'cgg', 'cgs', 'cgd', 'cgsol', 'cgdol',
              'cdd', 'cdb', 'csb', 'cbb', 'cjd', 'cjs')

COLUMNS = (
    ('l', 'm'), ('w', 'm'), ('vfb', 'V'), ('vgs', 'V'), ('vds', 'V'),
    ('id', 'A'), ('id_w', 'A/m'), ('id_wl', 'A'),
    ('gm', 'S'), ('gmb', 'S'), ('gds', 'S'),
    ('gm_id', '1/V'), ('gmb_id', '1/V'), ('gm_ut_id', '1'), ('ic', '1'),
    ('ib', 'A'),
    ('cgg', 'F'), ('cgs', 'F'), ('cgd', 'F'), ('cdd', 'F'), ('cdb', 'F'),
    ('csb', 'F'), ('cbb', 'F'), ('cjd', 'F'), ('cjs', 'F'),
)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


# DECK

def instances(device):
    biases = PMOS_FORWARD_BIAS if device == 'pmos' else (0.0,)
    rows = [(vfb, length) for vfb in biases for length in LENGTHS]
    check_vfb = 0.30 if device == 'pmos' else 0.0
    rows.append((check_vfb + BULK_STEP, CHECK_LENGTH))
    return rows


def write_deck(device, corner, temp, models):
    model = f'sg13_lv_{device}'
    source = SUPPLY if device == 'pmos' else 0.0
    lines = [
        f'* {device} gm/ID sweep, mos_{corner}, {temp} C',
        f'.lib {models}/cornerMOSlv.lib mos_{corner}',
        f'.temp {temp}',
        f'vs s 0 dc {source}',
        # Gate and bulk sources are referred to the source so that the sweep
        # variable is |VGS| and the value is the forward bias for both types.
        'vg s g dc 0' if device == 'pmos' else 'vg g s dc 0',
    ]
    biases = sorted({vfb for vfb, _ in instances(device)})
    bulk_node = {}
    for index, vfb in enumerate(biases):
        bulk_node[vfb] = f'b{index}'
        pair = f's b{index}' if device == 'pmos' else f'b{index} s'
        lines.append(f'vb{index} {pair} dc {vfb:.6f}')

    saves = []
    writes = []
    for index, (vfb, length) in enumerate(instances(device)):
        lines.append(f'vd{index} d{index} 0 dc {VDS}')
        lines.append(f'xm{index} d{index} g s {bulk_node[vfb]} {model} '
                     f'w={WIDTH * 1e6:g}u l={length * 1e6:g}u ng=1')
        vectors = [f'i(vd{index})'] + [f'@n.xm{index}.n{model}[{name}]'
                                       for name in OP_VECTORS]
        saves.append('save ' + ' '.join(vectors))
        writes.append(f'wrdata sweep{index}.txt ' + ' '.join(vectors))

    lines += ['.control', *saves,
              f'dc vg {VGS_START} {VGS_STOP} {VGS_STEP}',
              'set wr_singlescale', 'set wr_vecnames', *writes,
              '.endc', '.end']
    return '\n'.join(lines) + '\n'


def run_corner(device, corner, temp, run_root, pdk_root):
    folder = run_root / f'{device}_{corner}_{temp}'
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = pdk_root / 'ihp-sg13g2' / 'libs.tech' / 'ngspice'
    (folder / '.spiceinit').write_text(SPICEINIT.format(osdi=kit / 'osdi'))
    (folder / 'sweep.cir').write_text(write_deck(device, corner, temp, kit / 'models'))

    result = subprocess.run(['ngspice', '-b', 'sweep.cir'], cwd=folder,
                            capture_output=True, text=True)
    (folder / 'sweep.log').write_text(result.stdout + result.stderr)
    count = len(instances(device))
    missing = [i for i in range(count) if not (folder / f'sweep{i}.txt').exists()]
    if result.returncode != 0 or missing:
        tail = '\n'.join((result.stdout + result.stderr).splitlines()[-20:])
        raise RuntimeError(f'ngspice failed in {folder}:\n{tail}')

    sweeps = []
    for index in range(count):
        data = np.loadtxt(folder / f'sweep{index}.txt', skiprows=1, ndmin=2)
        if data.shape[1] != 2 + len(OP_VECTORS):
            raise RuntimeError(f'{folder}/sweep{index}.txt has {data.shape[1]} columns')
        sweeps.append(data)
        (folder / f'sweep{index}.txt').unlink()
    return sweeps


# TABLE

def curve_columns(data, vfb, length, temp):
    vgs = data[:, 0]
    op = {name: data[:, 2 + k] for k, name in enumerate(OP_VECTORS)}
    drain = np.abs(data[:, 1])
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    gm_id = op['gm'] / drain
    gm_ut_id = gm_id * thermal

    # Inversion coefficient: n from the weak-inversion peak of gm*UT/ID, then
    # the specific current is the density where gm*n*UT/ID = 2/(1+sqrt(5)),
    # which is IC = 1 in the EKV interpolation.
    density = drain * length / WIDTH
    peak = int(np.argmax(gm_ut_id))
    normalised = gm_ut_id / gm_ut_id[peak]
    target = 2 / (1 + math.sqrt(5))
    crossings = np.nonzero(normalised < target)[0]
    crossings = crossings[crossings > peak]
    if crossings.size == 0:
        raise RuntimeError(f'sweep never reaches IC = 1 at L = {length}, vfb = {vfb}')
    k = crossings[0]
    fraction = (normalised[k - 1] - target) / (normalised[k - 1] - normalised[k])
    specific = math.exp(math.log(density[k - 1])
                        + fraction * (math.log(density[k]) - math.log(density[k - 1])))

    return {
        'l': np.full_like(vgs, length), 'w': np.full_like(vgs, WIDTH),
        'vfb': np.full_like(vgs, vfb), 'vgs': vgs, 'vds': np.full_like(vgs, VDS),
        'id': drain, 'id_w': drain / WIDTH, 'id_wl': density,
        'gm': op['gm'], 'gmb': op['gmb'], 'gds': op['gds'],
        'gm_id': gm_id, 'gmb_id': op['gmb'] / drain, 'gm_ut_id': gm_ut_id,
        'ic': density / specific,
        'ib': np.abs(op['ibe']),
        'cgg': op['cgg'] + op['cgsol'] + op['cgdol'],
        'cgs': op['cgs'] + op['cgsol'],
        'cgd': op['cgd'] + op['cgdol'],
        'cdd': op['cdd'] + op['cgdol'] + op['cjd'],
        'cdb': op['cdb'] + op['cjd'],
        'csb': op['csb'] + op['cjs'],
        'cbb': op['cbb'] + op['cjs'] + op['cjd'],
        'cjd': op['cjd'], 'cjs': op['cjs'],
    }


def derivative_check(device, sweeps):
    """Compare the model gm and gmb with 1 mV differences of the drain current."""
    reference = instances(device).index(
        ((0.30 if device == 'pmos' else 0.0), CHECK_LENGTH))
    base, shifted = sweeps[reference], sweeps[-1]
    vgs = base[:, 0]
    k = int(np.argmin(np.abs(vgs - CHECK_VGS)))
    gm_index = 2 + OP_VECTORS.index('gm')
    gmb_index = 2 + OP_VECTORS.index('gmb')

    drain = np.abs(base[:, 1])
    gm_diff = (drain[k + 1] - drain[k - 1]) / (vgs[k + 1] - vgs[k - 1])
    gm_model = base[k, gm_index]
    gmb_diff = (abs(shifted[k, 1]) - drain[k]) / BULK_STEP
    gmb_model = 0.5 * (base[k, gmb_index] + shifted[k, gmb_index])

    for name, model, diff in (('gm', gm_model, gm_diff), ('gmb', gmb_model, gmb_diff)):
        if abs(model - diff) > CHECK_TOLERANCE * abs(model):
            raise RuntimeError(f'{device}: model {name} {model:.4e} S disagrees with '
                               f'the 1 mV difference {diff:.4e} S at |VGS| = {vgs[k]:.3f} V')
    return (f'# check at L = {CHECK_LENGTH * 1e6:g} um, |VGS| = {vgs[k]:.3f} V: '
            f'gm model {gm_model:.4e} S, difference {gm_diff:.4e} S; '
            f'gmb model {gmb_model:.4e} S, 1 mV bulk step {gmb_diff:.4e} S')


def write_table(path, device, corner, temp, sweeps):
    check = derivative_check(device, sweeps)
    curves = [curve_columns(data, vfb, length, temp)
              for (vfb, length), data in zip(instances(device)[:-1], sweeps[:-1])]
    source = SUPPLY if device == 'pmos' else 0.0
    header = [
        f'# sg13_lv_{device}, cornerMOSlv.lib mos_{corner}, {temp} C, PSP 103 in ngspice',
        f'# W = {WIDTH * 1e6:g} um, ng = 1, source at {source:g} V, drain at {VDS:g} V',
        '# vgs is |VGS| and vfb is the forward bias of the bulk with respect to the source',
        '# id_wl is ID/(W/L), gm, gmb and gds are model operating-point values',
        '# cgg, cgs and cgd include overlap; cdd, cdb, csb and cbb include the junctions cjd and cjs',
        '# cdb is dQd/dVb (drain charge per bulk volt); cbb is the whole bulk-node capacitance',
        '# the n-well to substrate capacitance is not in the model and is not included',
        '# ic uses n from the peak of gm*UT/ID and the specific current at gm*n*UT/ID = 0.618',
        check,
        '# units: ' + ' '.join(f'{name}[{unit}]' for name, unit in COLUMNS),
        ','.join(name for name, _ in COLUMNS),
    ]
    rows = []
    for curve in curves:
        block = np.column_stack([curve[name] for name, _ in COLUMNS])
        if not np.all(np.isfinite(block)):
            raise RuntimeError(f'{path}: non-finite value in the L = {curve["l"][0]} curve')
        rows.append(block)
    table = np.vstack(rows)
    body = '\n'.join(','.join(f'{value:.6e}' for value in row) for row in table)
    path.write_text('\n'.join(header) + '\n' + body + '\n')
    return curves


# PLOTS

def make_plots(results, folder):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)

    def pick(device, corner, temp, vfb, length):
        for curve in results.get((device, corner, temp), []):
            if math.isclose(curve['vfb'][0], vfb, abs_tol=1e-6) and \
                    math.isclose(curve['l'][0], length, rel_tol=1e-6):
                return curve
        return None

    def save(lines, ylabel, title, right, name):
        figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
        for curve, key, label in lines:
            if curve is not None:
                axes.semilogx(curve['id_wl'], curve[key], label=label)
        axes.set_xlabel('ID/(W/L) [A]')
        axes.set_ylabel(ylabel)
        axes.set_title(title)
        axes.set_xlim(1e-11, right)
        axes.grid(True, which='both', alpha=0.3)
        axes.legend()
        figure.tight_layout()
        figure.savefig(folder / name)
        plt.close(figure)

    save([(pick('pmos', corner, temp, 0.30, 1e-6), 'gmb_id', f'{corner} {temp} C')
          for corner, temp in (('tt', 27), ('ss', 27), ('ff', 27), ('tt', 0), ('tt', 70))],
         'gmb/ID [1/V]', 'sg13_lv_pmos, L = 1 um, bulk forward biased by 0.30 V', 1e-5, 'gmbid_pmos.png')
    save([(pick('nmos', 'tt', 27, 0.0, length), 'gm_id', f'L = {length * 1e6:g} um') for length in LENGTHS],
         'gm/ID [1/V]', 'sg13_lv_nmos, tt 27 C, VDS = 0.3 V', 1e-4, 'gmid_nmos.png')


# MAIN

def main():
    parser = argparse.ArgumentParser(description='gm/ID and gmb/ID tables of the low-voltage MOS devices')
    parser.add_argument('--device', action='append', choices=DEVICES)
    parser.add_argument('--corner', action='append', choices=CORNERS)
    parser.add_argument('--temp', action='append', type=int, choices=TEMPERATURES)
    parser.add_argument('--tables', type=Path, default=ROOT / 'build' / 'tables')
    parser.add_argument('--plots', type=Path, default=ROOT / 'build' / 'plots')
    parser.add_argument('--no-plots', action='store_true')
    parser.add_argument('--jobs', type=int, default=2, choices=(1, 2))
    args = parser.parse_args()

    if 'PDK_ROOT' not in os.environ:
        sys.exit('PDK_ROOT is not set')
    if shutil.which('ngspice') is None:
        sys.exit('ngspice is not on PATH')
    pdk_root = Path(os.environ['PDK_ROOT'])

    jobs = [(device, corner, temp)
            for device in (args.device or DEVICES)
            for corner in (args.corner or CORNERS)
            for temp in (args.temp or TEMPERATURES)]
    args.tables.mkdir(parents=True, exist_ok=True)
    run_root = args.tables / 'run'

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_corner, *job, run_root, pdk_root): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            device, corner, temp = futures[future]
            path = args.tables / f'{device}_{corner}_{temp}.csv'
            results[futures[future]] = write_table(path, device, corner, temp, future.result())
            print(f'wrote {path}')

    if not args.no_plots:
        make_plots(results, args.plots)
        print(f'wrote plots in {args.plots}')


if __name__ == '__main__':
    main()
