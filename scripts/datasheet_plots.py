import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": "tt, 0.6 V, 27 C",
    "slow_cold": "ss, 0.55 V, 0 C",
    "fast_hot": "ff, 0.65 V, 70 C",
}
TRIM_LINE = re.compile(r"^trim code\s+(\d+)\b", re.M)


class PlotError(RuntimeError):
    pass


# INPUTS
def read_curve(path, columns):
    """Named columns of a CSV curve written by a bench or a record, in file order."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing curve {path}")
    lines = path.read_text().splitlines()
    lines = [line for line in lines if line.strip() and not line.startswith("#")]
    if not lines:
        raise PlotError(f"empty curve {path}")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
        try:
            # an empty field is a point that the record did not take
            rows.append([float(field) if field.strip() else np.nan for field in fields])
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two points")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def trimmed_code(trim_log):
    """The code that the trim procedure chose, from its log."""
    path = Path(trim_log)
    if not path.is_file():
        raise PlotError(f"missing trim log {path}")
    codes = TRIM_LINE.findall(path.read_text())
    if len(codes) != 1:
        raise PlotError(f"{path}: {len(codes)} 'trim code' lines, not one")
    return int(codes[0])


# PLOTS
def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    return plt, fig, axes


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def response_plot(runs, output):
    plt, fig, axes = figure()
    for corner, label in CORNERS.items():
        folder = runs / "response" / corner
        curve = read_curve(folder / "response.csv", ["frequency_hz", "gain_db"])
        code = trimmed_code(folder / "trim.log")
        axes.semilogx(curve["frequency_hz"], curve["gain_db"], label=f"{label}, code {code}")
    axes.axvline(1e6, color="grey", linewidth=0.6)
    axes.set_xlim(1e5, 1e7)
    axes.set_ylim(-70, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout/vin (dB)")
    axes.legend(fontsize=7)
    save(plt, fig, output / "response_corners.png")


def noise_plot(runs, output):
    plt, fig, axes = figure()
    for corner, label in CORNERS.items():
        curve = read_curve(runs / "noise" / corner / "noise.csv",
                           ["frequency_hz", "density_v_per_rthz"])
        axes.loglog(curve["frequency_hz"], curve["density_v_per_rthz"] * 1e9, label=label)
    from matplotlib.ticker import ScalarFormatter
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.legend(fontsize=7)
    save(plt, fig, output / "noise_density.png")


def code_plot(records, output):
    plt, fig, axes = figure()
    for corner, label in CORNERS.items():
        curve = read_curve(records / f"cutoff_code_{corner}.csv",
                           ["code", "cutoff_model_hz", "cutoff_transistor_hz"])
        line, = axes.plot(curve["code"], curve["cutoff_model_hz"] / 1e6, "-", label=f"model, {label}")
        axes.plot(curve["code"], curve["cutoff_transistor_hz"] / 1e6, "o", markersize=2.5,
                  color=line.get_color())
    axes.axhline(1.0, color="grey", linewidth=0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("cutoff (MHz)")
    axes.legend(fontsize=7, title="lines model, dots transistors", title_fontsize=7)
    save(plt, fig, output / "cutoff_code.png")


def hd3_plot(records, output):
    plt, fig, axes = figure()
    for corner, label in CORNERS.items():
        curve = read_curve(records / f"hd3_amplitude_{corner}.csv",
                           ["amplitude_mvpp", "hd3_model_db", "hd3_transistor_db"])
        model = np.isfinite(curve["hd3_model_db"])
        transistor = np.isfinite(curve["hd3_transistor_db"])
        if model.sum() < 2 or not transistor.any():
            raise PlotError(f"hd3_amplitude_{corner}.csv holds too few points")
        line, = axes.plot(curve["amplitude_mvpp"][model], curve["hd3_model_db"][model], "-",
                          label=f"model, {label}")
        axes.plot(curve["amplitude_mvpp"][transistor], curve["hd3_transistor_db"][transistor], "o",
                  markersize=3, color=line.get_color())
    axes.axhline(-38, color="grey", linewidth=0.6)
    axes.axhline(-40, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("differential amplitude at 330 kHz (mVpp)")
    axes.set_ylabel("HD3 (dB)")
    axes.legend(fontsize=7, title="lines model, dots transistors", title_fontsize=7)
    save(plt, fig, output / "hd3_amplitude.png")


def main():
    parser = argparse.ArgumentParser(description="Plots of the datasheet from sign-off runs and model records.")
    parser.add_argument("--runs", type=Path, required=True, help="the spec folder of a signoff sim run")
    parser.add_argument("--records", type=Path, required=True, help="folder of the model's record curves")
    parser.add_argument("-o", "--output", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    try:
        response_plot(arguments.runs, arguments.output)
        noise_plot(arguments.runs, arguments.output)
        code_plot(arguments.records, arguments.output)
        hd3_plot(arguments.records, arguments.output)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
