# Datasheet plots
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from vibtrim import ngspice

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = 16

# Bars of signoff/vibtrim.limits.toml (rows s11, nf and nf_typical); tests/test_plots.py checks them
S11_LIMIT_DB = -8.0
NF_LIMIT_DB = 5.0
NF_GOAL_DB = 3.5

# A figure printed by the bench against the same figure in values.csv or drawn from its curve
PRINT_TOLERANCE_DB = 0.01

SIZE_IN = (5.0, 3.2)
DPI = 100
COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:cyan", "tab:orange")))


class PlotInputError(ValueError):
    """A run folder that is incomplete, garbled or inconsistent."""


# Parsing

def parse_command_log(text, source="command.log"):
    """Trim code, gain by code, NF and worst S11 from the trimmed bench's log."""
    try:
        values = ngspice.read_prints(text)
    except ValueError as error:
        raise PlotInputError(f"{source}: {error}") from error
    result = {"gains": parse_code_line(text, "gain by code", source)}
    for name in ("code", "nf_db", "s11_db"):
        if name not in values:
            raise PlotInputError(f"{source}: no '{name} = NUMBER' line")
        if not math.isfinite(values[name]):
            raise PlotInputError(f"{source}: {name} is {values[name]}")
        result[name] = values[name]
    code = result["code"]
    if code != int(code) or not 0 <= code < CODES:
        raise PlotInputError(f"{source}: code = {code:g} is not a code from 0 to {CODES - 1}")
    result["code"] = int(code)
    return result


def parse_code_line(text, label, source="command.log"):
    """The one `label: v0 ... v15` line of the log, as 16 finite floats."""
    lines = [line for line in text.splitlines() if line.startswith(label + ":")]
    if len(lines) != 1:
        raise PlotInputError(f"{source}: {len(lines)} '{label}:' lines, expected one")
    tokens = lines[0][len(label) + 1:].split()
    if len(tokens) != CODES:
        raise PlotInputError(f"{source}: '{label}' has {len(tokens)} values, expected {CODES}")
    try:
        values = np.array(tokens, dtype=float)
    except ValueError as error:
        raise PlotInputError(f"{source}: '{label}' holds a value that is not a number: {error}") from error
    if not np.all(np.isfinite(values)):
        raise PlotInputError(f"{source}: '{label}' holds a non-finite value")
    return values


def read_s11(path):
    """Frequency in GHz and |S11| in dB from a wrdata file of complex s11."""
    frequency, vectors = _read_curve(path, "s11")
    if not np.iscomplexobj(vectors):
        raise PlotInputError(f"{path}: s11 is not complex")
    magnitude = np.abs(vectors)
    if np.any(magnitude <= 0):
        raise PlotInputError(f"{path}: |s11| is zero")
    return frequency / 1e9, 20 * np.log10(magnitude)


def read_detector(path):
    """Time in ns and DETP - DETN in mV from a wrdata file of the real vector det."""
    time, det = _read_curve(path, "det")
    if np.iscomplexobj(det):
        raise PlotInputError(f"{path}: det is complex")
    return time * 1e9, det * 1e3


def _read_curve(path, name):
    try:
        scale, vectors = ngspice.read_wrdata(path, [name])
    except FileNotFoundError as error:
        raise PlotInputError(f"{path} is missing") from error
    except ValueError as error:
        raise PlotInputError(str(error)) from error
    values = vectors[name]
    if scale.size < 2:
        raise PlotInputError(f"{path}: {scale.size} points, need at least 2")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise PlotInputError(f"{path}: non-finite value")
    if np.any(np.diff(scale) <= 0):
        raise PlotInputError(f"{path}: the scale does not increase")
    return scale, values


def read_values(path, rows):
    """Values of spec/values.csv for the named rows, by (row, where)."""
    text = _read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise PlotInputError(f"{path}: header is {reader.fieldnames}, expected row,where,value,...")
    values = {}
    for number, record in enumerate(reader, start=2):
        if record["row"] not in rows:
            continue
        key = (record["row"], record["where"])
        try:
            value = float(record["value"])
        except (TypeError, ValueError) as error:
            raise PlotInputError(f"{path} line {number}: value {record['value']!r} is not a number") from error
        if not math.isfinite(value) or key in values:
            raise PlotInputError(f"{path} line {number}: value {value} for {key} is non-finite or repeated")
        values[key] = value
    return values


# The run folder

def _read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError as error:
        raise PlotInputError(f"{path} is missing") from error
    except UnicodeDecodeError as error:
        raise PlotInputError(f"{path} is not text: {error}") from error


def load_run(run):
    """Every corner's figures and curves from a run folder, cross-checked against values.csv."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise PlotInputError(f"{spec} is missing: {run} is not a sign-off run folder")
    values = read_values(spec / "values.csv", {"nf", "s11"})
    corners = {}
    for corner in CORNERS:
        folder = spec / "trimmed" / corner
        log = folder / "command.log"
        data = parse_command_log(_read_text(log), log)
        data["frequency_ghz"], data["s11_curve_db"] = read_s11(folder / f"s11_code_{data['code']}.txt")
        data["time_ns"], data["det_mv"] = read_detector(spec / "detector" / corner / "detector.txt")

        # The printed figures must be those of values.csv and of the curve drawn
        for row in ("nf", "s11"):
            if (row, corner) not in values:
                raise PlotInputError(f"{spec / 'values.csv'} has no {row} row for {corner}")
        checks = [
            ("nf_db", "nf in values.csv", values[("nf", corner)]),
            ("s11_db", "s11 in values.csv", values[("s11", corner)]),
            ("s11_db", f"the worst of s11_code_{data['code']}.txt", float(data["s11_curve_db"].max())),
        ]
        for name, what, other in checks:
            if abs(data[name] - other) > PRINT_TOLERANCE_DB:
                raise PlotInputError(f"{corner}: {log} prints {name} = {data[name]}, {what} is {other:.4f}")
        corners[corner] = data
    return corners


def load_model(run):
    """Model gain by code per corner from spec/model, or None when the run has no model folder."""
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        return None
    gains = {}
    for corner in CORNERS:
        log = folder / corner / "command.log"
        gains[corner] = parse_code_line(_read_text(log), "model gain by code", log)
    return gains


def load_bypass(run):
    """Held code, step and gain by code in both modes per corner from spec/bypass, or None without it."""
    folder = Path(run) / "spec" / "bypass"
    if not folder.is_dir():
        return None
    corners = {}
    for corner in CORNERS:
        log = folder / corner / "command.log"
        text = _read_text(log)
        try:
            values = ngspice.read_prints(text)
        except ValueError as error:
            raise PlotInputError(f"{log}: {error}") from error
        data = {"high": parse_code_line(text, "high-gain gain by code", log),
                "bypass": parse_code_line(text, "bypass gain by code", log)}
        for name in ("held_code", "step_db"):
            if name not in values or not math.isfinite(values[name]):
                raise PlotInputError(f"{log}: no finite '{name} = NUMBER' line")
        code = int(values["held_code"])
        if code != values["held_code"] or not 0 <= code < CODES:
            raise PlotInputError(f"{log}: held_code = {values['held_code']:g} is not a code")
        step = data["high"][code] - data["bypass"][code]
        if abs(step - values["step_db"]) > PRINT_TOLERANCE_DB:
            raise PlotInputError(f"{log}: step_db = {values['step_db']} against {step:.4f} from the gains")
        data["code"], data["step_db"] = code, values["step_db"]
        corners[corner] = data
    return corners


# Drawing

def _figure():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    figure, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def _save(figure, path):
    from matplotlib import pyplot

    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {path}")


def plot_s11(corners, path):
    figure, axes = _figure()
    # The fast corners' curves nearly coincide: each line is drawn narrower than the one before
    for index, (corner, data) in enumerate(corners.items()):
        axes.plot(data["frequency_ghz"], data["s11_curve_db"], color=COLOURS[corner],
                  linewidth=2.6 - 0.35 * index, label=f"{corner} (code {data['code']})")
    axes.axhline(S11_LIMIT_DB, color="grey", linestyle="--", linewidth=1, label=f"limit {S11_LIMIT_DB:g} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S11| (dB)")
    axes.set_title("Input match after trim, at each corner's trim code")
    low = min(data["s11_curve_db"].min() for data in corners.values())
    axes.set_ylim(min(low, S11_LIMIT_DB) - 0.5, max(S11_LIMIT_DB, *(data["s11_db"] for data in corners.values())) + 0.5)
    axes.set_xlim(min(data["frequency_ghz"][0] for data in corners.values()),
                  max(data["frequency_ghz"][-1] for data in corners.values()))
    axes.legend(loc="upper right", bbox_to_anchor=(1.0, 0.9), ncol=2)
    _save(figure, path)


def plot_gain(corners, model, path):
    from matplotlib.lines import Line2D

    figure, axes = _figure()
    codes = np.arange(CODES)
    for corner, data in corners.items():
        colour = COLOURS[corner]
        axes.plot(codes, data["gains"], color=colour, marker=".", markersize=3, label=corner)
        code = data["code"]
        axes.plot(code, data["gains"][code], color=colour, marker="o", markersize=7, fillstyle="none")
        if model is not None:
            axes.plot(codes, model[corner], color=colour, linestyle="--", linewidth=1)
    handles, labels = axes.get_legend_handles_labels()
    handles.append(Line2D([], [], color="grey", marker="o", markersize=7, fillstyle="none", linestyle=""))
    labels.append("trim code")
    if model is not None:
        handles.append(Line2D([], [], color="grey", linestyle="--", linewidth=1))
        labels.append("model")
    axes.legend(handles, labels, loc="lower center", ncol=4)
    axes.set_xticks(codes)
    axes.set_xlabel("Code (B3..B0)")
    axes.set_ylabel("Gain at 2.44 GHz (dB)")
    axes.set_title("Voltage gain, half source EMF to mixer input, by code")
    low = min(min(data["gains"].min() for data in corners.values()),
              min(values.min() for values in model.values()) if model is not None else math.inf)
    high = max(data["gains"].max() for data in corners.values())
    axes.set_ylim(low - 0.35 * (high - low), high + 0.1 * (high - low))
    _save(figure, path)


def plot_nf(corners, path):
    figure, axes = _figure()
    names = list(corners)
    nf = [corners[corner]["nf_db"] for corner in names]
    bars = axes.bar(names, nf, color=[COLOURS[corner] for corner in names], width=0.6)
    axes.bar_label(bars, fmt="%.2f", label_type="center", color="white", fontweight="bold", fontsize=8)
    axes.axhline(NF_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1, label=f"limit {NF_LIMIT_DB:g} dB")
    axes.axhline(NF_GOAL_DB, color="grey", linestyle=":", linewidth=1.2,
                 label=f"goal at typical {NF_GOAL_DB:g} dB")
    axes.set_ylim(0, NF_LIMIT_DB + 1)
    axes.set_ylabel("NF at 2.44 GHz (dB)")
    axes.set_title("Noise figure after trim, 50 ohm source")
    axes.legend(loc="upper left", ncol=2)
    axes.grid(False, axis="x")
    _save(figure, path)


def plot_detector(corners, path):
    figure, axes = _figure()
    for corner, data in corners.items():
        axes.plot(data["time_ns"], data["det_mv"], color=COLOURS[corner], linewidth=1, label=corner)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("DETP - DETN (mV)")
    axes.set_title("Detector output, -30 dBm tone from 10 ns")
    axes.legend(loc="lower right")
    _save(figure, path)


def plot_bypass(corners, path):
    from matplotlib.lines import Line2D

    figure, axes = _figure()
    codes = np.arange(CODES)
    for corner, data in corners.items():
        colour = COLOURS[corner]
        axes.plot(codes, data["bypass"], color=colour, marker=".", markersize=3,
                  label=f"{corner}, step {data['step_db']:.1f} dB")
        axes.plot(data["code"], data["bypass"][data["code"]], color=colour, marker="o", markersize=7, fillstyle="none")
    handles, labels = axes.get_legend_handles_labels()
    handles.append(Line2D([], [], color="grey", marker="o", markersize=7, fillstyle="none", linestyle=""))
    labels.append("held code")
    axes.legend(handles, labels, loc="lower center", ncol=3)
    axes.set_xticks(codes)
    axes.set_xlabel("Code (B3..B0)")
    axes.set_ylabel("Gain at 2.44 GHz (dB)")
    axes.set_title("Voltage gain in bypass, by code")
    low = min(data["bypass"].min() for data in corners.values())
    high = max(data["bypass"].max() for data in corners.values())
    axes.set_ylim(low - 0.6 * (high - low), high + 0.1 * (high - low))
    _save(figure, path)


def draw(run, out):
    corners = load_run(run)
    model = load_model(run)
    if model is None:
        print(f"{Path(run) / 'spec' / 'model'} is absent: gain by code drawn without the model")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plot_s11(corners, out / "s11_trimmed.png")
    plot_gain(corners, model, out / "gain_by_code.png")
    plot_nf(corners, out / "nf_by_corner.png")
    plot_detector(corners, out / "detector_step.png")
    bypass = load_bypass(run)
    if bypass is None:
        print(f"{Path(run) / 'spec' / 'bypass'} is absent: no bypass plot")
    else:
        plot_bypass(bypass, out / "gain_bypass.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vibtrim.plots", description="Datasheet plots from a sign-off run folder")
    parser.add_argument("run", help="sign-off run folder, e.g. build/signoff/vibtrim")
    parser.add_argument("out", nargs="?", default="doc", help="folder for the PNGs (default doc)")
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.run, arguments.out)
    except PlotInputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
