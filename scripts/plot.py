#!/usr/bin/env python3
"""Plots for the README from a bench's run folder: python3 scripts/plot.py track RUN_FOLDER OUT.png"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure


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
    top.set_title("narcaz unity-gain tracking, 0.2 Vpp 1 kHz, tt, 1.8 V, 27 C")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    kind, folder, output = sys.argv[1:4]
    {"track": plot_track}[kind](folder, output)
