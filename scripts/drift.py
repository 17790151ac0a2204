#!/usr/bin/env python3
"""Offset drift over temperature from model bench runs at the same corner and samples, each
folder holding the run folders (tt, tt_sample_1, ...) of one temperature.

    python3 scripts/drift.py -40:build/drift/cold 27:build/drift/room 125:build/drift/hot
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FIGURES = ("offset_uv", "transistor_offset_uv")
LINE = re.compile(r"^(\w+) = (\S+)$")
TEMPERATURE = re.compile(r"_temp_-?[0-9.]+")


class DriftError(RuntimeError):
    pass


def read_run(path):
    """The model's and the transistors' offsets printed by one model bench run."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"{path}: no such file")
    try:
        return measure.named_values(path.read_text(), FIGURES, LINE, path)
    except measure.MeasureError as error:
        raise DriftError(str(error)) from None


def read_temperature(folder):
    """{run name: offsets} for every run folder of one temperature."""
    folder = Path(folder)
    runs = sorted(path for path in folder.glob("*/command.log"))
    if not runs:
        raise DriftError(f"{folder}: no run folder with a command.log")
    # signoff names a run moved by --at temp=T as CORNER_temp_T[_sample_N]
    return {TEMPERATURE.sub("", path.parent.name): read_run(path) for path in runs}


def drifts(by_temperature):
    """{run: {figure: nV/C}} from the coldest and hottest runs, with the offsets at each
    temperature; every run must be there at every temperature."""
    if len(by_temperature) < 2:
        raise DriftError("two temperatures at least are needed")
    temperatures = sorted(by_temperature)
    runs = set(by_temperature[temperatures[0]])
    for temperature in temperatures[1:]:
        if set(by_temperature[temperature]) != runs:
            raise DriftError(f"the runs at {temperature:g} C differ from those at {temperatures[0]:g} C")
    cold, hot = temperatures[0], temperatures[-1]
    result = {}
    for run in sorted(runs):
        result[run] = {figure: (by_temperature[hot][run][figure] - by_temperature[cold][run][figure]) * 1e3 / (hot - cold)
                       for figure in FIGURES}
        result[run]["offsets"] = {temperature: by_temperature[temperature][run] for temperature in temperatures}
    return result


def table(result):
    temperatures = sorted(next(iter(result.values()))["offsets"])
    heads = [f"model at {t:g} C (uV)" for t in temperatures] + [f"transistors at {t:g} C (uV)" for t in temperatures]
    lines = ["| Run | " + " | ".join(heads) + " | Model drift (nV/C) | Transistor drift (nV/C) |",
             "|---|" + "---|" * (len(heads) + 2)]
    for run, row in result.items():
        cells = [f"{row['offsets'][t]['offset_uv']:.3f}" for t in temperatures]
        cells += [f"{row['offsets'][t]['transistor_offset_uv']:.3f}" for t in temperatures]
        lines.append(f"| {run} | " + " | ".join(cells) + f" | {row['offset_uv']:.2f} | {row['transistor_offset_uv']:.2f} |")
    worst_model = max((row["offset_uv"] for row in result.values()), key=abs)
    worst_transistors = max((row["transistor_offset_uv"] for row in result.values()), key=abs)
    lines += ["", f"Largest drift: model {worst_model:.2f} nV/C, transistors {worst_transistors:.2f} nV/C."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="TEMPERATURE:FOLDER")
    args = parser.parse_args(argv)
    try:
        by_temperature = {}
        for item in args.runs:
            temperature, _, folder = item.partition(":")
            try:
                by_temperature[float(temperature)] = read_temperature(folder)
            except ValueError:
                raise DriftError(f"'{item}' is not TEMPERATURE:FOLDER") from None
        print(table(drifts(by_temperature)))
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
