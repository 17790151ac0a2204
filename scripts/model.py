#!/usr/bin/env python3
"""Model bench of narcaz, a signoff command run once for each corner and sample.

Block runs of the offset bench's own hierarchy give each parameter of the real-number model
(rtl/narcaz_model.sv); the model and the whole-circuit offset then run on the same sample, and the
two are compared.

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_VDD=... python3 scripts/model.py [--slow 20]
    python3 scripts/model.py --again RUN_FOLDER [--slow 20] --change 'step_*=0' --change gm_null=2
"""
import argparse
import fnmatch
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import netlist  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"bias": "xdut.xanalog.xcore.xbias", "main_amp": "xdut.xanalog.xcore.xmain",
         "null_core": "xdut.xanalog.xcore.xnull"}
CLOCK = 5e-6
PD_FALL = 2e-6
STOP = 110e-6
# storage levels are compared against at least this much, so that a level near zero cannot
# turn a small difference into a large percentage
LEVEL_FLOOR = 1e-3
SIMULATION_LIMIT = 1500

NODES = {
    "vref": "xdut.xanalog.xcore.vref",
    "vcn": "xdut.xanalog.vcn",
    "vcnr": "xdut.xanalog.xcore.xnull.vcnr",
    "vcm": "xdut.xanalog.xcore.vcm",
    "vcmr": "xdut.xanalog.xcore.vcmr",
    "no": "xdut.xanalog.xcore.xnull.no",
}
PARAMETERS = ["vos_main", "k_main", "f_main", "vos_null", "k_null", "a_null", "gm_null", "no_low", "no_high",
              "c_no", "c_n", "c_m",
              "step_vcn_ph1", "step_vcnr_ph1", "step_no_ph1", "step_vcm_ph2", "step_vcmr_ph2", "step_no_ph2",
              "step_vcm_hold", "step_vcmr_hold", "step_vcn_hold", "step_vcnr_hold",
              "level_vcnr", "tau_vcnr", "level_vcmr", "tau_vcmr",
              "droop_vcn", "droop_vcnr", "droop_vcm", "droop_vcmr",
              "kick_ph2_rise", "kick_ph2_fall", "tau_ph2_rise", "tau_ph2_fall", "share_ph2",
              "charge_clear", "tau_clear", "response_step"]
# OUT's response to a unit charge on it, one value a line at every response_step from the charge
RESPONSE = "out_response"
DC_OPTIONS = ".options reltol=1e-6 vntol=1e-10 abstol=1e-15 gmin=1e-15"
# the null amplifier's sweeps pass through a gain of tens of thousands, where the tolerances of the
# main run stop Newton's method short of convergence on some samples; its crossings are interpolated
# between points tens of millivolts apart at no, so these looser ones cost no accuracy. a sweep's
# first point starts from a railed no, which the low-noise core's degenerated sources and sinks
# reach only after more than ngspice's default 50 iterations at ff and ss. ngspice solves that
# first point under itl1 rather than itl2, and the aux sweep of one ss sample needs 1000 there
NULL_OPTIONS = ".options reltol=1e-5 vntol=1e-9 abstol=1e-14 itl1=1000 itl2=500"
TRAN_OPTIONS = ".options reltol=1e-4 trtol=7 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear"
DELVTO = re.compile(r"^@(m\.\S+)\[delvto\]\s*=\s*(\S+)\s*$")


class ModelError(RuntimeError):
    pass


# devices of the IP

def mos_devices(path):
    """Instance path of every MOS of bias, main_amp and null_core as placed in the offset bench,
    in the order of the netlist."""
    try:
        cells = netlist.subcircuits(path)
    except netlist.NetlistError as error:
        raise ModelError(str(error)) from None
    found = []

    def walk(cell, prefix):
        if cell not in cells:
            raise ModelError(f"{path}: no subcircuit {cell}")
        for words in cells[cell][1]:
            if not words[0].lower().startswith("x"):
                continue
            nets = [word for word in words[1:] if "=" not in word]
            model = nets[-1].lower()
            if model.startswith("sky130_fd_pr__") and "fet" in model:
                found.append(f"m.{prefix}.{words[0].lower()}.m{model}")
            elif model in cells:
                walk(model, f"{prefix}.{words[0].lower()}")
            elif not model.startswith("sky130_fd_pr__"):
                raise ModelError(f"{path}: {cell} places {model}, which the netlist does not define")

    for cell, prefix in CELLS.items():
        walk(cell, prefix)
    if not found:
        raise ModelError(f"{path}: no MOS device in {', '.join(CELLS)}")
    return found


def threshold_lines(devices):
    return [f"print @{device}[delvto]" for device in devices]


def thresholds(log, source):
    """{device: threshold shift} printed by a run before its first analysis."""
    values = {}
    for line in log.split("\n"):
        match = DELVTO.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{source}: unparsed threshold line '{line.strip()}'") from None
    if not values:
        raise ModelError(f"{source}: no threshold printed")
    return values


def threshold_differences(reference, other, devices):
    """Devices whose threshold shift differs between two runs, or that one of them lacks."""
    differ = []
    for device in devices:
        if device not in reference or device not in other:
            differ.append(f"{device} missing")
        elif reference[device] != other[device]:
            differ.append(f"{device} {reference[device]:.6g} against {other[device]:.6g}")
    return differ


# decks

def cell_netlist(name):
    """One standard cell's subcircuit, read from the kit's netlist of sky130_fd_sc_hd."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError(f"{path}: no subcircuit {name}")
    return match.group(0) + "\n"


def prepare(folder, slow):
    """The shared files of every deck in the run folder: the sequencer's co-simulation, the
    standard cells, the whole circuit and its stimulus (the clock slowed `slow` times)."""
    cosim = folder / "cosim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(cosim), str(ROOT / "rtl/narcaz_cosim.sv"),
                            str(ROOT / "rtl/sequencer.sv")], capture_output=True, text=True)
    if build.returncode:
        raise ModelError(f"iverilog (sequencer): {build.stderr.strip()}")
    (folder / "standard_cells.spice").write_text(cell_netlist("sky130_fd_sc_hd__buf_2"))
    whole = (ROOT / "benches/narcaz.inc").read_text()
    if "$ROOT/build/rtl/narcaz_cosim.vvp" not in whole:
        raise ModelError("benches/narcaz.inc does not name the co-simulation as expected")
    # relative to the run folder, because ngspice lowers the case of a model's string parameters
    whole = whole.replace("$ROOT/build/rtl/narcaz_cosim.vvp", f"./{cosim.name}")
    (folder / "narcaz.inc").write_text(whole)

    # the block runs force the sequencer's outputs and leave out its co-simulation, which ngspice
    # cannot start again for a second analysis (it then warns, and at times waits for ever)
    lines = whole.split("\n")
    cosim_lines = [line for line in lines if line.startswith("asequencer ") or line.startswith(".model sequencer_rtl ")]
    if len(cosim_lines) != 2:
        raise ModelError("benches/narcaz.inc does not place the co-simulated sequencer as expected")
    (folder / "narcaz_forced.inc").write_text("\n".join(line for line in lines if line not in cosim_lines))

    # the edge run drives the sequencer's output buffers as its bridges do, so that every phase
    # line reaches null_core with the edge and the skew of the whole circuit
    bridge_lines = [line for line in lines if line.startswith("alogic_out ") or line.startswith(".model logic_out ")]
    if len(bridge_lines) != 2 or "t_rise=1n t_fall=1n" not in bridge_lines[1]:
        raise ModelError("benches/narcaz.inc does not place the sequencer's output bridges as expected")
    (folder / "narcaz_buffered.inc").write_text(
        "\n".join(line for line in lines if line not in cosim_lines + bridge_lines))

    # the edge run reads the current that null_core draws from INN (OUT) through a source of 0 V
    # in series with its pin, which leaves the devices and their order as they are
    analog = (ROOT / "spice/narcaz_analog.spice").read_text().split("\n")
    pins = "xnull AVDD AVSS INP INN "
    placed = [k for k, line in enumerate(analog) if line.startswith(pins)]
    if len(placed) != 1:
        raise ModelError("spice/narcaz_analog.spice does not place null_core on INP and INN as expected")
    line = analog[placed[0]]
    analog[placed[0]:placed[0] + 1] = ["xnull AVDD AVSS INP null_inn " + line[len(pins):],
                                       "vprobe_inn INN null_inn 0"]
    (folder / "narcaz_analog_probed.spice").write_text("\n".join(analog))
    stimulus = (ROOT / "benches/stimulus.inc").read_text()
    clock = "pulse(0 {vdd} 1u 2n 2n 2.498u 5u)"
    if clock not in stimulus:
        raise ModelError("benches/stimulus.inc does not hold the expected clock")
    period = CLOCK * slow
    (folder / "stimulus.inc").write_text(stimulus.replace(
        clock, f"pulse(0 {{vdd}} 1u 2n 2n {(period / 2 - 2e-9) * 1e6:.6g}u {period * 1e6:.6g}u)"))


def head(title, header, circuit, folder, whole="narcaz_forced.inc", analog=None):
    analog = ROOT / "spice/narcaz_analog.spice" if analog is None else analog
    return [title, f".include {header}", f".include {circuit}", f".include {folder}/standard_cells.spice",
            f".include {folder}/{whole}", f".include {analog}", f".include {folder}/stimulus.inc", ""]


def forced(levels):
    """Sources that hold the sequencer's outputs and chosen nodes, by hierarchical name."""
    pins = {"ph1": "xdut.ph1", "ph2": "xdut.ph2", "clear": "xdut.clear", "hold": "xdut.hold"}
    lines = []
    for name, level in levels.items():
        node = pins.get(name) or NODES.get(name) or name
        lines.append(f"vf_{name} {node} 0 {level}")
    return lines


def main_deck(header, circuit, folder, devices):
    """Main amplifier in unity gain, its storage pair forced: offset, aux gain and bandwidth."""
    vref, vcm, vcmr = (f"v({NODES[name]})" for name in ("vref", "vcm", "vcmr"))
    lines = head("narcaz model: main amplifier", header, circuit, folder) + [
        "vsource source 0 {vdd/2}", "vpd pd_source 0 0",
        *forced({"ph1": 0, "ph2": 0, "clear": "{vdd}", "hold": 0, "vcm": "{0.57*vdd}", "vcmr": "{0.57*vdd}"}),
        DC_OPTIONS, ".control", *threshold_lines(devices)]
    # values carried from one analysis to the next pass through variables, which keep six digits,
    # so every figure is printed from the plot that holds its own vectors
    lines += ["op", f"let level = {vref}", 'set reference = "$&level"', "alter vf_vcm dc = $reference",
              "alter vf_vcmr dc = $reference"] * 2
    for name, shift in (("middle", 0), ("up", 1e-3), ("down", -1e-3)):
        lines += [f"let level = $reference + {shift:g}", "alter vf_vcm dc = $&level", "op",
                  f"let shift_{name} = v(OUT) - v(source)", f"let pair_{name} = {vcm} - {vcmr}",
                  f"print shift_{name} pair_{name}"]
    lines += ["alter vf_vcm dc = $reference", "alter @vf_vcm[acmag] = 1", "ac dec 40 1k 100meg",
              "let gain = vm(OUT)", "let level = gain[0] / sqrt(2)",
              "meas ac f_main when gain = level fall = 1", ".endc", ".end", ""]
    return lines


def null_setup(title, header, circuit, folder, devices, record=()):
    """The null amplifier in phase 2 with OUT and the null storage pair forced, its output no on
    the vcm node, and OUT swept coarsely and then finely through the point where no crosses VREF,
    which is left in the variable `fine`. `record` runs on the fine sweep's plot."""
    no, vref = f"v({NODES['vcm']})", f"v({NODES['vref']})"
    return head(title, header, circuit, folder) + [
        "vsource source 0 {vdd/2}", "vpd pd_source 0 0",
        *forced({"ph1": 0, "ph2": "{vdd}", "clear": 0, "hold": 0, "out": "{vdd/2}",
                 "vcn": "{0.57*vdd}", "vcnr": "{0.57*vdd}"}),
        NULL_OPTIONS, ".control", *threshold_lines(devices),
        *["op", f"let level = {vref}", 'set reference = "$&level"', "alter vf_vcn dc = $reference",
          "alter vf_vcnr dc = $reference"] * 2,
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "let low = @vavdd[dc] / 2 - 20e-3", "let high = @vavdd[dc] / 2 + 20e-3",
        "dc vf_out $&low $&high 20e-6",
        f"let offset_no = {no} - {vref}", "meas dc coarse when offset_no = 0 cross = 1",
        'set coarse = "$&coarse"',
        # the coarse sweep drives no into both of its limits
        "let null_low = vecmin(offset_no)", "let null_high = vecmax(offset_no)", "print null_low null_high",
        "let low = $coarse - 200e-6", "let high = $coarse + 200e-6",
        "dc vf_out $&low $&high 1e-6", f"let offset_no = {no} - {vref}", *record,
        "meas dc fine when offset_no = 0 cross = 1", 'set fine = "$&fine"']


def null_deck(header, circuit, folder, devices):
    """Null amplifier as in null_setup, then a sweep of vcn with OUT moved, and the
    transconductance into the vcm node at the crossing."""
    columns = "offset_no out source pair"
    sweep = [f"let offset_no = v({NODES['vcm']}) - v({NODES['vref']})", "let out = v(OUT)",
             "let source = v(source)", f"let pair = v({NODES['vcnr']}) - v({NODES['vcn']})"]
    return null_setup("narcaz model: null amplifier", header, circuit, folder, devices,
                      record=[*sweep, f"wrdata null_out.txt {columns}"]) + [
        # 100 uV at OUT moves the crossing by gm_pair / gm_aux times that, about 3.5 mV at ss_rlow
        "let moved = $fine + 100e-6", "alter vf_out dc = $&moved",
        "let low = $reference - 6e-3", "let high = $reference + 6e-3",
        "dc vf_vcn $&low $&high 10e-6", *sweep, f"wrdata null_aux.txt {columns}",
        "alter vf_out dc = $fine", "alter vf_vcn dc = $reference", "alter @vf_out[acmag] = 1",
        "ac lin 3 100k 101k",
        f"let gain = vm({NODES['vcm']})", "let g_over_c = gain[0] * 2 * pi * frequency[0]", "print g_over_c",
        ".endc", ".end", ""]


TIE = 1e6
TWIN_FREQUENCY = 200e3


def capacitance_deck(header, circuit, folder, devices):
    """Every switch open and each storage node and no tied to VREF's level through 1 MOhm, so
    that no sits near its working level: capacitance from the imaginary part of each node's
    admittance to an AC current at 1 MHz, which the ties leave out. Then each twin with its own
    phase switch closed: its refresh time constant through its resistor, its capacitance over
    the conductance that the resistor adds to the tie, at 200 kHz."""
    lines = head("narcaz model: node capacitance", header, circuit, folder) + [
        "vsource source 0 {vdd/2}", "vpd pd_source 0 0",
        *forced({"ph1": 0, "ph2": 0, "clear": 0, "hold": 0}), "vlevel level 0 {0.57*vdd}"]
    for name in ("no", "vcn", "vcnr", "vcm", "vcmr"):
        lines += [f"rtie_{name} {NODES[name]} level {TIE:g}"]
    for name in ("no", "vcn", "vcm", "vcnr", "vcmr"):
        lines += [f"iac_{name} 0 {NODES[name]} dc 0 ac 0"]
    lines += [DC_OPTIONS, ".control", *threshold_lines(devices), "op", f"let level = v({NODES['vref']})",
              "alter vlevel dc = $&level"]
    for name in ("no", "vcn", "vcm"):
        lines += [f"alter @iac_{name}[acmag] = 1", "ac lin 3 1meg 1.01meg",
                  f"let admittance = 1 / v({NODES[name]})",
                  f"let c_{name} = imag(admittance[0]) / (2 * pi * frequency[0])", f"print c_{name}",
                  f"alter @iac_{name}[acmag] = 0"]
    for name, phase in (("vcnr", "ph1"), ("vcmr", "ph2")):
        lines += ["let high = @vavdd[dc]", f"alter vf_{phase} dc = $&high", f"alter @iac_{name}[acmag] = 1",
                  f"ac lin 3 {TWIN_FREQUENCY:g} {TWIN_FREQUENCY * 1.01:g}", f"let admittance = 1 / v({NODES[name]})",
                  f"let tau_{name} = imag(admittance[0]) / (2 * pi * frequency[0] * (real(admittance[0]) - {1 / TIE:g}))",
                  f"print tau_{name}", f"alter @iac_{name}[acmag] = 0", f"alter vf_{phase} dc = 0"]
    return lines + [".endc", ".end", ""]


EDGE_TIMES = {"clear_fall": 2e-6, "ph1_fall_1": 9.5e-6, "ph2_rise_1": 12e-6, "ph2_fall_1": 19.5e-6,
              "ph1_rise_2": 22e-6, "ph1_fall_2": 29.5e-6, "ph2_rise_2": 32e-6, "ph2_fall_2": 39.5e-6}
EDGE = 1e-9
HOLD_WINDOW = (40e-6, 60e-6)
# a storage pair's step is read this long before and after its switches open, in the edge run and
# in the comparison alike; the pair takes about 0.3 us to settle after VREF's kick at the edge
STEP_BEFORE = 50e-9
STEP_AFTER = 1e-6


def pwl(rises, falls, start_high):
    points = [(0.0, start_high)]
    for at, high in sorted([(t, 1) for t in rises] + [(t, 0) for t in falls]):
        points += [(at, 1 - high), (at + EDGE, high)]
    return "pwl(" + " ".join(f"{at:.6g} {'{vdd}' if level else 0}" for at, level in points) + ")"


def edge_deck(header, circuit, folder, devices):
    """Two frames driven from forced phase pins after a reset, then every switch open: the step
    that each opening switch leaves, the droop of each held node, OUT and INP at each edge, and
    the current that null_core draws from OUT."""
    times = EDGE_TIMES
    sources = [
        f"vf_ph1 xdut.ph1_r 0 {pwl([times['clear_fall'], times['ph1_rise_2']], [times['ph1_fall_1'], times['ph1_fall_2']], 0)}",
        f"vf_ph2 xdut.ph2_r 0 {pwl([times['ph2_rise_1'], times['ph2_rise_2']], [times['ph2_fall_1'], times['ph2_fall_2']], 0)}",
        f"vf_clear xdut.clear_r 0 {pwl([], [times['clear_fall']], 1)}",
        f"vf_hold xdut.hold_r 0 {pwl([], [times['ph1_fall_1']], 1)}",
        "vf_ready xdut.ready_r 0 0"]
    # "no" is a word of ngspice's control language, so the vector of node no is named null_out
    vectors = {"vcn": "vcn", "vcnr": "vcnr", "vcm": "vcm", "vcmr": "vcmr", "no": "null_out", "vref": "vref"}
    probe = "v.xdut.xanalog.xcore.vprobe_inn#branch"
    return head("narcaz model: switch edges and hold leakage", header, circuit, folder, "narcaz_buffered.inc",
                folder / "narcaz_analog_probed.spice") + [
        "vsource source 0 {vdd/2}", "vpd pd_source 0 0", *sources, TRAN_OPTIONS, ".control",
        *threshold_lines(devices),
        "save " + " ".join(f"v({NODES[name]})" for name in vectors) + f" v(OUT) v(INP) v(source) {probe}",
        f"tran 1n {HOLD_WINDOW[1] * 1e6:g}u 0 5n",
        *[f"let {vector} = v({NODES[name]})" for name, vector in vectors.items()],
        "let out = v(OUT) - v(source)", "let inp = v(INP) - v(source)",
        f"let null_inn = {probe}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "wrdata edges.txt " + " ".join(vectors.values()) + " out inp null_inn",
        ".endc", ".end", ""]


# the response run puts a test charge on OUT with every phase low and CLEAR and HOLD high, as they
# are just before CLEAR falls; the charge is about the largest that null_core takes there
RESPONSE_AT = 1e-6
RESPONSE_CURRENT = 20e-6
RESPONSE_RAMP = 0.5e-9
RESPONSE_FLAT = 1e-9
TEST_CHARGE = RESPONSE_CURRENT * (RESPONSE_RAMP + RESPONSE_FLAT)
RESPONSE_STEP = 2e-9
RESPONSE_SPAN = 400e-9


def response_deck(header, circuit, folder, devices):
    """OUT after a test charge on it, the whole circuit in unity gain and null_core as it is just
    before CLEAR falls: the response of the main amplifier's output to a charge there."""
    at, ramp, flat = RESPONSE_AT, RESPONSE_RAMP, RESPONSE_FLAT
    pulse = (f"pwl(0 0 {at:.6g} 0 {at + ramp:.6g} {RESPONSE_CURRENT:g} {at + ramp + flat:.6g} {RESPONSE_CURRENT:g} "
             f"{at + 2 * ramp + flat:.6g} 0)")
    return head("narcaz model: response of OUT to a charge", header, circuit, folder, "narcaz_buffered.inc") + [
        "vsource source 0 {vdd/2}", "vpd pd_source 0 0", "vf_ph1 xdut.ph1_r 0 0", "vf_ph2 xdut.ph2_r 0 0",
        "vf_clear xdut.clear_r 0 {vdd}", "vf_hold xdut.hold_r 0 {vdd}", "vf_ready xdut.ready_r 0 0",
        f"itest 0 OUT {pulse}", TRAN_OPTIONS, ".control", *threshold_lines(devices),
        "save v(OUT) v(source)", f"tran 0.2n {(at + RESPONSE_SPAN + 100e-9) * 1e6:g}u 0 0.5n",
        "let out = v(OUT) - v(source)", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "wrdata response.txt out", ".endc", ".end", ""]


STARTUP_COLUMNS = ["time", "error", "supply", "ph1", "ph2", "clear", "vcn", "vcnr", "vcm", "vcmr"]


def offset_deck(header, circuit, folder, devices, slow):
    """The offset bench's own deck, with the threshold lines ahead of its analysis, its run
    stretched with the clock, and one more table that holds CLEAR for the first frames."""
    text = (ROOT / "benches/offset.sp").read_text()
    replace = {".include narcaz.inc": f".include {folder}/narcaz.inc",
               ".include ../spice/narcaz_analog.spice": f".include {ROOT}/spice/narcaz_analog.spice",
               ".include stimulus.inc": f".include {folder}/stimulus.inc",
               "tran 5n 110u 0 20n": f"tran 5n {run_length(slow) * 1e6:.6g}u 0 20n",
               ".control": "\n".join([".control", *threshold_lines(devices), "save v(xdut.clear)"]),
               ".endc": "\n".join(["let clear = v(xdut.clear)",
                                   "wrdata startup.txt " + " ".join(STARTUP_COLUMNS[1:]), ".endc"])}
    lines = text.split("\n")
    for old, new in replace.items():
        if sum(line.strip() == old for line in lines) != 1:
            raise ModelError(f"benches/offset.sp does not hold exactly one '{old}'")
        lines = [new if line.strip() == old else line for line in lines]
    return [lines[0], f".include {header}", f".include {circuit}", f".include {folder}/standard_cells.spice"] + lines[1:]


def run_length(slow):
    return PD_FALL + (STOP - PD_FALL) * slow


# runs

def simulate(folder, name, lines):
    (folder / f"{name}.sp").write_text("\n".join(lines))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=SIMULATION_LIMIT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {SIMULATION_LIMIT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise ModelError(f"{name}: ngspice exited with {done.returncode}")
    trouble = measure.log_trouble(log)
    if "Unable to open input file" in log:
        trouble.append("the sequencer's co-simulation did not start")
    if trouble:
        raise ModelError(f"{name}: {'; '.join(trouble)}")
    return log


def droop(time, signal, start, stop):
    """Slope of a least-squares line through `signal` over [start, stop], V/s."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or inside.sum() < 3:
        raise ModelError(f"the droop window {start:g} to {stop:g} s is not inside the run")
    return float(np.polyfit(time[inside] - start, signal[inside], 1)[0])


# a twin's level is read over the end of its first phase
LEVEL_WINDOW = 0.5e-6


def edge_parameters(path):
    """Steps at each opening switch and droops of the held nodes, from the edge run's table. A
    storage node's step is read once it has settled and excludes its droop over that time, which
    the model adds itself; no moves on after its step, so its step is read at once."""
    try:
        table = measure.read_table(path, ["time", "vcn", "vcnr", "vcm", "vcmr", "null_out", "vref", "out", "inp",
                                          "null_inn"])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    time = table["time"]
    found = {f"droop_{node}": droop(time, table[node], *HOLD_WINDOW) for node in ("vcn", "vcnr", "vcm", "vcmr")}

    def step(node, edge):
        try:
            if node == "null_out":
                return measure.steps(time, table[node], [EDGE_TIMES[edge] + EDGE], 5e-9, 20e-9)[0]
            change = measure.steps(time, table[node], [EDGE_TIMES[edge] + EDGE], STEP_BEFORE, STEP_AFTER)[0]
        except MeasureError as error:
            raise ModelError(f"{path}: {error}") from None
        return change - found[f"droop_{node}"] * STEP_AFTER

    found.update({
        "step_vcn_ph1": step("vcn", "ph1_fall_2"),
        "step_vcnr_ph1": step("vcnr", "ph1_fall_2"),
        "step_no_ph1": step("null_out", "ph1_fall_2"),
        "step_vcm_ph2": step("vcm", "ph2_fall_2"),
        "step_vcmr_ph2": step("vcmr", "ph2_fall_2"),
        "step_no_ph2": step("null_out", "ph2_fall_2"),
        "step_vcm_hold": step("vcm", "ph1_fall_1"),
        "step_vcmr_hold": step("vcmr", "ph1_fall_1"),
    })
    # HOLD falls with the first PH1 fall, where the null pair steps by more than at a PH1 fall alone
    for node in ("vcn", "vcnr"):
        found[f"step_{node}_hold"] = step(node, "ph1_fall_1") - found[f"step_{node}_ph1"]

    # the level that each twin reaches through its resistor by the end of its first phase
    for node, fall in (("vcnr", "ph1_fall_1"), ("vcmr", "ph2_fall_1")):
        try:
            found[f"level_{node}"] = measure.average(time, table[node] - table["vref"],
                                                     EDGE_TIMES[fall] - LEVEL_WINDOW, EDGE_TIMES[fall])
        except MeasureError as error:
            raise ModelError(f"{path}: {error}") from None
    found.update(kick_parameters(table, path))
    return found


# OUT and INP are read over this span after each PH2 edge, from their level this long before it
KICK_BEFORE = 20e-9
KICK_AFTER = 300e-9
# null_core's fold node is back from the output limit within this time after CLEAR falls. the
# self-loop then moves the charge on by a few percent over microseconds, too slowly to reach OUT
RELEASE_SPAN = 200e-9


def excursion(time, signal, at, before, after):
    """Area of `signal` less its value `before` the event at `at`, up to `after` it, and the
    excursion's first moment in time about `at` over that area (its delay)."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    start, stop = at - before, at + after
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError(f"the excursion at {at:g} s reaches outside the run")
    values = signal - np.interp(start, time, signal)
    area = measure.integral(time, values, start, stop)
    if area == 0:
        raise MeasureError(f"no excursion at {at:g} s")
    return area, measure.integral(time, values * (time - at), start, stop) / area


def kick_parameters(table, path):
    """What the switch edges leave on OUT, from the edge run's table. Each PH2 edge puts a charge
    on INP, which drains through the source's resistance while OUT follows INP. The kick is the
    area of INP's excursion at the second PH2 rise and fall, where OUT sits at the source's level,
    and its delay the time constant of the drain (none where INP swings both ways, so that its
    delay is negative). The area grows with OUT - INP as a PH2 rise joins NP, charged to OUT, to
    INP, and the two rises give that share. As CLEAR falls, null_core takes a charge from OUT
    while its fold node returns from the output limit."""
    time = table["time"]

    def measured(node, edge, after=KICK_AFTER):
        try:
            return excursion(time, table[node], EDGE_TIMES[edge] + EDGE, KICK_BEFORE, after)
        except MeasureError as error:
            raise ModelError(f"{path}: {error}") from None

    across = {edge: float(np.interp(EDGE_TIMES[edge] + EDGE - KICK_BEFORE, time, table["out"] - table["inp"]))
              for edge in ("ph2_rise_1", "ph2_rise_2")}
    if across["ph2_rise_1"] == across["ph2_rise_2"]:
        raise ModelError(f"{path}: OUT - INP is the same before both PH2 rises")
    rise, rise_delay = measured("inp", "ph2_rise_2")
    fall, fall_delay = measured("inp", "ph2_fall_2")
    share = (measured("inp", "ph2_rise_1")[0] - rise) / (across["ph2_rise_1"] - across["ph2_rise_2"])
    found = {"share_ph2": share, "kick_ph2_rise": rise - share * across["ph2_rise_2"], "kick_ph2_fall": fall,
             "tau_ph2_rise": max(rise_delay, 0.0), "tau_ph2_fall": max(fall_delay, 0.0)}
    charge, delay = measured("null_inn", "clear_fall", RELEASE_SPAN)
    found["charge_clear"] = charge
    found["tau_clear"] = delay if 0 < delay < RELEASE_SPAN else 0.0
    return found


def response_parameters(path):
    """OUT's response to a unit charge on it, from the response run, sampled from the test
    charge's centre on."""
    try:
        table = measure.read_table(path, ["time", "out"])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    time, out = table["time"], table["out"]
    centre = RESPONSE_AT + RESPONSE_RAMP + RESPONSE_FLAT / 2
    times = centre + np.arange(round(RESPONSE_SPAN / RESPONSE_STEP) + 1) * RESPONSE_STEP
    if time[0] > RESPONSE_AT or time[-1] < times[-1]:
        raise ModelError(f"{path}: the response run ends before {times[-1]:g} s")
    base = np.interp(RESPONSE_AT, time, out)
    return {"response_step": RESPONSE_STEP, RESPONSE: list((np.interp(times, time, out) - base) / TEST_CHARGE)}


PRINTED = re.compile(r"^(\w+)\s*=\s*([-+]?\d[^\s,]*)")


def printed(log, names, source):
    """Values that a run printed as `name = value`, each of `names` exactly once."""
    try:
        return measure.named_values(log, names, PRINTED, source)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def crossing(sweep, response):
    """Sweep value where `response` crosses zero, and the magnitude of its slope there from a
    line fitted to the five points on each side; exactly one crossing is accepted."""
    sweep, response = np.asarray(sweep, float), np.asarray(response, float)
    sign = np.sign(response)
    found = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(found) != 1:
        raise ModelError(f"the sweep crosses zero {len(found)} times")
    k = found[0]
    at = sweep[k] - response[k] * (sweep[k + 1] - sweep[k]) / (response[k + 1] - response[k])
    near = slice(max(k - 4, 0), min(k + 6, len(sweep)))
    if near.stop - near.start < 4:
        raise ModelError("too few points of the sweep near its crossing")
    return float(at), abs(float(np.polyfit(sweep[near], response[near], 1)[0]))


def null_parameters(out_path, aux_path):
    """Offset, gain and aux gain of the null amplifier from its two sweeps. no crosses VREF where
    (source - out) + vos_null + k_null (vcnr - vcn) = 0; the two crossings give both unknowns."""
    columns = ["v-sweep", "offset_no", "out", "source", "pair"]
    try:
        first, second = measure.read_table(out_path, columns), measure.read_table(aux_path, columns)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    out0, gain = crossing(first["out"], first["offset_no"])
    pair0 = float(np.interp(out0, first["out"], first["pair"]))
    order = np.argsort(second["pair"])
    pair1, _ = crossing(second["pair"][order], second["offset_no"][order])
    out1 = float(np.mean(second["out"]))
    source = float(np.mean(first["source"]))
    if pair1 == pair0:
        raise ModelError("the two crossings of the null amplifier fall at the same aux input")
    k_null = (out1 - out0) / (pair1 - pair0)
    return {"vos_null": out0 - source - k_null * pair0, "k_null": k_null, "a_null": gain}


def main_parameters(log):
    values = printed(log, ["shift_middle", "pair_middle", "shift_up", "pair_up", "shift_down", "pair_down",
                           "f_main"], "main run")
    k_main = (values["shift_up"] - values["shift_down"]) / (values["pair_up"] - values["pair_down"])
    return {"vos_main": values["shift_middle"] - k_main * values["pair_middle"], "k_main": k_main,
            "f_main": values["f_main"]}


def block_parameters(logs, folder):
    """The model's parameters from the block runs."""
    found = main_parameters(logs["main"])
    found.update(null_parameters(folder / "null_out.txt", folder / "null_aux.txt"))
    caps = printed(logs["capacitance"], ["c_no", "c_vcn", "c_vcm", "tau_vcnr", "tau_vcmr"], "capacitance run")
    for name in ("tau_vcnr", "tau_vcmr"):
        if not 0 < caps[name] < 10e-6:
            raise ModelError(f"the capacitance run gives a refresh time constant {name} of {caps[name]:.4g} s")
    null = printed(logs["null"], ["g_over_c", "null_low", "null_high"], "null run")
    if not null["null_low"] < 0 < null["null_high"]:
        raise ModelError(f"the null run's sweep leaves no between {null['null_low']:.4g} and "
                         f"{null['null_high']:.4g} V from VREF, not on both sides")
    found.update({"gm_null": null["g_over_c"] * (caps["c_vcm"] + caps["c_no"]), "c_no": caps["c_no"],
                  "c_n": caps["c_vcn"], "c_m": caps["c_vcm"], "tau_vcnr": caps["tau_vcnr"],
                  "tau_vcmr": caps["tau_vcmr"], "no_low": null["null_low"],
                  "no_high": null["null_high"]})
    found.update(edge_parameters(folder / "edges.txt"))
    found.update(response_parameters(folder / "response.txt"))
    return found


def write_parameters(path, values):
    missing = [name for name in PARAMETERS + [RESPONSE] if name not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    response = list(values[RESPONSE])
    if len(response) < 2:
        raise ModelError(f"{RESPONSE} holds {len(response)} values")
    bad = [name for name in PARAMETERS if not math.isfinite(values[name])]
    if not all(math.isfinite(value) for value in response):
        bad.append(RESPONSE)
    if bad:
        raise ModelError(f"{', '.join(bad)} not a number")
    Path(path).write_text("".join(f"{name} {values[name]:.9e}\n" for name in PARAMETERS)
                          + "".join(f"{RESPONSE} {value:.9e}\n" for value in response))


def read_parameters(path):
    """The values of a parameter file as write_parameters writes it, with comment lines starting
    '# '; every parameter must be given once, and the response at least twice, in order."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    values = {RESPONSE: []}
    for line in path.read_text().split("\n"):
        if not line.strip() or line.startswith("# "):
            continue
        words = line.split()
        if len(words) != 2 or (words[0] not in PARAMETERS and words[0] != RESPONSE) or \
                (words[0] != RESPONSE and words[0] in values):
            raise ModelError(f"{path}: unparsed line '{line}'")
        try:
            value = float(words[1])
        except ValueError:
            raise ModelError(f"{path}: unparsed line '{line}'") from None
        if words[0] == RESPONSE:
            values[RESPONSE].append(value)
        else:
            values[words[0]] = value
    missing = [name for name in PARAMETERS if name not in values]
    if len(values[RESPONSE]) < 2:
        missing.append(RESPONSE)
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return values


def changed(values, changes):
    """`values` with every parameter that a pattern of `changes` ({pattern: factor}) matches
    multiplied by its factor."""
    result = dict(values)
    for pattern, factor in changes.items():
        names = fnmatch.filter(PARAMETERS + [RESPONSE], pattern)
        if not names:
            raise ModelError(f"no parameter matches {pattern}")
        for name in names:
            result[name] = [value * factor for value in result[name]] if name == RESPONSE else result[name] * factor
    return result


def run_model(folder, parameters, supply, slow, extra=(), stop=None, sample=None):
    """Runs the model beside the sequencer from PD falling at 2 us, with the clock slowed `slow`
    times, and returns its table of error, READY and storage levels."""
    model = folder / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(model), str(ROOT / "rtl/narcaz_model.sv"),
                            str(ROOT / "rtl/sequencer.sv"), str(ROOT / "benches/model_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        raise ModelError(f"iverilog (model): {build.stderr.strip()}")
    table = folder / "model.txt"
    stop = run_length(slow) if stop is None else stop
    sample = 2e-9 * slow if sample is None else sample
    done = subprocess.run(["vvp", "-n", str(model), f"+model_parameters={parameters}",
                           f"+clock_ns={CLOCK * slow * 1e9:g}", f"+pd_fall_ns={PD_FALL * 1e9:g}",
                           f"+stop_ns={stop * 1e9:g}", f"+sample_ns={sample * 1e9:g}",
                           f"+supply={supply:g}", f"+table={table}", *extra], capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return table


def percent(model, transistors):
    return (model - transistors) / max(abs(transistors), LEVEL_FLOOR) * 100


def compare(model_table, transistor_offset, transistor_steps, slow):
    """Figures of the model against the transistors: the settled offset, its ripple over the same
    two frames, and the storage levels at the end of the run."""
    frame = measure.FRAME * slow
    columns = ["time", "error", "ready", "supply", "vcn", "vcnr", "vcm", "vcmr"]
    model = measure.read_table(model_table, columns)
    transistors = measure.read_table(transistor_offset, ["time", "error", "ready", "supply"])
    levels = measure.read_table(transistor_steps, ["time", "vcn", "vcnr", "vcm", "vcmr"])
    model_offset, model_ready = measure.settled_offset(model, frame)
    offset, ready = measure.settled_offset(transistors, frame)
    ripple = peak_to_peak(model["time"], model["error"], model_ready, model_ready + 2 * frame)
    transistor_ripple = peak_to_peak(transistors["time"], transistors["error"], ready, ready + 2 * frame)
    end = min(model["time"][-1], levels["time"][-1])
    result = {"offset_error_uv": (model_offset - offset) * 1e6, "offset_uv": model_offset * 1e6,
              "transistor_offset_uv": offset * 1e6, "ripple_uvpp": ripple * 1e6,
              "transistor_ripple_uvpp": transistor_ripple * 1e6,
              "ready_us": model_ready * 1e6, "transistor_ready_us": ready * 1e6}
    for pair, (node, twin) in (("vcn", ("vcn", "vcnr")), ("vcm", ("vcm", "vcmr"))):
        modelled = float(np.interp(end, model["time"], model[node] - model[twin]))
        simulated = float(np.interp(end, levels["time"], levels[node] - levels[twin]))
        result[f"{pair}_level_mv"] = simulated * 1e3
        result[f"model_{pair}_level_mv"] = modelled * 1e3
        result[f"{pair}_error_pct"] = percent(modelled, simulated)
    return result


def peak_to_peak(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or inside.sum() < 2:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    return float(np.ptp(signal[inside]))


def lowpass(time, signal, bandwidth):
    """`signal` through a first-order low-pass of `bandwidth` Hz, settled at its first value, exact
    for a signal that is linear between its samples."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if bandwidth <= 0 or not math.isfinite(bandwidth):
        raise MeasureError(f"low-pass bandwidth {bandwidth:g} Hz")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time column goes backwards")
    tau = 1 / (2 * math.pi * bandwidth)
    out = np.empty_like(signal)
    out[0] = signal[0]
    for k in range(1, len(signal)):
        step = time[k] - time[k - 1]
        if step == 0:
            out[k] = out[k - 1]
            continue
        decay = math.exp(-step / tau)
        slope_lag = (signal[k] - signal[k - 1]) * tau / step * (1 - decay)
        out[k] = decay * out[k - 1] + signal[k] - decay * signal[k - 1] - slope_lag
    return out


def first_frames(table, frame, bandwidth, frames=2):
    """The first `frames` frames after CLEAR falls: the mean error of each, the step of vcn - vcnr at
    each PH1 fall and of vcm - vcmr at each PH2 fall, and the peak to peak of the error through a
    first-order low-pass of `bandwidth` Hz."""
    time, half = table["time"], table["supply"] / 2
    start = measure.crossing(time, table["clear"] - half, 0, "fall")
    stop = start + frames * frame
    if stop + STEP_AFTER > time[-1]:
        raise MeasureError(f"the run ends before {frames} frames after CLEAR falls")
    found = {"means": [measure.average(time, table["error"], start + k * frame, start + (k + 1) * frame)
                       for k in range(frames)]}
    for name, phase, node, twin in (("null", "ph1", "vcn", "vcnr"), ("main", "ph2", "vcm", "vcmr")):
        falls = measure.edges(time, table[phase] - half, 0, "fall", start, stop)
        if len(falls) != frames:
            raise MeasureError(f"{phase.upper()} falls {len(falls)} times in the {frames} frames after CLEAR falls")
        found[name] = measure.steps(time, table[node] - table[twin], falls, STEP_BEFORE, STEP_AFTER)
    found["ripple"] = peak_to_peak(time, lowpass(time, table["error"], bandwidth), start, stop)
    return found


# a figure of the first frames agrees if it is within 10 percent of the transistors' or 20 uV
SHARE_FRACTION = 0.1
SHARE_FLOOR = 20e-6


def share(model, transistors):
    """Model minus transistors as a share of the band that they must agree within."""
    return (model - transistors) / max(SHARE_FRACTION * abs(transistors), SHARE_FLOOR)


def compare_first_frames(model_table, transistor_table, slow, bandwidth):
    """Figures of the model against the transistors over the two frames after CLEAR falls, where
    the loops have not yet nulled the model's terms."""
    frame = measure.FRAME * slow
    model = first_frames(measure.read_table(model_table, STARTUP_COLUMNS), frame, bandwidth)
    transistors = first_frames(measure.read_table(transistor_table, STARTUP_COLUMNS), frame, bandwidth)
    result = {}
    for k, (modelled, simulated) in enumerate(zip(model["means"], transistors["means"]), 1):
        result[f"frame{k}_uv"] = modelled * 1e6
        result[f"transistor_frame{k}_uv"] = simulated * 1e6
        result[f"frame{k}_error_share"] = share(modelled, simulated)
    for name in ("null", "main"):
        result[f"step_{name}_error_uv"] = measure.largest(
            [modelled - simulated for modelled, simulated in zip(model[name], transistors[name])]) * 1e6
    result["startup_ripple_uvpp"] = model["ripple"] * 1e6
    result["transistor_startup_ripple_uvpp"] = transistors["ripple"] * 1e6
    result["startup_ripple_error_share"] = share(model["ripple"], transistors["ripple"])
    return result


def again(run, changes, slow):
    """The figures of a finished run of this bench with the model alone run again on its
    parameters, changed. The low-pass of the ripple keeps the block run's bandwidth."""
    values = read_parameters(run / "parameters.txt")
    folder = run / "again"
    folder.mkdir(exist_ok=True)
    write_parameters(folder / "parameters.txt", changed(values, changes))
    supply = float(measure.read_table(run / "startup.txt", ["supply"])["supply"][0])
    table = run_model(folder, folder / "parameters.txt", supply, slow)
    result = compare(table, run / "offset.txt", run / "steps.txt", slow)
    result.update(compare_first_frames(table, run / "startup.txt", slow, values["f_main"]))
    return result


def environment():
    """The run folder, header, netlist and supply that signoff gives a command, with the folder
    set up for ngspice."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, circuit = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"{error} is not set or not a number") from None
    spice_start(folder)
    return folder, header, circuit, supply


def spice_start(folder):
    """ngspice's start-up file for the runs made in `folder`."""
    try:
        spice = measure.spice_init()
    except MeasureError as error:
        raise ModelError(str(error)) from None
    (folder / ".spiceinit").write_text("\n".join(["set ngbehavior=hsa", "set ng_nomodcheck"] + spice) + "\n")


def block_runs(folder, header, circuit, devices):
    """The logs of the five block runs, made in `folder`."""
    return {name: simulate(folder, name, deck(header, circuit, folder, devices))
            for name, deck in (("main", main_deck), ("null", null_deck), ("capacitance", capacitance_deck),
                               ("edges", edge_deck), ("response", response_deck))}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", type=int, default=1, help="clock period as a multiple of 5 us")
    parser.add_argument("--again", type=Path, help="a finished run's folder, where the model alone runs again")
    parser.add_argument("--change", action="append", default=[], metavar="PATTERN=FACTOR",
                        help="with --again, multiply the parameters that match PATTERN")
    args = parser.parse_args(argv)
    if args.again:
        try:
            changes = {}
            for item in args.change:
                pattern, _, factor = item.partition("=")
                changes[pattern] = float(factor)
            result = again(args.again, changes, args.slow)
        except ValueError:
            print(f"model: --change takes PATTERN=FACTOR, not {item}", file=sys.stderr)
            return 1
        except (ModelError, MeasureError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return print_figures(result)
    try:
        folder, header, circuit, supply = environment()
        devices = mos_devices(circuit)
        prepare(folder, args.slow)
        logs = block_runs(folder, header, circuit, devices)
        logs["offset"] = simulate(folder, "offset", offset_deck(header, circuit, folder, devices, args.slow))

        # the block runs share the offset run's mismatch draws, device by device
        reference = thresholds(logs["offset"], "offset run")
        for name in ("main", "null", "capacitance", "edges", "response"):
            differ = threshold_differences(reference, thresholds(logs[name], f"{name} run"), devices)
            if differ:
                raise ModelError(f"the {name} run draws other thresholds than the offset run: "
                                 f"{len(differ)} devices, first {differ[0]}")
        first = devices[0]
        print(f"model: {len(devices)} thresholds equal in every run; {first} "
              f"{thresholds(logs['main'], 'main run')[first]:.6g} V in the main run, "
              f"{reference[first]:.6g} V in the offset run")

        values = block_parameters(logs, folder)
        write_parameters(folder / "parameters.txt", values)
        table = run_model(folder, folder / "parameters.txt", supply, args.slow)
        result = compare(table, folder / "offset.txt", folder / "steps.txt", args.slow)
        result.update(compare_first_frames(table, folder / "startup.txt", args.slow, values["f_main"]))
    except (ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in PARAMETERS:
        print(f"model: {name} {values[name]:.6g}")
    response = values[RESPONSE]
    print(f"model: {RESPONSE} {len(response)} values, {response[0]:.6g} to {min(response):.6g} V/C")
    return print_figures(result)


def print_figures(result):
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
