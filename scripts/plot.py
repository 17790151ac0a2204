#!/usr/bin/env python3
"""Plots for the README and the datasheet, from bench run folders: python3 scripts/plot.py KIND ... OUT.png"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet
import measure

DPI = 90
TIMING = ["pd", "clk", "clear", "ph1", "hold", "ph2", "ready"]
NOISE = [("noise_phase1", "phase 1, .noise (transistors)"), ("noise_phase2", "phase 2, .noise (transistors)"),
         ("noise_fold_phase2", "phase 2 with folding (model)")]


class PlotError(RuntimeError):
    pass


def plot_track(folder, output):
    table = measure.read_table(Path(folder) / "track.txt", ["time", "error", "ready", "source", "out"])
    time = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(time, table["source"], label="source", linewidth=1)
    top.plot(time, table["out"], label="OUT", linewidth=1, linestyle="--")
    top.plot(time, table["ready"] * 0.1 + 0.5, label="READY (scaled)", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time, table["error"] * 1e3, linewidth=0.6)
    bottom.set_ylabel("OUT - source (mV)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-1, 1)
    top.set_title(f"narcaz unity-gain tracking, 0.2 Vpp 1 kHz, {Path(folder).name}")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def plot_loop(phase1, phase2, output):
    loops = [("phase 1", Path(phase1) / "loop_main.txt", "main"),
             ("phase 1, null self-loop", Path(phase1) / "loop_null.txt", "null"),
             ("phase 2", Path(phase2) / "loop_main.txt", "main")]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for label, path, prefix in loops:
        frequency, gain = measure.loop_gain(path, prefix)
        unity, margin = measure.crossover(frequency, gain)
        text = f"{label}: {unity / 1e6:.2f} MHz, {margin:.1f} deg"
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1, label=text)
        bottom.semilogx(frequency, measure.unwrapped_phase(gain), linewidth=1)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    top.set_ylim(-60, 160)
    top.legend(loc="upper right", fontsize=8)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    bottom.set_ylabel("phase (deg)")
    bottom.set_ylim(-270, 30)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(1e-2, 1e9)
    corners = {Path(phase1).name, Path(phase2).name}
    where = corners.pop() if len(corners) == 1 else f"{Path(phase1).name} (phase 1), {Path(phase2).name} (phase 2)"
    top.set_title(f"loop gain with the switches held, {where}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def plot_wake(folder, output, limit=100e-6):
    table = measure.read_table(Path(folder) / "wake.txt", ["time", "error", "ready", "pd", "supply"])
    time = table["time"]
    pd_fall = measure.crossing(time, table["pd"] - table["supply"] / 2, 0, "fall")
    ready = measure.crossing(time, table["ready"] - table["supply"] / 2, 0, after=pd_fall)

    # whole frames on READY's frame grid, from the first one after PD falls to the end of the run
    first = ready - np.floor((ready - pd_fall) / measure.FRAME) * measure.FRAME
    count = int(np.floor((time[-1] - first) / measure.FRAME))
    averages = measure.frame_averages(time, table["error"], first, count)
    starts = first + measure.FRAME * np.arange(count)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[1, 2])
    top.plot(time * 1e6, table["pd"], label="PD", linewidth=1)
    top.plot(time * 1e6, table["ready"], label="READY", linewidth=1)
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    bottom.plot(time * 1e6, table["error"] * 1e6, linewidth=0.5, label="OUT - source")
    bottom.step(np.append(starts, starts[-1] + measure.FRAME) * 1e6, np.append(averages, averages[-1]) * 1e6,
                where="post", linewidth=1.2, label="frame average")
    bottom.axhspan(-limit * 1e6, limit * 1e6, color="green", alpha=0.1, label=f"±{limit * 1e6:g} uV")
    bottom.set_ylim(-1000, 500)
    bottom.set_ylabel("OUT - source (uV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right", fontsize=8)
    top.set_title(f"wake from power-down with the storage at AVSS, {Path(folder).name}\n"
                  f"READY {(ready - pd_fall) * 1e6:.1f} us after PD falls", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def read_timing(path):
    """Time and the 0/1 level of each sequencer pin, from the table of benches/wake_sequence_tb.sv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0][:1] != ["time"] or not set(TIMING) <= set(lines[0]):
        raise PlotError(f"{path}: header must name time and {' '.join(TIMING)}")
    header = lines[0]
    time, levels = [], {name: [] for name in TIMING}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise PlotError(f"{path}: line {number} has {len(words)} fields, not {len(header)}")
        try:
            time.append(float(words[0]))
        except ValueError:
            raise PlotError(f"{path}: line {number}: unparsed time '{words[0]}'") from None
        for name in TIMING:
            word = words[header.index(name)]
            if word not in ("0", "1"):
                raise PlotError(f"{path}: line {number}: {name} is '{word}'")
            levels[name].append(int(word))
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise PlotError(f"{path}: needs at least two lines in time order")
    return np.array(time), {name: np.array(value) for name, value in levels.items()}


def plot_timing(path, output):
    time, levels = read_timing(path)
    figure, axes = plt.subplots(figsize=(7, 3.6))
    for row, name in enumerate(TIMING):
        base = (len(TIMING) - 1 - row) * 1.5
        axes.step(time * 1e6, base + levels[name], where="post", linewidth=1)
        axes.text(-1.5, base + 0.4, name.upper(), ha="right", va="center", fontsize=8)
    for edge in np.concatenate((np.nonzero(np.diff(levels["pd"]) < 0)[0], np.nonzero(np.diff(levels["ready"]) > 0)[0])):
        axes.axvline(time[edge + 1] * 1e6, color="grey", linewidth=0.5, linestyle=":")
    axes.set_yticks([])
    axes.set_xlim(0, time[-1] * 1e6)
    axes.set_xlabel("time (us)")
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    axes.set_title("wake sequence of rtl/sequencer.sv in Icarus, CLK 200 kHz")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def plot_noise(values_path, output, limit=60):
    values = datasheet.read_values(values_path)
    corners, series = [], {}
    for row, _ in NOISE:
        if row not in values:
            raise PlotError(f"{values_path}: no row {row}")
        series[row] = {}
        for where, value, unit, _ in values[row]:
            if unit != "nV/rtHz":
                raise PlotError(f"{values_path}: row {row} is in {unit}, not nV/rtHz")
            series[row][where] = value
            if where not in corners:
                corners.append(where)
    missing = [f"{row} at {corner}" for row, _ in NOISE for corner in corners if corner not in series[row]]
    if missing:
        raise PlotError(f"{values_path}: no value of {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=(7, 3.5))
    width = 0.8 / len(NOISE)
    for index, (row, label) in enumerate(NOISE):
        axes.bar(np.arange(len(corners)) + (index - (len(NOISE) - 1) / 2) * width,
                 [series[row][corner] for corner in corners], width, label=label)
    axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--", label=f"stretch limit {limit:g} nV/rtHz")
    axes.set_xticks(np.arange(len(corners)), corners)
    axes.set_ylim(0, 1.5 * max(max(series[row].values()) for row in series))
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.legend(fontsize=8, loc="upper left", ncol=2)
    axes.set_title("input noise at 100 Hz (held) and with folding, 100 Hz to 1 kHz")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="kind", required=True)
    for kind, inputs in (("track", ["folder"]), ("loop", ["phase1", "phase2"]), ("wake", ["folder"]),
                         ("timing", ["table"]), ("noise", ["values"])):
        one = sub.add_parser(kind)
        for name in inputs + ["output"]:
            one.add_argument(name)
    args = vars(parser.parse_args(argv))
    kind, output = args.pop("kind"), args.pop("output")
    try:
        globals()[f"plot_{kind}"](*args.values(), output)
    except (PlotError, measure.MeasureError, datasheet.DatasheetError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
