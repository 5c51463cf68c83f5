"""Datasheet plots from a sign-off run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from meldflash import model, raw, sine
from meldflash.errors import RawFileError

CORNERS = ("tt", "ss_cold", "ff_hot")
CHANNELS = ("m375", "m225", "m75", "p75", "p225", "p375")
THRESHOLDS_MV = (-375, -225, -75, 75, 225, 375)
CODES = 7
SAMPLES = 30
PLOTS = ("transfer", "sine", "decision", "sigma", "density")
RUNS = Path("build/signoff/flash/spec")

# every PNG is 800 x 500 px and must stay under 100 kB
SIZE_IN = (8, 5)
DPI = 100
LARGEST_KB = 100
METADATA = {"Software": None, "Description": "Drawn by doc/plots.py from a run of signoff/flash.toml"}

VDD_TT = 1.8

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def label(channel):
    return f"d{channel}, {THRESHOLDS_MV[channel]:+d} mV"


def existing(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def read_values(path):
    """Every measured figure of values.csv, keyed by row and where."""
    values = {}
    with open(existing(path), newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: header is not row,where,value,...")
        for line in reader:
            if line["value"]:
                try:
                    values[line["row"], line["where"]] = float(line["value"])
                except ValueError:
                    raise PlotError(f"{path}: {line['row']} at {line['where']}: value {line['value']!r}") from None
    return values


def value(values, row, where, path):
    if (row, where) not in values:
        raise PlotError(f"{path}: no value of {row} at {where!r}")
    return values[row, where]


def figures(path, names):
    """The `name = number` lines of a log, each exactly once."""
    found = {}
    for line in existing(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise PlotError(f"{path}: {match.group(1)} is printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no line {missing[0]} = NUMBER")
    return found


def table(path, header):
    """Rows of a CSV file whose header must read exactly as given."""
    lines = [line for line in existing(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].strip() != ",".join(header):
        raise PlotError(f"{path}: header is not {','.join(header)}")
    rows = [line.split(",") for line in lines[1:]]
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise PlotError(f"{path}, line {number}: {len(row)} fields, not {len(header)}")
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return rows


def numeric(path, text, kind=float):
    try:
        return kind(text)
    except ValueError:
        raise PlotError(f"{path}: {text!r} is not a number") from None


def save(figure, folder, name):
    path = folder / name
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    pyplot.close(figure)
    size = path.stat().st_size / 1024
    if size >= LARGEST_KB:
        raise PlotError(f"{path} is {size:.0f} kB, over {LARGEST_KB} kB")
    print(f"plots: wrote {path} ({size:.0f} kB)")


def transfer(runs, values, values_path, out):
    figure, axes = pyplot.subplots(2, 3, figsize=SIZE_IN, sharex=True, sharey=True)
    for number, corner in enumerate(CORNERS):
        path = runs / "ramp" / corner / "transfer.csv"
        print(f"plots: transfer at {corner} from {path}")
        error = value(values, "threshold_error", corner, values_path)

        # collect each channel's passes
        passes = {}
        for kind, channel, input_mv, bit in table(path, ("pass", "channel", "input_mv", "d")):
            channel, bit = numeric(path, channel, int), numeric(path, bit, int)
            if kind not in ("fine_up", "fine_down") or channel not in range(6) or bit not in (0, 1):
                raise PlotError(f"{path}: row {kind},{channel},{input_mv},{bit} is out of range")
            passes.setdefault((kind, channel), []).append((numeric(path, input_mv), bit))

        # draw each pass against the input's distance from the ideal threshold
        color = f"C{number}"
        for channel, axis in enumerate(axes.flat):
            for kind, style in (("fine_up", "-"), ("fine_down", "--")):
                points = sorted(passes.get((kind, channel), []))
                if len(points) < 2:
                    raise PlotError(f"{path}: channel {channel} has no {kind} sweep")
                inputs, bits = np.array(points).T
                name = f"{corner}, worst error {error:.2f} mV" if kind == "fine_up" and channel == 0 else None
                axis.plot(inputs - THRESHOLDS_MV[channel], bits, style, color=color, drawstyle="steps-mid",
                          linewidth=1.2, label=name)

    for channel, axis in enumerate(axes.flat):
        axis.set_title(label(channel), fontsize=10)
        axis.axvline(0, color="0.6", linewidth=0.8, linestyle=":")
        axis.set_yticks([0, 1])
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("vinp − vinn − threshold (mV)")
    for axis in axes[:, 0]:
        axis.set_ylabel("d")
    figure.legend(loc="lower center", ncol=3, fontsize=9, frameon=False,
                  title="upward sweep solid, downward dashed", title_fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    save(figure, out, "transfer.png")


def sine_codes(runs, values, values_path, out):
    path = runs / "sine" / "tt" / "sine.raw"
    print(f"plots: sine codes at tt from {path}")
    errors = value(values, "function", "tt", values_path)
    judged = value(values, "sine_judged", "tt", values_path)
    try:
        plot = raw.read(existing(path))
    except RawFileError as failure:
        raise PlotError(str(failure)) from None
    time = plot.time

    # the judged conversions, as the sine bench's post reads them
    found = sine.conversions(plot, VDD_TT)
    falling, ends, instants, sampled, codes = found.falling, found.ends, found.instants, found.vin, found.codes
    vin = plot["vinp"] - plot["vinn"]
    ideal = sine.ideal_code(sampled)
    print(f"plots: {len(codes)} conversions, {int(np.sum(codes != ideal))} codes off the ideal "
          f"({errors:.0f} wrong among {judged:.0f} judged in values.csv)")

    # place code c midway between its thresholds, at (c - 3) * 150 mV
    figure, axis = pyplot.subplots(figsize=SIZE_IN)
    shown = (time > falling[0] - 100e-9) & (time < ends[-1])
    axis.plot(time[shown] * 1e6, vin[shown] * 1e3, color="0.75", linewidth=0.5, label="vinp − vinn")
    for threshold in THRESHOLDS_MV:
        axis.axhline(threshold, color="0.6", linewidth=0.6, linestyle=":")
    axis.plot(instants * 1e6, (codes - 3) * 150.0, "_", color="C1", markersize=9, markeredgewidth=2.5,
              label="stage code (right axis)")
    axis.plot(instants * 1e6, sampled * 1e3, ".", color="C0", markersize=6, label="input when gt falls")
    wrong = codes != ideal
    if wrong.any():
        axis.plot(instants[wrong] * 1e6, (codes[wrong] - 3) * 150.0, "x", color="C3", markersize=8,
                  label="code off the ideal")
    axis.set_xlabel("time (µs)")
    axis.set_ylabel("differential input (mV)")
    axis.set_ylim(-650, 650)
    axis.set_title(f"Sine at tt, 4.84375 MHz, 590 mV peak: {errors:.0f} wrong codes among {judged:.0f} judged",
                   fontsize=10)
    right = axis.twinx()
    right.set_ylim(axis.get_ylim())
    right.set_yticks([(code - 3) * 150 for code in range(CODES)], [str(code) for code in range(CODES)])
    right.set_ylabel("stage code")
    axis.legend(loc="lower left", fontsize=8, framealpha=1)
    figure.tight_layout()
    save(figure, out, "sine_codes.png")


def decision_time(runs, out):
    figure, axes = pyplot.subplots(1, 3, figsize=SIZE_IN, sharey=True)
    overdrive = np.logspace(-1, math.log10(600), 200)
    for corner, axis in zip(CORNERS, axes):
        folder = runs / "model" / corner
        print(f"plots: decision time at {corner} from {folder}")
        fits = model.read_parameters(existing(folder / "parameters.txt"))
        path = folder / "decisions.csv"
        points = [(numeric(path, channel, int), numeric(path, mv), numeric(path, ns))
                  for channel, mv, ns in table(path, ("channel", "overdrive_mv", "delay_ns"))]

        for channel in range(6):
            color = f"C{channel}"
            measured = np.array([(mv, ns) for number, mv, ns in points if number == channel])
            if not len(measured):
                raise PlotError(f"{path}: no point of channel {channel}")
            if not np.all(np.isfinite(measured)) or np.any(measured[:, 0] == 0) or np.any(measured[:, 1] <= 0):
                raise PlotError(f"{path}: channel {channel} has a zero overdrive, a delay under 0 or an undefined point")
            _, _, t0, tau = fits[channel]
            axis.plot(overdrive, t0 + tau * np.log(1e3 / overdrive), color=color, linewidth=1,
                      label=label(channel) if corner == CORNERS[0] else None)

            # fill the points above the threshold, leave those below it open
            for above in (True, False):
                chosen = measured[(measured[:, 0] > 0) == above]
                axis.plot(np.abs(chosen[:, 0]), chosen[:, 1], "o", color=color, markersize=4,
                          markerfacecolor=color if above else "none")

        axis.set_xscale("log")
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("overdrive (mV)")
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("clk falling to valid d (ns)")
    figure.legend(loc="lower center", ncol=6, fontsize=8, frameon=False,
                  title="circles: transistors, filled above the threshold and open below; lines: model, t0 + tau ln(1 V / overdrive)", title_fontsize=9)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    save(figure, out, "decision_time.png")


def sigma_histogram(runs, values, values_path, out):
    folder = runs / "sigma"
    print(f"plots: threshold sigma from {SAMPLES} samples under {folder}")
    found = sorted(path.name for path in folder.glob("tt_sample_*")) if folder.is_dir() else []
    expected = sorted(f"tt_sample_{number}" for number in range(1, SAMPLES + 1))
    if found != expected:
        raise PlotError(f"{folder}: {len(found)} sample folders, not tt_sample_1 to tt_sample_{SAMPLES}")
    names = [f"offset_{channel}_mv" for channel in CHANNELS]
    offsets = np.array([[read[name] for name in names]
                        for read in (figures(folder / sample / "run.log", names) for sample in expected)])

    # share one set of 1 mV bins across the channels
    span = math.ceil(np.abs(offsets).max()) + 1
    bins = np.arange(-span, span + 1, 1.0)
    spread = np.linspace(-span, span, 200)
    figure, axes = pyplot.subplots(2, 3, figsize=SIZE_IN, sharex=True, sharey=True)
    for channel, axis in enumerate(axes.flat):
        sigma = value(values, f"sigma_{CHANNELS[channel]}", f"tt, sigma of {SAMPLES} samples", values_path)
        mean = offsets[:, channel].mean()
        axis.hist(offsets[:, channel], bins=bins, color="C0", alpha=0.7)
        axis.plot(spread, SAMPLES * np.exp(-0.5 * ((spread - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)),
                  color="C1", linewidth=1)
        axis.set_title(f"{label(channel)}, σ {sigma:.2f} mV", fontsize=10)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("threshold offset (mV)")
    for axis in axes[:, 0]:
        axis.set_ylabel("samples")
    figure.tight_layout()
    save(figure, out, "sigma_histogram.png")


def code_density(runs, out):
    figure, (axis, below) = pyplot.subplots(2, 1, figsize=SIZE_IN, sharex=True, height_ratios=(2, 1))
    codes = np.arange(CODES)
    width = 0.8 / len(CORNERS)
    for number, corner in enumerate(CORNERS):
        path = runs / "model" / corner / "record.log"
        print(f"plots: code density at {corner} from {path}")
        try:
            counts, samples, amplitude = model.read_record(existing(path).read_text())
        except ValueError as failure:
            raise PlotError(f"{path}: {failure}") from None

        # expect the arcsine density of the same sine on the ideal thresholds
        amplitude *= 1e3
        if amplitude <= max(THRESHOLDS_MV):
            raise PlotError(f"{path}: amplitude {amplitude:.0f} mV does not reach every threshold")
        bounds = np.concatenate(([-amplitude], THRESHOLDS_MV, [amplitude])) / amplitude
        ideal = np.diff(np.arcsin(bounds)) / math.pi * samples

        place = codes + (number - 1) * width
        axis.bar(place, counts, width, color=f"C{number}", label=f"{corner}, {samples:,} samples")
        below.bar(place, 100 * (counts / ideal - 1), width, color=f"C{number}")
        if number == 0:
            axis.plot(codes, ideal, "_", color="black", markersize=30, markeredgewidth=1.5,
                      label=f"ideal thresholds, {amplitude:.0f} mV peak")
    axis.set_ylabel("conversions")
    axis.set_title("Model code density on a full-scale sine", fontsize=10)
    axis.legend(loc="center", fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    below.axhline(0, color="black", linewidth=0.8)
    below.set_xticks(codes)
    below.set_xlabel("stage code")
    below.set_ylabel("against ideal (%)")
    below.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    save(figure, out, "code_density.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a run of signoff/flash.toml.")
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[1],
                        help="project root (default: this checkout)")
    parser.add_argument("--runs", type=Path, help=f"run-folder root (default: ROOT/{RUNS})")
    parser.add_argument("--values", type=Path, help="values.csv of the run (default: RUNS/values.csv)")
    parser.add_argument("--out", type=Path, help="folder for the PNGs (default: ROOT/doc)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="draw these plots alone")
    arguments = parser.parse_args()
    runs = arguments.runs or arguments.root / RUNS
    values_path = arguments.values or runs / "values.csv"
    out = arguments.out or arguments.root / "doc"
    if not runs.is_dir():
        raise PlotError(f"no run folder {runs}: run signoff run signoff/flash.toml first")
    if not out.is_dir():
        raise PlotError(f"no output folder {out}")
    print(f"plots: runs under {runs}, values from {values_path}")
    values = read_values(values_path)

    chosen = arguments.only or PLOTS
    if "transfer" in chosen:
        transfer(runs, values, values_path, out)
    if "sine" in chosen:
        sine_codes(runs, values, values_path, out)
    if "decision" in chosen:
        decision_time(runs, out)
    if "sigma" in chosen:
        sigma_histogram(runs, values, values_path, out)
    if "density" in chosen:
        code_density(runs, out)
    print(f"plots: {len(chosen)} of {len(PLOTS)} plots drawn")


if __name__ == "__main__":
    try:
        import matplotlib
    except ImportError:
        sys.exit("plots: matplotlib is not installed (pip install -e '.[doc]')")
    matplotlib.use("Agg")
    from matplotlib import pyplot
    try:
        main()
    except (PlotError, RawFileError, ValueError) as failure:
        sys.exit(f"plots: {failure}")
