"""Datasheet plots"""

import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.colors import to_rgb
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from dogleg_vref.deck import command
from dogleg_vref.measure import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RAMPS = ("10u", "10m")
TARGET = 0.600
LSB_PER_PCT = 40.96

PLOTS = ("trim", "codes", "psrr", "loop", "startup", "noise", "model")
TRANSISTOR_PLOTS = PLOTS[:-1]

# file names, as the benches write them
TABLES = {
    "trim": ("vref_vs_temp.txt", ("temp_c", "vref_v")),
    "codes": ("vref_vs_code.txt", ("trim_code", "vref")),
    "psrr": ("psrr_vs_freq.txt", ("frequency", "rejection")),
    "loop": ("loop_vs_freq.txt", ("frequency", "loop_db", "loop_phase")),
    "startup": ("startup_vs_time.txt", ("time", "vdda", "vref")),
    "noise": ("noise_vs_freq.txt", ("frequency", "onoise_spectrum")),
    "model_chips": ("model_chips.txt", ("chip", "code", "trimmed_error_pct", "gain_error_lsb")),
    "model_vref": ("model_vref.txt", ("temp_c", "circuit_v", "model_v")),
}

OUTPUTS = {
    "trim": "vref_temp.png",
    "codes": "vref_codes.png",
    "psrr": "psrr.png",
    "loop": "loop_gain.png",
    "startup": "startup.png",
    "noise": "noise.png",
    "model_chips": "model_gain_error.png",
    "model_vref": "model_vref.png",
}

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
GENERATOR = "python3 -m dogleg_vref.datasheet"
DEFAULT_RUN = "signoff run signoff/dogleg_vref.toml"


class DatasheetError(MeasureError):
    pass


# tables

def read_columns(path, names, minimum_rows=2):
    """A whitespace table whose first line names its columns"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror or error}") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise DatasheetError(f"{path} is empty")

    # header, with or without a leading #
    number, tokens = lines[0]
    header = " ".join(tokens).lstrip("#").split()
    if tuple(header) != tuple(names):
        raise DatasheetError(f"{path}:{number}: columns {' '.join(header) or '(none)'}, expected {' '.join(names)}")

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise DatasheetError(f"{path}:{number}: {len(tokens)} columns, expected {len(names)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}:{number}: value not finite")
        rows.append(row)
    if len(rows) < minimum_rows:
        raise DatasheetError(f"{path} holds {len(rows)} rows, at least {minimum_rows} needed")
    return np.array(rows, dtype=float)


def increasing(path, column, label):
    if np.any(np.diff(column) <= 0):
        raise DatasheetError(f"{path}: {label} does not rise from row to row")


# run folders

class Run:
    """The spec folder of a signoff run or of signoff sim --out"""

    def __init__(self, folder, label):
        folder = Path(folder)
        if not folder.is_dir():
            raise DatasheetError(f"run folder {folder} does not exist")
        self.spec = folder / "spec" if (folder / "spec").is_dir() else folder
        self.label = label

    def folder(self, bench, name):
        path = self.spec / bench / name
        if not path.is_dir():
            raise DatasheetError(f"no run folder {path}; run the {bench} bench at {name}")
        return path

    def samples(self, bench, corner):
        """Mismatch sample folders of a corner, in sample order"""
        found = []
        pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
        bench_folder = self.spec / bench
        if bench_folder.is_dir():
            for path in bench_folder.iterdir():
                match = pattern.fullmatch(path.name)
                if match and path.is_dir():
                    found.append((int(match.group(1)), path))
        return [path for _, path in sorted(found)]

    def table(self, bench, name, key):
        filename, columns = TABLES[key]
        return read_columns(self.folder(bench, name) / filename, columns)


def view(folders):
    """Which netlist of vref_core the transistor runs simulated"""
    views = set()
    for folder in folders:
        cells = folder / "cells.spice"
        try:
            head = cells.read_text().splitlines()[:5]
        except OSError as error:
            raise DatasheetError(f"cannot read {cells} to tell the view: {error.strerror or error}") from error
        if any(re.match(r"\*\s*vref_core, extracted", line) for line in head):
            views.add("extracted")
        elif any(re.match(r"\*\s*vref_core\b", line) for line in head):
            views.add("schematic")
        else:
            raise DatasheetError(f"{cells} does not say which netlist of vref_core it holds")
    if len(views) != 1:
        raise DatasheetError(f"runs of one plot mix the views {sorted(views)}")
    if views == {"extracted"}:
        return "Transistors: vref_core from its extracted layout, the other cells from their schematics"
    return "Transistors: every cell from its schematic"


def conditions(folder):
    """Supply and temperature of a run folder, from the header that signoff wrote"""
    for name in ("header.spice", "run.sp"):
        path = folder / name
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        temp = re.search(r"(?mi)^\.temp\s+(\S+)", text)
        vdd = re.search(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)", text)
        try:
            return float(vdd.group(1)), float(temp.group(1))
        except (AttributeError, ValueError):
            raise DatasheetError(f"{path} gives no .temp or no vdd parameter") from None
    raise DatasheetError(f"no header.spice or run.sp in {folder} to give the supply and temperature")


def corner_label(corner, folder, temperature=True):
    vdd, temp = conditions(folder)
    return f"{corner}, {vdd:g} V, {temp:g} °C" if temperature else f"{corner}, {vdd:g} V"


# figures

def new_figure(rows=1, columns=1, **options):
    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(rows, columns, **options)


def finish(figure, path, source, run_label):
    lines = textwrap.wrap(f"{source}.", 130) + textwrap.wrap(f"Run: {run_label}. Generated by {GENERATOR}.", 130)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.025 * (len(lines) + 0.5), 1, 1))
    metadata = {"Software": GENERATOR, "Description": f"{source}. Run: {run_label}."}
    figure.savefig(path, dpi=DPI, metadata=metadata, pil_kwargs={"optimize": True})
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def tint(corner, fraction=0.6):
    red, green, blue = to_rgb(COLORS.get(corner, "0.3"))
    return tuple(value + (1 - value) * fraction for value in (red, green, blue))


def style(axis):
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.tick_params(labelsize=8)


# plots

def plot_trim(run, corners, out):
    folders = []
    figure, axes = new_figure(1, len(corners), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        nominal = run.folder("trim", corner)
        table = run.table("trim", corner, "trim")
        increasing(nominal, table[:, 0], "temperature")
        samples = run.samples("trim", corner)
        for sample in samples:
            data = run.table("trim", sample.name, "trim")
            increasing(sample, data[:, 0], "temperature")

            # Draw the samples in a light tint without antialiasing, so the PNG stays small.
            axis.plot(data[:, 0], data[:, 1] * 1e3, color=tint(corner), linewidth=0.6, antialiased=False)
        axis.plot(table[:, 0], table[:, 1] * 1e3, color=COLORS.get(corner, "0.3"), linewidth=2)
        axis.axhline(TARGET * 1e3, color="0.4", linewidth=0.8, linestyle=":")
        title = corner_label(corner, nominal, temperature=False)
        axis.set_title(title + (f", {len(samples)} samples" if samples else ""), fontsize=9)
        axis.set_xlabel("Temperature (°C)", fontsize=9)
        axis.set_xticks([-40, 0, 40, 80, 125])
        style(axis)
        folders += [nominal] + samples
    axes[0, 0].set_ylabel("VREF (mV)", fontsize=9)
    figure.suptitle("VREF after trim at 27 °C, nominal (bold) and mismatch samples", fontsize=10)
    finish(figure, out / OUTPUTS["trim"], view(folders), run.label)


def plot_codes(run, corners, out):
    folders = []
    figure, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": (2, 1)})
    for corner in corners:
        folders.append(run.folder("codes", corner))
        table = run.table("codes", corner, "codes")
        codes = table[:, 0]
        if codes.size != 32 or np.any(codes != np.arange(32)):
            raise DatasheetError(f"{folders[-1]}: codes 0 to 31 expected in {TABLES['codes'][0]}")
        vref = table[:, 1]
        center = vref[16]
        steps = (vref[:-1] - vref[1:]) / center * 100
        top.plot(codes, vref, marker=".", markersize=5, linestyle="none", color=COLORS.get(corner, "0.3"),
                 label=corner_label(corner, folders[-1]))
        bottom.plot(codes[:-1] + 0.5, steps, linewidth=1, color=COLORS.get(corner, "0.3"))
    top.axhline(TARGET, color="0.4", linewidth=0.8, linestyle=":")
    for limit in (0.62, 0.66):
        bottom.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")
    top.set_ylabel("VREF (V)", fontsize=9)
    bottom.set_ylabel("Step (%)", fontsize=9)
    bottom.set_xlabel("Trim code", fontsize=9)
    top.set_title("VREF at every trim code", fontsize=10)
    top.legend(fontsize=7.5)
    for axis in (top, bottom):
        style(axis)
    finish(figure, out / OUTPUTS["codes"], view(folders), run.label)


def plot_psrr(run, corners, out):
    folders = []
    figure, axis = new_figure()
    for corner in corners:
        folders.append(run.folder("psrr", corner))
        table = run.table("psrr", corner, "psrr")
        increasing(folders[-1], table[:, 0], "frequency")
        axis.semilogx(table[:, 0], table[:, 1], color=COLORS.get(corner, "0.3"), label=corner_label(corner, folders[-1]))
    axis.axhline(50, color="0.4", linewidth=0.8, linestyle="--", label="50 dB, limit at DC")
    axis.set_xlabel("Frequency (Hz)", fontsize=9)
    axis.set_ylabel("PSRR (dB)", fontsize=9)
    axis.set_title("Supply rejection at code 16, 0.5 pF and 2 pF on VREF", fontsize=10)
    axis.legend(fontsize=7.5)
    style(axis)
    finish(figure, out / OUTPUTS["psrr"], view(folders), run.label)


def crossover(frequency, gain_db, phase):
    """Unity-gain frequency and phase margin, by linear interpolation in log frequency"""
    above = gain_db > 0
    changes = np.flatnonzero(above[:-1] & ~above[1:])
    if changes.size != 1:
        return None
    index = changes[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + fraction * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return 10**log_f, margin


def plot_loop(run, corners, out):
    folders = []
    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    for corner in corners:
        folders.append(run.folder("loop", corner))
        table = run.table("loop", corner, "loop")
        increasing(folders[-1], table[:, 0], "frequency")
        frequency, gain_db, phase = table.T
        found = crossover(frequency, gain_db, phase)
        if found is None:
            raise DatasheetError(f"{folders[-1]}: loop gain does not cross 0 dB exactly once")
        unity, margin = found
        label = (f"{corner_label(corner, folders[-1])}: {gain_db[0]:.1f} dB at DC, {unity / 1e3:.0f} kHz, "
                 f"margin {margin:.0f}°")
        top.semilogx(frequency, gain_db, color=COLORS.get(corner, "0.3"), label=label)
        bottom.semilogx(frequency, phase, color=COLORS.get(corner, "0.3"))
        bottom.plot([unity], [margin - 180], marker="o", markersize=4, color=COLORS.get(corner, "0.3"))
    top.axhline(0, color="0.4", linewidth=0.8)
    bottom.axhline(-180, color="0.4", linewidth=0.8)
    top.set_ylabel("Loop gain (dB)", fontsize=9)
    bottom.set_ylabel("Phase (°)", fontsize=9)
    bottom.set_xlabel("Frequency (Hz)", fontsize=9)
    top.set_title("Loop gain at code 16, 0.5 pF and 2 pF on VREF", fontsize=10)
    top.legend(fontsize=7)
    for axis in (top, bottom):
        style(axis)
    finish(figure, out / OUTPUTS["loop"], view(folders), run.label)


def plot_startup(run, corners, out):
    folders = []
    scales = {"10u": (1e6, "µs"), "10m": (1e3, "ms")}
    checks = {ramp: [] for ramp in RAMPS}
    figure, axes = new_figure(2, 2, sharex="col", gridspec_kw={"height_ratios": (1, 2)})
    for column, ramp in enumerate(RAMPS):
        factor, unit = scales[ramp]
        supply, output = axes[0, column], axes[1, column]
        for corner in corners:
            name = f"{corner}_ramp_{ramp}"
            folders.append(run.folder("startup", name))
            table = run.table("startup", name, "startup")
            time, vdda, vref = table.T
            increasing(folders[-1], time, "time")

            # the bench reads VREF from 100 us after vdda reaches 2.5 V
            reached = np.flatnonzero(vdda >= 2.5)
            if reached.size == 0:
                raise DatasheetError(f"{folders[-1]}: vdda never reaches 2.5 V")
            check = time[reached[0]] + 100e-6

            supply.plot(time * factor, vdda, color=COLORS.get(corner, "0.3"), linewidth=1)
            output.plot(time * factor, vref, color=COLORS.get(corner, "0.3"), linewidth=1,
                        label=corner_label(corner, folders[-1]))
            output.axvline(check * factor, color=COLORS.get(corner, "0.3"), linewidth=0.6, linestyle=":")
            checks[ramp].append((check, time[-1]))

        # show the run up to a little past the latest check
        latest, end = max(checks[ramp])
        output.set_xlim(0, min(end, 1.4 * latest) * factor)
        supply.set_title(f"{ramp[:-1]} {unit} supply ramp", fontsize=10)
        output.set_xlabel(f"Time ({unit})", fontsize=9)
        for axis in (supply, output):
            style(axis)
    axes[0, 0].set_ylabel("vdda (V)", fontsize=9)
    axes[1, 0].set_ylabel("VREF (V)", fontsize=9)
    axes[1, 0].legend(fontsize=7.5, loc="lower right")
    finish(figure, out / OUTPUTS["startup"], view(folders), run.label)


def plot_noise(run, corners, out):
    folders = []
    figure, axis = new_figure()
    for corner in corners:
        folders.append(run.folder("noise", corner))
        table = run.table("noise", corner, "noise")
        increasing(folders[-1], table[:, 0], "frequency")
        if np.any(table[:, 1] <= 0):
            raise DatasheetError(f"{folders[-1]}: noise density not positive")
        axis.loglog(table[:, 0], table[:, 1] * 1e6, color=COLORS.get(corner, "0.3"),
                    label=corner_label(corner, folders[-1]))
    axis.plot([1e3], [1.0], marker="v", color="0.3", linestyle="none", label="1 µV/√Hz at 1 kHz (stretch)")
    axis.set_xlabel("Frequency (Hz)", fontsize=9)
    axis.set_ylabel("Output noise (µV/√Hz)", fontsize=9)
    axis.set_title("Output noise density at code 16", fontsize=10)
    axis.legend(fontsize=7.5)
    style(axis)
    finish(figure, out / OUTPUTS["noise"], view(folders), run.label)


def model_table(run, corner, key):
    filename = TABLES[key][0]
    path = run.spec / "model" / corner / filename
    if not path.is_file():
        raise DatasheetError(f"model file {path} is missing; the model bench must run at {corner} first")
    return read_columns(path, TABLES[key][1])


def plot_model(run, corners, out, model_label):
    source = "Model: the Python model of VREF(T), trimmed by the same rule as the chip"

    # read every model file before drawing
    chip_tables = {corner: model_table(run, corner, "model_chips") for corner in corners}
    vref_tables = {corner: model_table(run, corner, "model_vref") for corner in corners}
    for corner in corners:
        chips = chip_tables[corner][:, 0]
        if np.unique(chips).size != chips.size:
            raise DatasheetError(f"{run.spec / 'model' / corner / TABLES['model_chips'][0]}: chip numbers repeat")
        increasing(run.spec / "model" / corner / TABLES["model_vref"][0], vref_tables[corner][:, 0], "temperature")

    # gain error of the chips
    figure, axis = new_figure()
    tables = chip_tables
    every = np.concatenate([table[:, 3] for table in tables.values()])
    edges = np.histogram_bin_edges(every, bins=40)
    for corner, table in tables.items():
        errors = table[:, 3]
        worst = errors[np.argmax(np.abs(errors))]
        label = f"{corner}: {errors.size} chips, worst {worst:+.1f} LSB"
        axis.hist(errors, bins=edges, histtype="step", color=COLORS.get(corner, "0.3"), linewidth=1.2, label=label)
    axis.set_xlabel("Gain error, worst over -40 to 125 °C (12-bit LSB at full scale)", fontsize=9)
    axis.set_ylabel("Chips", fontsize=9)
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.set_title("Gain error after trim at 27 °C", fontsize=10)
    percent = axis.secondary_xaxis("top", functions=(lambda lsb: lsb / LSB_PER_PCT, lambda pct: pct * LSB_PER_PCT))
    percent.set_xlabel("% of VREF", fontsize=8)
    percent.tick_params(labelsize=8)
    axis.legend(fontsize=7.5)
    style(axis)
    finish(figure, out / OUTPUTS["model_chips"], source, model_label)

    # model against the transistors
    figure, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": (2, 1)})
    for corner in corners:
        temp, circuit, model = vref_tables[corner].T
        top.plot(temp, circuit * 1e3, color=COLORS.get(corner, "0.3"), label=f"{corner}, transistors")
        top.plot(temp, model * 1e3, color=COLORS.get(corner, "0.3"), linestyle="--", label=f"{corner}, model")
        bottom.plot(temp, (model - circuit) * 1e3, color=COLORS.get(corner, "0.3"))
    for limit in (-1.0, 1.0):
        bottom.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")
    top.set_ylabel("VREF (mV)", fontsize=9)
    bottom.set_ylabel("Model - circuit (mV)", fontsize=8)
    bottom.set_xlabel("Temperature (°C)", fontsize=9)
    top.set_title("Model against the transistor runs at the trimmed code", fontsize=10)
    top.legend(fontsize=6.5, ncol=2)
    for axis in (top, bottom):
        style(axis)
    finish(figure, out / OUTPUTS["model_vref"], source + ", against the transistor runs", model_label)


# characteristics

def characteristics(run):
    """Least, typical-corner and greatest value of every row in values.csv"""
    path = run.spec / "values.csv"
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror or error}") from error
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from error

    rows = {}
    for number, record in enumerate(records, start=2):
        try:
            name, where, unit = record["row"], record["where"], record["unit"]
            value = float(record["value"]) if record["value"] else None
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: expected row,where,value,unit,netlist") from None
        entry = rows.setdefault(name, {"unit": unit, "values": [], "tt": [], "netlist": record.get("netlist", "")})
        if value is None:
            continue
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value not finite")
        entry["values"].append(value)
        corner = where.replace(",", " ").split()[0] if where.strip() else ""
        if corner == "tt":
            entry["tt"].append(value)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")

    lines = ["| Row | Min | tt | Max | Unit | Values | Netlist |", "|---|---|---|---|---|---|---|"]
    for name, entry in rows.items():
        values = entry["values"]
        if not values:
            lines.append(f"| {name} | | | | {entry['unit']} | 0 | not measured |")
            continue
        typical = f"{entry['tt'][0]:.4g}" if len(entry["tt"]) == 1 else f"{len(entry['tt'])} values"
        lines.append(f"| {name} | {min(values):.4g} | {typical} | {max(values):.4g} | {entry['unit']} | "
                     f"{len(values)} | {entry['netlist']} |")
    return "\n".join(lines)


# command line

def plot_names(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"plots are {', '.join(PLOTS)}; got {text!r}")
    return names


def corner_names(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise argparse.ArgumentTypeError("no corner given")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("run", type=Path, help="folder that signoff run or signoff sim --out left")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    parser.add_argument("--plots", type=plot_names, default=list(TRANSISTOR_PLOTS),
                        help=f"some of {','.join(PLOTS)} (default: all but model)")
    parser.add_argument("--model", action="store_true", help="add the model plots")
    parser.add_argument("--corners", type=corner_names, default=list(CORNERS))
    parser.add_argument("--run-label", default=DEFAULT_RUN, help="the command that made the run")
    parser.add_argument("--table", action="store_true", help="print min, tt and max of every row of values.csv")
    parser.add_argument("--model-label", help="the run that made the model files (default: the run label)")
    args = parser.parse_args(argv)

    plots = args.plots + (["model"] if args.model and "model" not in args.plots else [])
    run = Run(args.run, args.run_label)
    args.out.mkdir(parents=True, exist_ok=True)

    # print the characteristics
    if args.table:
        print(characteristics(run), flush=True)

    # draw each plot
    drawers = {"trim": plot_trim, "codes": plot_codes, "psrr": plot_psrr, "loop": plot_loop,
               "startup": plot_startup, "noise": plot_noise}
    for name in plots:
        print(f"plotting {name} from {run.spec}", flush=True)
        if name == "model":
            plot_model(run, args.corners, args.out, args.model_label or f"{args.run_label}, bench model")
        else:
            drawers[name](run, args.corners, args.out)


if __name__ == "__main__":
    sys.exit(command(main, "datasheet"))
