#!/usr/bin/env python3
"""Headroom table from the run log of the headroom bench: each device at its least margin over
both phases and the input range.

    python3 scripts/headroom_table.py build/signoff/narcaz.sim.headroom/spec/headroom/ss_rlow/run.log
"""
import re
import sys
from pathlib import Path

LINE = re.compile(r"^phase (\d) input (\S+) (\S+) vds (\S+) vdsat (\S+) margin_mv (\S+) id_ua (\S+)\s*$")


class TableError(RuntimeError):
    pass


def least_margins(path):
    """{device: (margin_mv, phase, input_v, vds, vdsat, id_ua)} at each device's least margin."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    worst = {}
    for line in path.read_text().split("\n"):
        if not line.startswith("phase ") or " vds " not in line:
            continue
        match = LINE.match(line)
        if not match:
            raise TableError(f"{path}: unparsed line '{line}'")
        try:
            level = float(match[2])
            vds, vdsat, margin, current = (float(match[k]) for k in range(4, 8))
        except ValueError:
            raise TableError(f"{path}: unparsed number in '{line}'") from None
        phase, device = match[1], match[3]
        if device not in worst or margin < worst[device][0]:
            worst[device] = (margin, int(phase), level, vds, vdsat, current)
    if not worst:
        raise TableError(f"{path}: no device line")
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        worst = least_margins(argv[0])
    except (TableError, IndexError) as error:
        print(f"headroom_table: {error}", file=sys.stderr)
        return 1
    print("| Device | Phase | Input (V) | VDS (V) | VDSAT (V) | Margin (mV) | ID (uA) |")
    print("|---|---|---|---|---|---|---|")
    for device, (margin, phase, level, vds, vdsat, current) in sorted(worst.items(), key=lambda item: item[1][0]):
        print(f"| {device} | {phase} | {level:.2f} | {vds:.3f} | {vdsat:.3f} | {margin:.0f} | {current:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
