#!/usr/bin/env python3
"""Tolerance study of a transient bench: its figure at the deck's own tolerances against a run
with reltol ten times tighter (and chgtol, vntol and abstol with it), on the same samples.

    python3 scripts/convergence.py offset offset_uv --samples 3 --at vdd=1.62
"""
import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOLERANCES = ("reltol", "abstol", "vntol", "chgtol")


def tighter(deck):
    def scale(match):
        return f"{match[1]}={float(match[2]) / 10:g}"

    lines = []
    for line in deck.split("\n"):
        if line.lower().startswith(".options"):
            for name in TOLERANCES:
                if not re.search(rf"\b{name}=", line):
                    raise SystemExit(f"the deck's .options line sets no {name}")
            line = re.sub(rf"\b({'|'.join(TOLERANCES)})=([\d.eE+-]+)", scale, line)
        lines.append(line)
    return "\n".join(lines)


def run(tree, bench, figure, samples, at):
    command = ["signoff", "sim", "signoff/narcaz.toml", bench, "--corner", "tt", "--samples", str(samples)]
    if at:
        command += ["--at", at]
    start = time.time()
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=3600)
    values = {}
    for path in sorted((tree / "build/signoff").glob(f"narcaz.sim.{bench}/spec/{bench}/*/post.log")):
        for line in path.read_text().split("\n"):
            if line.startswith(f"{figure} = "):
                values[path.parent.name] = float(line.split(" = ")[1])
    if not values:
        raise SystemExit(f"no {figure} in {tree}:\n{done.stdout[-3000:]}{done.stderr[-2000:]}")
    return values, time.time() - start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("figure")
    parser.add_argument("--samples", type=int, default=3)
    parser.add_argument("--at", default="")
    args = parser.parse_args()

    results = {}
    for name in ("chosen", "tight"):
        tree = ROOT / "build" / "convergence" / name
        shutil.rmtree(tree, ignore_errors=True)
        tree.mkdir(parents=True)
        for part in ("spice", "benches", "scripts", "signoff", "rtl"):
            shutil.copytree(ROOT / part, tree / part)
        (tree / "build/rtl").mkdir(parents=True)
        shutil.copy(ROOT / "build/rtl/narcaz_cosim.vvp", tree / "build/rtl")
        deck = tree / "benches" / f"{args.bench}.sp"
        if name == "tight":
            deck.write_text(tighter(deck.read_text()))
        results[name] = run(tree, args.bench, args.figure, args.samples, args.at)

    chosen, chosen_seconds = results["chosen"]
    tight, tight_seconds = results["tight"]
    print(f"{'run':32s} {'chosen':>12s} {'tight':>12s} {'difference':>12s}")
    worst = 0.0
    for run_name in sorted(chosen):
        difference = tight[run_name] - chosen[run_name]
        worst = max(worst, abs(difference))
        print(f"{run_name:32s} {chosen[run_name]:12.3f} {tight[run_name]:12.3f} {difference:12.3f}")
    print(f"largest difference = {worst:.3f}")
    print(f"wall time for {len(chosen)} runs in parallel: chosen {chosen_seconds:.0f} s, tight {tight_seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
