#!/usr/bin/env python3
"""Operating-point headroom of the current sources, cascodes and pairs of bias, main_amp and
null_core, as a command bench: finds each device in $SIGNOFF_NETLIST by its connections (the
extracted null_core renumbers its devices), runs both phases at three input levels, and prints
the least margin above saturation in each phase.

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... python3 scripts/headroom.py
"""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
from measure import MeasureError, checked_figures, spice_init  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# a stacked pair of units is judged by its drain-side device, because the source-side one runs in
# triode by design
DEVICES = {
    "null_core": ["xtail", "xtaila", "xmcp", "xmcn", "xmsp", "xmsn", "xinp", "xinn", "xauxp", "xauxn",
                  "xfoldp", "xfoldn", "xfoldref", "xfoldsink", "xcasp", "xcasn"],
    "bias": ["xm26", "xm29a", "xm13", "xm15", "xm3", "xm4", "xm5", "xm6", "xm25", "xm28", "xm12", "xm14"],
    "main_amp": ["xm3", "xm6", "xm11", "xm1", "xm2", "xm4", "xm5", "xm7", "xm8", "xm9"],
}
PATHS = {"null_core": "xnull", "bias": "xbias", "main_amp": "xmain"}
LEVELS = (-0.1, 0.0, 0.1)


class HeadroomError(RuntimeError):
    pass


def subcircuits(path):
    """{cell: {instance: (model, drain, gate, source)}} for the MOS instances of each subcircuit."""
    try:
        cells = netlist.subcircuits(path)
    except netlist.NetlistError as error:
        raise HeadroomError(str(error)) from None
    devices = {}
    for cell, (_, elements) in cells.items():
        if cell is None:
            continue
        found = devices[cell] = {}
        for words in elements:
            nets = [word for word in words[1:] if "=" not in word]
            if words[0].lower().startswith("x") and len(nets) >= 5 and "fet" in nets[4]:
                found[words[0].lower()] = (nets[4].lower(), nets[0], nets[1], nets[2])
    return devices


def locate(schematic, simulated, cell, instance):
    """The instance of `simulated` that stands for `instance` of the schematic: itself where the
    names survive, otherwise the first device of the same model and gate whose channel joins the
    same nets, with a net that the simulated netlist lacks taken as any unnamed net."""
    try:
        model, drain, gate, source = schematic[cell][instance]
    except KeyError:
        raise HeadroomError(f"{instance} is not a device of the schematic of {cell}") from None
    devices = simulated.get(cell)
    if devices is None:
        raise HeadroomError(f"the simulated netlist has no subcircuit {cell}")
    if instance in devices:
        if devices[instance] != schematic[cell][instance]:
            raise HeadroomError(f"{cell} {instance} is connected otherwise in the simulated netlist")
        return instance, model
    named = {net for entry in schematic[cell].values() for net in entry[1:]}
    present = {net for entry in devices.values() for net in entry[1:]}
    known = {net for net in (drain, source) if net in present}
    for name, (other_model, other_drain, other_gate, other_source) in devices.items():
        if other_model != model or other_gate != gate:
            continue
        channel = {other_drain, other_source}
        unnamed = {net for net in channel if net not in named}
        if known <= channel and len(channel - known) == len(unnamed - known) == 2 - len(known):
            return name, model
    raise HeadroomError(f"no device of the simulated {cell} stands for {instance}")


def control(targets):
    lines = [".control", "let supply = @vavdd[dc]",
             "let worst_phase1 = 1e3", "let worst_phase2 = 1e3", ""]
    lines += ["foreach phase 1 2", "  if $phase = 2", "    alter vph1 dc = 0", "    alter vph2 dc = $&supply",
              "    alter vclear dc = $&supply", "    alter vhold dc = 0", "  end", "  let worst = 1e3",
              f"  foreach level {' '.join(f'{level:g}' for level in LEVELS)}",
              "    let input = supply / 2 + $level", "    alter vsource dc = $&input", "    op"]
    for label, device in targets:
        probe = f"@m.xdut.xcore.{device}"
        lines += [f"    let vds = abs({probe}[vds])", f"    let vdsat = abs({probe}[vdsat])",
                  f"    let id = abs({probe}[id]) * 1e6", "    let margin = (vds - vdsat) * 1e3",
                  f'    echo "phase $phase input $&input {label} vds $&vds vdsat $&vdsat margin_mv $&margin id_ua $&id"',
                  "    if margin < worst", "      let worst = margin", "    end"]
    lines += ["  end", "  if $phase = 1", "    let worst_phase1 = worst", "  else", "    let worst_phase2 = worst",
              "  end", "end", 'echo "figure phase1_mv $&worst_phase1"', 'echo "figure phase2_mv $&worst_phase2"',
              ".endc"]
    return lines


def deck(header, netlist):
    schematic = {}
    for cell in DEVICES:
        schematic.update(subcircuits(ROOT / "spice" / f"{cell}.spice"))
    simulated = subcircuits(netlist)
    targets = []
    for cell, instances in DEVICES.items():
        for instance in instances:
            name, model = locate(schematic, simulated, cell, instance)
            targets.append((f"{PATHS[cell]}.{instance}", f"{PATHS[cell]}.{name}.m{model}"))
    return "\n".join(["narcaz operating-point headroom, both phases held, over the input range",
                      f".include {header}", f".include {netlist}", f".include {ROOT}/spice/narcaz_analog.spice",
                      f".include {ROOT}/benches/held.inc", ""] + control(targets) + [".end", ""])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"headroom: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    try:
        init = spice_init()
    except MeasureError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    (folder / "headroom.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(["set ngbehavior=hsa", "set ng_nomodcheck"] + init) + "\n")
    done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    try:
        if done.returncode:
            raise MeasureError(f"ngspice exited with {done.returncode}")
        values = checked_figures(log, ["phase1_mv", "phase2_mv"], folder / "run.log")
    except MeasureError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
