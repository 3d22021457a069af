#!/usr/bin/env python3
"""Generates the datasheet's curves in doc/ from the folder of one whole `signoff run signoff/slicer.toml`:
the normalized transfer from the transfer and model benches, the normalized amplitude against envelope
level from the flatness bench, and the 64-bit pattern as the model decodes it from the model bench.

    python3 scripts/plot_datasheet.py build/signoff/slicer --doc doc
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
TRANSFER_LEVELS = (20e-9, 63e-9, 200e-9)
PATTERN_LEVELS = (20e-9, 200e-9)
AMPLITUDES = 4
IB_NOMINAL = 10e-9
ON_OFF_RATIO = 5.0              # 80% depth
BIT_TIME = 500e-6
EDGE = 20e-6                    # envelope edge of the pattern testbench
SIZE = (6.0, 4.0)               # inches, at 100 dpi
COLOURS = {20e-9: "tab:blue", 63e-9: "tab:green", 200e-9: "tab:orange", "tt": "tab:blue",
           "slow": "tab:purple", "fast": "tab:red"}


class PlotError(Exception):
    pass


# RUN FOLDER

def run_summary(run):
    """Name and verdict of the run, which must be a whole run with its report."""
    report = Path(run) / "report.json"
    try:
        data = json.loads(report.read_text())
    except OSError as error:
        raise PlotError(f"no report of a whole run at {report}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise PlotError(f"{report} does not read as JSON: {error}") from error
    if not isinstance(data, dict) or "name" not in data or "verdict" not in data:
        raise PlotError(f"{report} has no name and verdict")
    return data["name"], data["verdict"]


def run_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise PlotError(f"missing {path}; the run must hold the {bench} bench at {corner}")
    return path


def read_table(path, columns):
    try:
        return model_fit.read_table(path, columns)
    except FitError as error:
        raise PlotError(str(error)) from error


def level_rows(rows, level, key="level", scale=1.0):
    """Rows at one level, where the level column holds the level times scale."""
    chosen = [row for row in rows if math.isclose(row[key], level * scale, rel_tol=1e-6)]
    if not chosen:
        raise PlotError(f"no rows at {level * 1e9:.0f} nA")
    return chosen


# PRINTED FIGURES

def printed_figure(text, name, source="log"):
    """Value of a figure printed as 'name = number'; printed twice, it must agree with itself."""
    values = set()
    for match in re.finditer(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            values.add(float(match.group(1)))
        except ValueError as error:
            raise PlotError(f"{source}: {name} = {match.group(1)} is not a number") from error
    if not values:
        raise PlotError(f"{source}: no figure {name}")
    if len(values) > 1:
        raise PlotError(f"{source}: {name} printed with {len(values)} values")
    value = values.pop()
    if not math.isfinite(value):
        raise PlotError(f"{source}: {name} is not finite")
    return value


def swept_levels(deck):
    """Envelope levels of the flatness deck, from its 'compose levels values' line."""
    match = re.search(r"^\s*compose\s+levels\s+values\s+(.+)$", deck, re.MULTILINE)
    if not match:
        raise PlotError("the flatness deck has no 'compose levels values' line")
    try:
        return [model_fit.spice_number(field) for field in match.group(1).split()]
    except FitError as error:
        raise PlotError(f"flatness levels: {error}") from error


def amplitudes(run, corner):
    """(level, amplitude) of the flatness bench at one corner, both in A."""
    log = run_file(run, "flatness", corner, "run.log")
    levels = swept_levels(run_file(run, "flatness", corner, "run.sp").read_text())
    if len(levels) != AMPLITUDES:
        raise PlotError(f"the flatness deck sweeps {len(levels)} levels, not {AMPLITUDES}")
    text = log.read_text()
    points = []
    for index, level in enumerate(levels):
        value = printed_figure(text, f"amplitude_{index}", str(log))
        if value <= 0:
            raise PlotError(f"{log}: amplitude_{index} = {value} is not positive")
        points.append((level, value * 1e-9))
    return points


# PATTERN

def envelope_trace(sent, on_level, ratio=ON_OFF_RATIO, bit_time=BIT_TIME, edge=EDGE):
    """Corner points of the envelope that the pattern testbench drives, from the first bit on."""
    if not sent:
        raise PlotError("the pattern holds no bits")
    off_level = on_level / ratio
    times = [0.0]
    values = [on_level if sent[0] else off_level]
    for index, bit in enumerate(sent):
        level = on_level if bit else off_level
        if level != values[-1]:
            times.append(index * bit_time)
            values.append(values[-1])
            times.append(index * bit_time + edge)
            values.append(level)
    times.append(len(sent) * bit_time)
    values.append(values[-1])
    return times, values


def pattern_rows(run, corner, level):
    rows = level_rows(read_table(run_file(run, "model", corner, "model_pattern.csv"),
                                 ("level_na", "bit", "sent", "decoded", "isum", "code")), level, "level_na", 1e9)
    if [int(row["bit"]) for row in rows] != list(range(len(rows))):
        raise PlotError(f"model_pattern.csv at {level * 1e9:.0f} nA: bits out of order or missing")
    if any(row["decoded"] not in (0, 1) for row in rows):
        raise PlotError(f"model_pattern.csv at {level * 1e9:.0f} nA: data unknown at a sample")
    return rows


# PLOTS

def pyplot():
    # Imported here so that the tests load the helpers without matplotlib, which CI does not install.
    try:
        import matplotlib
    except ImportError as error:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from error
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def plot_transfer(plt, run):
    transistor = read_table(run_file(run, "transfer", "tt", "transfer.csv"), ("level", "i1", "i2", "isum", "ib"))
    model = read_table(run_file(run, "model", "tt", "model_transfer.csv"),
                       ("level", "i1", "i2", "isum_transistor", "isum_model", "ib"))
    if any(row["ib"] <= 0 for row in transistor + model):
        raise PlotError("the transfer sweeps hold an IB that is not positive")

    def share(row):
        return (row["i1"] - row["i2"]) / (row["i1"] + row["i2"])

    figure, axes = plt.subplots(figsize=SIZE)
    for level in TRANSFER_LEVELS:
        colour = COLOURS[level]
        points = sorted((share(row), row["isum"] / row["ib"]) for row in level_rows(transistor, level))
        axes.plot(*zip(*points), color=colour, label=f"{level * 1e9:.0f} nA, transistors")
        points = sorted((share(row), row["isum_model"] / row["ib"]) for row in level_rows(model, level))
        axes.plot(*zip(*points), color=colour, linestyle="--", label=f"{level * 1e9:.0f} nA, model")
    span = max(abs(share(row)) for row in transistor)
    axes.plot([-span, span], [-span, span], color="black", linewidth=0.8, label="IB (I1 - I2)/(I1 + I2)")
    axes.set_xlabel("(I1 - I2)/(I1 + I2)")
    axes.set_ylabel("isum / IB")
    axes.set_title("Normalized transfer at tt, trim DAC at mid-scale")
    axes.legend(fontsize=7, ncol=2)
    return figure


def plot_amplitude(plt, run):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(20, 200, color="grey", alpha=0.12, label="specified range")
    for corner in CORNERS:
        levels, values = zip(*amplitudes(run, corner))
        axes.plot([level * 1e9 for level in levels], [value * 1e9 for value in values], marker="o",
                  color=COLOURS[corner], label=corner)
    root = math.sqrt(ON_OFF_RATIO)
    ideal = IB_NOMINAL * (root - 1) / (root + 1)
    axes.axhline(ideal * 1e9, color="black", linestyle="--", linewidth=0.8,
                 label=f"IB (sqrt({ON_OFF_RATIO:g}) - 1)/(sqrt({ON_OFF_RATIO:g}) + 1), IB = 10 nA")
    axes.set_xscale("log")
    axes.set_xticks([20, 63, 200, 600], ["20", "63", "200", "600"])
    axes.minorticks_off()
    axes.set_xlabel("envelope on-level (nA)")
    axes.set_ylabel("amplitude at the comparator (nA)")
    axes.set_ylim(0, None)
    axes.set_title("Normalized amplitude, 16-bit pattern at 80% depth")
    axes.legend(fontsize=7)
    return figure


def plot_pattern(plt, run):
    figure, (envelope, current, data) = plt.subplots(3, 1, sharex=True, figsize=SIZE,
                                                     gridspec_kw={"height_ratios": [2, 2, 1.4]})
    for index, level in enumerate(PATTERN_LEVELS):
        colour = COLOURS[level]
        label = f"{level * 1e9:.0f} nA"
        rows = pattern_rows(run, "tt", level)
        sent = [int(row["sent"]) for row in rows]
        times, values = envelope_trace(sent, level)
        envelope.plot([time * 1e3 for time in times], [value * 1e9 for value in values], color=colour, label=label)
        middles = [(row["bit"] + 0.5) * BIT_TIME * 1e3 for row in rows]
        current.plot(middles, [row["isum"] * 1e9 for row in rows], linestyle="none", marker="o" if index else ".",
                     markersize=5 if index else 3, markerfacecolor="none" if index else colour, color=colour,
                     label=label)
        edges = [bit * BIT_TIME * 1e3 for bit in range(len(rows) + 1)]
        decoded = [int(row["decoded"]) for row in rows]
        data.step(edges, [1.5 * index + bit for bit in decoded + decoded[-1:]], where="post", color=colour,
                  label=label)
    envelope.set_yscale("log")
    envelope.set_ylabel("source (nA)")
    envelope.set_title("Pattern 0xF2C8A5A500FF0D37 through the model at tt, after the trim")
    envelope.legend(fontsize=7, loc="lower right")
    current.axhline(0, color="black", linewidth=0.6)
    current.set_ylabel("isum (nA)")
    data.set_yticks([0.5, 2.0], [f"{level * 1e9:.0f} nA" for level in PATTERN_LEVELS])
    data.set_ylabel("data")
    data.set_xlabel("time from the first bit (ms), isum and data sampled at mid-bit")
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/slicer"),
                        help="folder of a whole signoff run of signoff/slicer.toml")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        name, verdict = run_summary(args.run)
        plt = pyplot()
        doc = Path(args.doc)
        if not doc.is_dir():
            raise PlotError(f"no folder {doc}")
        # Every figure is drawn before any is written, so a missing input leaves doc/ as it was.
        figures = {stem: plot(plt, args.run) for stem, plot in
                   (("transfer", plot_transfer), ("amplitude", plot_amplitude), ("pattern", plot_pattern))}
        written = []
        for stem, figure in figures.items():
            path = doc / f"datasheet_{stem}.png"
            figure.tight_layout()
            figure.savefig(path, dpi=100)
            written.append(path)
    except (PlotError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"run {args.run}: {name}, SIGNOFF {verdict}")
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
