#!/usr/bin/env python3
"""gm/ID tables of the SKY130 devices used in narcaz, from ngspice sweeps.

Writes build/gmid/<device>_<corner>.csv and can be queried:
    python3 scripts/gmid.py lookup nfet_01v8_lvt 1.0 15 [--corner tt]
"""
import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8_lvt": +1,
    "nfet_01v8": +1,
    "pfet_01v8": -1,
    "pfet_01v8_hvt": -1,
    "pfet_01v8_lvt": -1,
}
LENGTHS = {
    "nfet_01v8_lvt": [0.35, 0.5, 1, 2, 4, 8],
    "nfet_01v8": [0.15, 0.35, 0.5, 1, 2, 4, 8],
    "pfet_01v8": [0.15, 0.35, 0.5, 1, 2, 4, 8],
    "pfet_01v8_hvt": [0.15, 0.35, 0.5, 1, 2, 4, 8],
    "pfet_01v8_lvt": [0.35, 0.5, 1, 2, 4, 5, 6, 8],
}
CORNERS = ["tt", "ss", "ff"]
WIDTH = 5.0
VDS = 0.6
VGS_STEP = 0.01
NOISE_VGS = np.arange(0.2, 1.81, 0.05)
COLUMNS = ["l_um", "vgs", "id_a", "gm_id", "id_w_a_um", "gm_gds", "ft_hz", "vth", "vn100_nv_um"]


def deck(device, corner, lengths, sign):
    model = f"sky130_fd_pr__{device}"
    lines = [f"* gm/ID sweep {device} {corner}", f".lib {LIB} {corner}", ".temp 27",
             ".option num_threads=1", "vg g 0 dc 0 ac 1", f"vd d 0 {sign * VDS}"]
    for k, length in enumerate(lengths):
        lines += [f"vm{k} d d{k} 0",
                  f"xm{k} d{k} g 0 0 {model} w={WIDTH} l={length} nf=1",
                  f"hn{k} n{k} 0 vm{k} 1"]
    saves = []
    for k in range(len(lengths)):
        inst = f"@m.xm{k}.m{model}"
        saves += [f"{inst}[{p}]" for p in ("id", "gm", "gds", "cgg", "vth")]
    lines += [".control", "set num_threads=1"]

    # flicker at 100 Hz, input-referred at the gate; runs ahead of the save list, which would drop it
    for k in range(len(lengths)):
        for v in NOISE_VGS:
            lines += [f"alter vg dc = {sign * v:.3f}",
                      f"noise v(n{k}) vg dec 1 100 200",
                      "setplot previous", "let vn = inoise_spectrum",
                      f"echo noise {k} {v:.3f} $&vn >> noise.txt", "destroy all"]

    lines += ["save " + " ".join(saves),
              f"dc vg 0 {sign * 1.8} {sign * VGS_STEP}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata dc.txt " + " ".join(saves)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_one(device, corner):
    sign = DEVICES[device]
    lengths = LENGTHS[device]
    with tempfile.TemporaryDirectory() as work:
        Path(work, "sweep.sp").write_text(deck(device, corner, lengths, sign))
        proc = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                              capture_output=True, text=True, timeout=900)
        if proc.returncode != 0 or not Path(work, "dc.txt").exists():
            raise RuntimeError(f"{device} {corner}: ngspice failed\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
        data = np.loadtxt(Path(work, "dc.txt"), skiprows=1)
        noise = {}
        for line in Path(work, "noise.txt").read_text().splitlines():
            _, k, v, vn = line.split()
            noise[(int(k), float(v))] = float(vn)
    vgs = np.abs(data[:, 0])
    rows = []
    for k, length in enumerate(lengths):
        ident, gm, gds, cgg, vth = (np.abs(data[:, 1 + 5 * k + j]) for j in range(5))
        keep = ident > 1e-12
        nv = np.array([noise[(k, round(v, 3))] for v in NOISE_VGS])
        vn_area = nv * np.sqrt(WIDTH * length) * 1e9
        vn_interp = np.interp(vgs, NOISE_VGS, vn_area, left=np.nan, right=np.nan)
        for i in np.nonzero(keep)[0]:
            rows.append([length, vgs[i], ident[i], gm[i] / ident[i], ident[i] / WIDTH,
                         gm[i] / max(gds[i], 1e-15), gm[i] / (2 * np.pi * max(cgg[i], 1e-18)),
                         vth[i], vn_interp[i]])
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{device}_{corner}.csv"
    np.savetxt(path, np.array(rows), delimiter=",", header=",".join(COLUMNS), comments="",
               fmt="%.6g")
    return path


def load(device, corner="tt"):
    path = OUT / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} missing, run `make gmid`")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size == 0:
        raise ValueError(f"{path} holds no rows")
    return table


def lookup(device, length, gm_id, corner="tt"):
    """Operating point of a device of length `length` at the given gm/ID (strong side of the peak)."""
    table = load(device, corner)
    rows = table[np.isclose(table["l_um"], length)]
    if rows.size == 0:
        raise ValueError(f"{device} has no table at L={length}")
    rows = rows[np.argmax(rows["gm_id"]):]
    if not rows["gm_id"].min() <= gm_id <= rows["gm_id"].max():
        raise ValueError(f"gm/ID {gm_id} outside {rows['gm_id'].min():.2f}..{rows['gm_id'].max():.2f}")
    order = np.argsort(rows["gm_id"])
    return {name: float(np.interp(gm_id, rows["gm_id"][order], rows[name][order]))
            for name in COLUMNS if name != "gm_id"} | {"gm_id": gm_id}


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("build")
    query = sub.add_parser("lookup")
    query.add_argument("device", choices=list(DEVICES))
    query.add_argument("length", type=float)
    query.add_argument("gm_id", type=float)
    query.add_argument("--corner", default="tt", choices=CORNERS)
    args = parser.parse_args()

    if args.command == "build":
        jobs = [(d, c) for d in DEVICES for c in CORNERS]
        with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 2)) as pool:
            for path in pool.map(lambda job: run_one(*job), jobs):
                print(f"wrote {path.relative_to(ROOT)}")
        return 0

    point = lookup(args.device, args.length, args.gm_id, args.corner)
    for name in ["gm_id", "vgs", "id_w_a_um", "gm_gds", "ft_hz", "vth", "vn100_nv_um"]:
        print(f"{name:12s} {point[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
