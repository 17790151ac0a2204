#!/usr/bin/env python3
"""Mean, sigma and worst offset of mismatch runs, from the values.csv files that `signoff sim` writes.

    python3 scripts/montecarlo.py build/montecarlo/*.csv --row offset --plot doc/offset_histogram.png
"""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np


class MonteCarloError(RuntimeError):
    pass


def read_values(path, row):
    """{corner: [values]} for one row of a values.csv file."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MonteCarloError(f"{path}: no row, where and value columns")
        for record in reader:
            if record["row"] != row:
                continue
            if "sample" not in record["where"]:
                raise MonteCarloError(f"{path}: '{record['where']}' is not a mismatch sample")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MonteCarloError(f"{path}: unparsed value '{record['value']}'") from None
            if not math.isfinite(value):
                raise MonteCarloError(f"{path}: value '{record['value']}' is not a number")
            values.setdefault(record["where"].split()[0], []).append(value)
    if not values:
        raise MonteCarloError(f"{path}: no value of row {row}")
    return values


def summary(values):
    array = np.asarray(values, float)
    if array.size < 2:
        raise MonteCarloError("at least two samples are needed for a sigma")
    worst = float(array[np.argmax(np.abs(array))])
    return {"samples": int(array.size), "mean": float(array.mean()), "sigma": float(array.std(ddof=1)), "worst": worst}


def plot(groups, output, unit):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    every = np.concatenate([np.asarray(v, float) for v in groups.values()])
    bins = np.linspace(every.min(), every.max(), 31)
    for corner, values in groups.items():
        axes.hist(values, bins=bins, histtype="step", linewidth=1.2, label=f"{corner} ({len(values)})")
    axes.set_xlabel(f"offset ({unit})")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("files", nargs="+")
    parser.add_argument("--row", default="offset")
    parser.add_argument("--unit", default="uV")
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    try:
        groups = {}
        for path in args.files:
            for corner, values in read_values(path, args.row).items():
                groups.setdefault(corner, []).extend(values)
        print(f"| Corner | Samples | Mean ({args.unit}) | Sigma ({args.unit}) | Worst ({args.unit}) |")
        print("|---|---|---|---|---|")
        for corner, values in groups.items():
            result = summary(values)
            print(f"| {corner} | {result['samples']} | {result['mean']:.3f} | {result['sigma']:.3f} | {result['worst']:.3f} |")
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    if args.plot:
        plot(groups, args.plot, args.unit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
