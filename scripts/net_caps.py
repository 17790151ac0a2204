#!/usr/bin/env python3
import argparse
import collections
import re

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"cannot read the capacitance {text}")
    suffix = match.group(2).lower()
    return float(match.group(1)) * SCALE.get(suffix[:1], 1.0) if suffix != "meg" else float(match.group(1)) * 1e6


def main():
    parser = argparse.ArgumentParser(description="sum the parasitic capacitance on nets of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--top", type=int, default=4, help="largest neighbours to list for each net")
    args = parser.parse_args()

    total = collections.defaultdict(float)
    between = collections.defaultdict(float)
    for line in open(args.netlist):
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C") or "=" in words[3]:
            continue
        first, second = words[1].lower(), words[2].lower()
        farads = value(words[3])
        for net, other in ((first, second), (second, first)):
            total[net] += farads
            between[net, other] += farads

    print("| Net | Total (fF) | Largest neighbours (fF) |")
    print("|---|---|---|")
    for net in args.nets:
        neighbours = sorted(((f, o) for (n, o), f in between.items() if n == net), reverse=True)[:args.top]
        listed = ", ".join(f"{other} {farads * 1e15:.2f}" for farads, other in neighbours)
        print(f"| {net} | {total[net] * 1e15:.2f} | {listed} |")


if __name__ == "__main__":
    main()
