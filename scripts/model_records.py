"""Long records of the Verilog-A model, outside CI: the response at every code, HD3 against
amplitude and the cutoff against temperature, each next to the transistors in the same process.

Without --bench, the script writes a configuration that adds one command bench a record to
signoff/bukaf.toml, runs each through signoff sim, and writes doc/records/model_*.md from what the
benches left in build/records/model/. With --bench, it is that command bench."""

import argparse
import csv
import json
import math
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "records" / "model"
DOC = ROOT / "doc" / "records"
CONFIG = FOLDER / "records.toml"

CODES = range(32)
TEMPERATURES = (0.0, 10.0, 20.0, 27.0, 30.0, 40.0, 50.0, 60.0, 70.0)
TONE = 330e3
SPEC_AMPLITUDE = 0.1  # differential volts peak to peak
AMPLITUDES = (0.05, 0.07, 0.1, 0.14, 0.2, 0.28, 0.4, 0.56, 0.8, 1.13)
HD3_LEVEL = -40.0
NODE_PAIRS = (("xdut.xlq.n1p", "xdut.xlq.n1m"), ("xdut.midp", "xdut.midm"),
              ("xdut.xhq.n1p", "xdut.xhq.n1m"), ("outp", "outm"))
SETTLE = 20e-6
PERIODS = 10

TITLES = {"codes": "Model response at every code",
          "hd3": "Model HD3 against amplitude",
          "temperature": "Model cutoff against temperature"}


# FILES
def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def read_summary(path):
    """Summary that a record bench left, or the reason it cannot be read."""
    try:
        summary = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValueError(f"{Path(path).name} was not written") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{Path(path).name} is not JSON: {error}") from None
    if not isinstance(summary, dict):
        raise ValueError(f"{Path(path).name} holds no summary")
    missing = {"record", "corner", "code", "rows", "parameters", "source", "result"} - set(summary)
    if missing:
        raise ValueError(f"{Path(path).name} lacks {sorted(missing)}")
    if not summary["rows"]:
        raise ValueError(f"{Path(path).name} holds no rows")
    return summary


# RECORD BENCHES
def _transistor_cutoff(session, corner, code, temperature=None):
    from benches import response
    from bukaf import bench

    session.select(bench.deck(corner, "model records")[0])
    bench.mission_mode(session, corner, code)
    if temperature is not None:
        session.set_temperature(temperature)
    return response.mission_cutoff(session)


def _model_response(session, corner, params, tag):
    from benches import model, response

    model.use_model(session, corner, params, tag)
    return response.mission_cutoff(session)


def _db(values):
    return 20 * np.log10(np.abs(values))


def _compare_cutoff(session, corner, declared, structure, code, temperature, tag):
    """Parameters, both responses and the cutoff row of the model against the transistors."""
    from benches import model
    from bukaf import model as fit

    freqs, transistor, transistor_cutoff = _transistor_cutoff(session, corner, code, temperature)
    params, _ = model.parameters(session, corner, code,
                                 corner.temp if temperature is None else temperature, structure)
    model.check_parameters(params, declared)
    model_freqs, modelled, model_cutoff = _model_response(session, corner, params, tag)
    if not np.allclose(freqs, model_freqs):
        raise ValueError("model and transistor sweeps differ")
    row = [f"{model_cutoff:.6g}", f"{transistor_cutoff:.6g}",
           f"{fit.agreement_pct(model_cutoff, transistor_cutoff):.4f}"]
    return params, (freqs, modelled, transistor), row


def record_codes(session, corner, declared, trimmed):
    from benches import model

    structure = model.blocks(corner)
    rows, response_rows, first = [], [], None
    for code in CODES:
        params, (freqs, modelled, transistor), row = _compare_cutoff(
            session, corner, declared, structure, code, None, f"code{code}")
        first = first or params
        rows.append([code] + row)
        response_rows += [[code, f"{f:.6g}", f"{m:.5f}", f"{t:.5f}"]
                          for f, m, t in zip(freqs, _db(modelled), _db(transistor))]
        print(f"code {code}: model {row[0]} Hz, transistors {row[1]} Hz", flush=True)
    write_csv(FOLDER / f"cutoff_code_{corner.name}.csv",
              ["code", "cutoff_model_hz", "cutoff_transistor_hz", "difference_pct"], rows)
    write_csv(FOLDER / f"response_code_{corner.name}.csv",
              ["code", "frequency_hz", "model_gain_db", "transistor_gain_db"], response_rows)

    cutoffs = [float(row[1]) for row in rows]
    steps = [100 * (high / low - 1) for low, high in zip(cutoffs, cutoffs[1:])]
    worst = max(rows, key=lambda row: float(row[3]))
    return {"rows": rows, "first_parameters": first,
            "result": {"worst_difference_pct": float(worst[3]), "worst_code": int(worst[0]),
                       "model_cutoff_code0_hz": cutoffs[0], "model_cutoff_code31_hz": cutoffs[-1],
                       "smallest_step_pct": min(steps), "largest_step_pct": max(steps)},
            "files": [f"cutoff_code_{corner.name}.csv", f"response_code_{corner.name}.csv"]}


def _hd3(session, pairs=()):
    """HD3 and fundamental of the output, and the common mode at twice the tone on each pair."""
    from bukaf import bench, measure

    bench.transient_options(session)
    session.command("save v(outp) v(outm) " + " ".join(f"v({net})" for pair in pairs for net in pair))
    plot = session.run(f"tran 10n {SETTLE + PERIODS / TONE:.9g} 0 20n")
    time_axis = np.real(session.vector("time", plot))
    output = np.real(session.evaluate("v(outp)-v(outm)", plot))
    common = {pair[0]: measure.tone_amplitude(
                  time_axis, np.real(session.evaluate(f"(v({pair[0]})+v({pair[1]}))/2", plot)),
                  2 * TONE, SETTLE, 2 * PERIODS)
              for pair in pairs}
    session.destroy(plot)
    return (measure.hd3_db(time_axis, output, TONE, SETTLE, PERIODS),
            measure.tone_amplitude(time_axis, output, TONE, SETTLE, PERIODS), common)


def record_hd3(session, corner, declared, trimmed):
    from benches import model
    from bukaf import bench
    from bukaf import model as fit

    params, _ = model.parameters(session, corner, trimmed, corner.temp)
    model.check_parameters(params, declared)

    # MODEL, from below the specification's amplitude to the 1 % point
    rows, levels = [], []
    for index, amplitude in enumerate(AMPLITUDES):
        model.use_model(session, corner, params, f"tone{index}", tone=(amplitude / 4, TONE))
        hd3, fundamental, _ = _hd3(session)
        rows.append([f"{amplitude * 1e3:.4g}", f"{hd3:.3f}", f"{fundamental * 1e3:.4f}", ""])
        levels.append(hd3)
        print(f"model {amplitude * 1e3:.4g} mVpp: {hd3:.2f} dB", flush=True)
        if hd3 >= HD3_LEVEL:
            break
    result = {"model_hd3_spec_db": levels[AMPLITUDES.index(SPEC_AMPLITUDE)]}
    try:
        crossing = fit.level_crossing(AMPLITUDES[:len(levels)], levels, HD3_LEVEL)
        result["model_one_percent_mvpp"] = crossing * 1e3
    except ValueError as error:
        result["failure"] = f"the model's HD3 {error} below {AMPLITUDES[-1] * 1e3:.4g} mVpp"
        crossing = None

    # TRANSISTORS at the specification's amplitude and at the model's 1 % point
    session.select(bench.deck(corner, "model records", tone=(SPEC_AMPLITUDE / 4, TONE))[0])
    checks = [SPEC_AMPLITUDE] + ([round(crossing, 3)] if crossing else [])
    for amplitude in checks:
        session.command(f"alter @vinp[sin] = [ 0 {amplitude / 4:.6g} {TONE:.6g} ]")
        session.command(f"alter @vinm[sin] = [ 0 {-amplitude / 4:.6g} {TONE:.6g} ]")
        bench.mission_mode(session, corner, trimmed)
        hd3, fundamental, common = _hd3(session, NODE_PAIRS)
        rows.append([f"{amplitude * 1e3:.4g}", "", f"{fundamental * 1e3:.4f}", f"{hd3:.3f}"])
        print(f"transistors {amplitude * 1e3:.4g} mVpp: {hd3:.2f} dB", flush=True)
        if amplitude == SPEC_AMPLITUDE:
            result["transistor_hd3_spec_db"] = hd3
            node, largest = max(common.items(), key=lambda item: item[1])
            result["transistor_common_mode_2f_mv"] = largest * 1e3
            result["transistor_common_mode_2f_node"] = node
        else:
            result["transistor_hd3_at_model_one_percent_db"] = hd3
    write_csv(FOLDER / f"hd3_amplitude_{corner.name}.csv",
              ["amplitude_mvpp", "hd3_model_db", "fundamental_mv", "hd3_transistor_db"], rows)
    return {"rows": rows, "first_parameters": params, "result": result,
            "files": [f"hd3_amplitude_{corner.name}.csv"]}


def record_temperature(session, corner, declared, trimmed):
    from benches import model
    from bukaf import model as fit

    structure = model.blocks(corner)
    rows, first = [], None
    for temperature in TEMPERATURES:
        params, _, row = _compare_cutoff(session, corner, declared, structure, trimmed,
                                         temperature, f"temp{temperature:.0f}")
        first = first or params
        rows.append([f"{temperature:g}"] + row)
        print(f"{temperature:g} C: model {row[0]} Hz, transistors {row[1]} Hz", flush=True)
    write_csv(FOLDER / f"cutoff_temperature_{corner.name}.csv",
              ["temperature_c", "cutoff_model_hz", "cutoff_transistor_hz", "difference_pct"], rows)
    reference = {row[0]: float(row[1]) for row in rows}["27"]
    drift = [fit.agreement_pct(float(row[1]), reference) for row in rows]
    worst = max(rows, key=lambda row: float(row[3]))
    return {"rows": rows, "first_parameters": first,
            "result": {"worst_difference_pct": float(worst[3]), "worst_temperature_c": float(worst[0]),
                       "model_drift_pct": max(drift)},
            "files": [f"cutoff_temperature_{corner.name}.csv"]}


RECORDS = {"codes": record_codes, "hd3": record_hd3, "temperature": record_temperature}


def run_bench(name):
    """The command bench of one record, in the environment that signoff sim gives it."""
    from benches import model
    from bukaf import bench

    def body(corner):
        started = time.monotonic()
        FOLDER.mkdir(parents=True, exist_ok=True)
        summary_path = FOLDER / f"{name}_{corner.name}.json"
        summary_path.unlink(missing_ok=True)
        tone = (SPEC_AMPLITUDE / 4, TONE) if name == "hd3" else None
        session = bench.open_session(corner, bench.deck(corner, "model records", tone=tone))
        declared = model.load_model(session)
        trimmed = bench.trim(session, corner).code
        record = RECORDS[name](session, corner, declared, trimmed)
        summary = {"record": name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                   "code": trimmed, "rows": record["rows"], "result": record["result"],
                   "parameters": record["first_parameters"], "files": record["files"],
                   "source": {"header": str(corner.header), "netlist": str(corner.netlist),
                              "netlist_cells": sorted(bench.defined_subcircuits(corner.netlist))},
                   "seconds": round(time.monotonic() - started, 1)}
        summary_path.write_text(json.dumps(summary, indent=1) + "\n")
        for key, value in record["result"].items():
            if isinstance(value, (int, float)):
                bench.report(key, value)
        if "failure" in record["result"]:
            raise ValueError(record["result"]["failure"])

    bench.main(body)


# DOCUMENTS
def _command(name, corner):
    return (f"signoff sim {CONFIG.relative_to(ROOT)} model_{name} --corner {corner} "
            f"--samples 0 -j 1 --out {(FOLDER / f'run_{name}_{corner}').relative_to(ROOT)}")


def _source(summary):
    cells = summary["source"]["netlist_cells"]
    drawn = ", ".join(f"{'extracted' if section in cells else 'schematic'} {section}"
                      for section in ("biquad_lq", "biquad_hq", "test_buffer", "bias_core"))
    return (f"The model is `model/bukaf.va` with its parameters taken in the same process from the "
            f"model bench's block decks (the gmb lock, every cell size with its slaves and the test "
            f"buffer, and the node capacitors) on the {summary['corner']} netlist of signoff/bukaf.toml "
            f"({drawn}, every other block on its schematic), in mission mode at "
            f"{summary['vdd']:g} V. The transistor figures come from the macro in the same process, "
            f"trimmed at 0.6 V and 27 C to code {summary['code']}.")


def _cutoff_table(label, rows):
    lines = [f"| {label} | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |", "|---|---|---|---|"]
    return lines + [f"| {point} | {float(m) / 1e3:.2f} | {float(t) / 1e3:.2f} | {d} |"
                    for point, m, t, d in rows]


def _parameter_table(params):
    lines = ["| Parameter | Value |", "|---|---|"]
    for key, value in params.items():
        if key.startswith("c_"):
            text = f"{value * 1e12:.4f} pF"
        elif key.startswith("w_"):
            text = f"{value * 1e6:.4g} um"
        elif key == "r_dv":
            text = f"{value / 1e3:.2f} kOhm"
        elif key == "tau":
            text = f"{value * 1e12:.1f} ps"
        else:
            text = f"{value:.5g}"
        lines.append(f"| {key} | {text} |")
    return lines


def render(name, corner, summary=None, failure=None, log=""):
    """Markdown of one record, from its summary or from the reason it failed."""
    lines = [f"# {TITLES[name]}, {corner}", "",
             f"This record is written by `scripts/model_records.py` (`make model-records`), which ran "
             f"`{_command(name, corner)}`. Edits by hand are lost at the next run.", ""]
    if failure:
        lines += ["## Failure", "", f"The record failed: {failure}", ""]
        if log:
            lines += ["```", log.rstrip(), "```", ""]
        return "\n".join(lines) + "\n"

    result = summary["result"]
    lines += [_source(summary), ""]
    if name == "codes":
        lines += [f"The model's cutoff runs from {result['model_cutoff_code0_hz'] / 1e3:.1f} kHz at code 0 to "
                  f"{result['model_cutoff_code31_hz'] / 1e3:.1f} kHz at code 31, in steps of "
                  f"{result['smallest_step_pct']:.2f} to {result['largest_step_pct']:.2f} %. It is within "
                  f"{result['worst_difference_pct']:.2f} % of the transistors' at every code (worst at code "
                  f"{result['worst_code']}).", ""]
        lines += _cutoff_table("Code", summary["rows"])
    elif name == "hd3":
        text = (f"At {SPEC_AMPLITUDE * 1e3:.0f} mVpp and {TONE / 1e3:.0f} kHz the model gives "
                f"{result['model_hd3_spec_db']:.1f} dB and the transistors "
                f"{result['transistor_hd3_spec_db']:.1f} dB.")
        if "model_one_percent_mvpp" in result:
            text += (f" The model's HD3 reaches {HD3_LEVEL:.0f} dB at "
                     f"{result['model_one_percent_mvpp']:.0f} mVpp, where the transistors give "
                     f"{result['transistor_hd3_at_model_one_percent_db']:.1f} dB.")
        if "failure" in result:
            text += f" Failure: {result['failure']}."
        lines += [text, "",
                  "The model is differential only. Each cell follows one odd law, fitted over 150 mV "
                  "of differential input either side of zero, so the model is extrapolated beyond "
                  "about 300 mVpp. In the transistors, the second harmonic of each half of a cell "
                  "also reaches the wells of the next cells as common mode (at "
                  f"{SPEC_AMPLITUDE * 1e3:.0f} mVpp, {result['transistor_common_mode_2f_mv']:.2f} mV "
                  f"at {2 * TONE / 1e3:.0f} kHz on {result['transistor_common_mode_2f_node']}, the "
                  "largest of the four node pairs), which the model leaves out.", "",
                  "| Amplitude (mVpp) | Model HD3 (dB) | Transistor HD3 (dB) | Output fundamental (mV peak) |",
                  "|---|---|---|---|"]
        lines += [f"| {a} | {m or '-'} | {t or '-'} | {f} |" for a, m, f, t in summary["rows"]]
    else:
        lines += [f"At code {summary['code']} the model's cutoff moves by at most "
                  f"{result['model_drift_pct']:.2f} % from its value at 27 C, and it is within "
                  f"{result['worst_difference_pct']:.2f} % of the transistors' at every temperature "
                  f"(worst at {result['worst_temperature_c']:g} C).", ""]
        lines += _cutoff_table("Temperature (C)", summary["rows"])
    lines += ["", f"## Parameters at the first point ({'code 0' if name == 'codes' else 'code ' + str(summary['code'])}"
              f"{', ' + str(summary['rows'][0][0]) + ' C' if name == 'temperature' else ''})", ""]
    lines += _parameter_table(summary["parameters"])
    lines += ["", "The data are in " + ", ".join(f"`build/records/model/{file}`" for file in summary["files"]) +
              f". The run took {summary['seconds'] / 60:.1f} min.", ""]
    return "\n".join(lines)


def configuration():
    benches = tomllib.loads((ROOT / "signoff" / "bukaf.toml").read_text())["bench"]
    cells = next(entry["cell"] for entry in benches if entry["name"] == "model")
    lines = ['include = "signoff/bukaf.toml"', ""]
    for name in RECORDS:
        lines += ["[[bench]]", f'name = "model_{name}"',
                  f'command = "python3 -m scripts.model_records --bench {name}"',
                  "cell = [" + ", ".join(f'"{cell}"' for cell in cells) + "]", ""]
    return "\n".join(lines)


def _log_tail(text, count=15):
    return "\n".join(text.strip().splitlines()[-count:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="*", help="some of " + ", ".join(RECORDS) + " (default every one)")
    parser.add_argument("--corner", default="tt", help="corners, comma separated")
    parser.add_argument("--bench", choices=list(RECORDS), help="run as the command bench of one record")
    args = parser.parse_args()
    if args.bench:
        run_bench(args.bench)
        return
    unknown = set(args.records) - set(RECORDS)
    if unknown:
        parser.error(f"no record {', '.join(sorted(unknown))}")

    FOLDER.mkdir(parents=True, exist_ok=True)
    DOC.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(configuration())
    failed = []
    for corner in args.corner.split(","):
        for name in args.records or RECORDS:
            print("$ " + _command(name, corner), flush=True)
            run = subprocess.run(_command(name, corner).split(), cwd=ROOT, capture_output=True, text=True)
            (FOLDER / f"{name}_{corner}.log").write_text(run.stdout + run.stderr)
            for line in run.stdout.splitlines():
                if line.startswith(f"model_{name} "):
                    print(line, flush=True)
            command_log = FOLDER / f"run_{name}_{corner}" / "spec" / f"model_{name}" / corner / "command.log"
            log = command_log.read_text() if command_log.is_file() else run.stdout + run.stderr
            try:
                summary = read_summary(FOLDER / f"{name}_{corner}.json")
                if "failure" in summary["result"]:
                    raise ValueError(summary["result"]["failure"])
                if run.returncode != 0:
                    raise ValueError(f"signoff sim exited with {run.returncode}")
                text = render(name, corner, summary)
            except ValueError as error:
                failed.append(f"{name} at {corner}")
                text = render(name, corner, failure=str(error), log=_log_tail(log))
            (DOC / f"model_{name}_{corner}.md").write_text(text)
            print(f"wrote {(DOC / f'model_{name}_{corner}.md').relative_to(ROOT)}", flush=True)
    if failed:
        print("records that failed: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
