#!/usr/bin/env python3
"""Figures of the narcaz benches, computed from what the decks write with wrdata.

Each bench's post step calls one subcommand, which prints `name = number` lines:
    python3 scripts/measure.py loop  FILE [--prefix main] [--doublet]
    python3 scripts/measure.py offset FILE
    python3 scripts/measure.py wake  FILE
    python3 scripts/measure.py track FILE --start T --stop T
    python3 scripts/measure.py current FILE --name iavdd_ua --scale 1e6 --frames 2
    python3 scripts/measure.py steps FILE [--frames 2]
    python3 scripts/measure.py wiring NETLIST --cell null_core --nets no twin_n twin_m
                               [--storage vcn+naux vcnr --to ph1 ph2 clear hold]
    python3 scripts/measure.py coupling NETLIST --cell null_core --nets vcn naux --to ph1 ph1_buf
    python3 scripts/measure.py log   RUNLOG [NAME ...]
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import netlist

FRAME = 20e-6


class MeasureError(RuntimeError):
    pass


def read_table(path, columns):
    """A wrdata file written with wr_vecnames and wr_singlescale, as a dict of the named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected {len(header)} columns and at least two rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    return {name: data[:, header.index(name)] for name in columns}


# loop gain

def tian(vx_voltage, iv_voltage, vx_current, iv_current):
    """Loop gain from the two injections of Tian's method: a voltage source Vprobe from x to y
    (AC 1, then 0) and a current source into x (AC 0, then 1). v is v(x), i is i(Vprobe)."""
    denominator = 2 * (iv_voltage * vx_current - vx_voltage * iv_current) + vx_voltage + iv_current
    return -1 / (1 - 1 / denominator)


def unwrapped_phase(gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = phase[0]
    if abs(start) > 90:
        phase -= 360 * round(start / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop phase at the lowest frequency is {phase[0]:.0f} deg: positive feedback at DC")
    return phase


def crossover(freq, gain):
    """Unity-gain frequency (first fall of |T| through 1) and phase margin there."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise and number at least three")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is below one")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one in the swept range")
    k = below[0]
    logf = np.log10(freq[k - 1:k + 1])
    logm = np.log10(magnitude[k - 1:k + 1])
    fraction = logm[0] / (logm[0] - logm[1])
    unity = 10 ** (logf[0] + fraction * (logf[1] - logf[0]))
    phase = unwrapped_phase(gain)
    at_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return unity, 180 + at_unity


def doublet(freq, gain, low, high):
    """Frequency of the null path's pole-zero doublet: where the loop phase rises through -135 deg
    between `low` and `high`, which holds while the main amplifier's own phase sits near -90 deg."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    phase = unwrapped_phase(gain)
    window = np.nonzero((freq >= low) & (freq <= high))[0]
    for k in window[1:]:
        if phase[k - 1] < -135 <= phase[k]:
            fraction = (-135 - phase[k - 1]) / (phase[k] - phase[k - 1])
            return 10 ** (math.log10(freq[k - 1]) + fraction * math.log10(freq[k] / freq[k - 1]))
    raise MeasureError(f"loop phase does not rise through -135 deg between {low:g} and {high:g} Hz")


def gain_at(freq, values, target):
    freq = np.asarray(freq, float)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    return float(np.interp(math.log10(target), np.log10(freq), np.abs(values)))


# transient

def crossing(time, signal, level, edge="rise", after=0.0):
    """First time after `after` at which `signal` crosses `level` on the given edge."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    for k in hits:
        at = time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
        if at >= after:
            return float(at)
    raise MeasureError(f"no {edge} through {level:g} after {after:g} s")


def edges(time, signal, level, edge, start, stop):
    """Every crossing of `level` on the given edge between `start` and `stop`."""
    found = []
    after = start
    while True:
        try:
            at = crossing(time, signal, level, edge, after)
        except MeasureError:
            break
        if at > stop:
            break
        found.append(at)
        after = at + 1e-12
    return found


def steps(time, signal, times, before, after):
    """Change of `signal` across each event: its value `after` the event less its value `before` it."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not times:
        raise MeasureError("no event to measure a step at")
    result = []
    for at in times:
        if at - before < time[0] or at + after > time[-1]:
            raise MeasureError(f"the step at {at:g} s reaches outside the run")
        result.append(float(np.interp(at + after, time, signal) - np.interp(at - before, time, signal)))
    return result


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no value to pick a largest from")
    return max(values, key=abs)


def integral(time, signal, start, stop):
    """Integral of a piecewise-linear waveform over [start, stop]."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def average(time, signal, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    return integral(time, signal, start, stop) / (stop - start)


def frame_averages(time, signal, start, frames):
    return [average(time, signal, start + k * FRAME, start + (k + 1) * FRAME) for k in range(frames)]


def peak(time, signal, start, stop):
    """The sample of largest magnitude within [start, stop], with its sign."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = signal[(time >= start) & (time <= stop)]
    return float(inside[np.argmax(np.abs(inside))])


def largest_error(time, signal, start, stop):
    return abs(peak(time, signal, start, stop))


def wake_time(time, error, ready, pd_fall, limit, frames):
    """Time from PD falling until READY is high and every later whole frame averages within
    `limit`. Frames are counted from READY, which rises on a frame boundary."""
    averages = frame_averages(time, error, ready, frames)
    good = [abs(value) <= limit for value in averages]
    settled = next((k for k in range(frames) if all(good[k:])), None)
    if settled is None or not good[-1]:
        raise MeasureError(f"frame averages never settle within {limit:g}: {', '.join(f'{v:.3g}' for v in averages)}")
    return ready + settled * FRAME - pd_fall, averages


# extracted netlists

def capacitors(path, cell):
    """(first net, second net, farads) of each capacitor line of one subcircuit."""
    try:
        cells = netlist.subcircuits(path)
    except netlist.NetlistError as error:
        raise MeasureError(str(error)) from None
    found = []
    for words in cells.get(cell, ([], []))[1]:
        if not words[0].lower().startswith("c"):
            continue
        line = " ".join(words)
        if len(words) < 4:
            raise MeasureError(f"{path}: unparsed capacitor line '{line}'")
        try:
            found.append((words[1], words[2], netlist.value(words[3])))
        except netlist.NetlistError:
            raise MeasureError(f"{path}: unparsed capacitor value in '{line}'") from None
    return found


def wiring(path, cell, nets):
    """Capacitance of each net to every other net, summed over the capacitors of one subcircuit.
    Nets joined with + (vcn+naux) count as one node, as where the level above joins two ports."""
    found = capacitors(path, cell)
    seen = {net for first, second, _ in found for net in (first, second)}
    missing = [member for net in nets for member in net.split("+") if member not in seen]
    if missing:
        raise MeasureError(f"{path}: no capacitor on {', '.join(missing)} in subcircuit {cell}")
    total = {}
    for net in nets:
        group = set(net.split("+"))
        total[net] = sum(value for first, second, value in found if (first in group) != (second in group))
    return total


def coupling(path, cell, nets, others):
    """Capacitance between a group of nets, taken as one node, and each of the other nets."""
    total = {other: 0.0 for other in others}
    seen = set()
    for first, second, value in capacitors(path, cell):
        seen.update((first, second))
        for near, far in ((first, second), (second, first)):
            if near in nets and far in total and far not in nets:
                total[far] += value
    missing = [net for net in list(nets) + list(others) if net not in seen]
    if missing:
        raise MeasureError(f"{path}: no capacitor on {', '.join(missing)} in subcircuit {cell}")
    return total


# ngspice log

TROUBLE = (
    ("Transient op started", "ngspice took a transient operating point"),
    ("operating point could not be simulated", "the operating point failed"),
    ("operating point failed", "the operating point failed"),
    ("simulation(s) aborted", "an analysis was aborted"),
    ("iteration limit reached", "an analysis ran out of iterations"),
    ("timestep too small", "a transient stopped on its time step"),
)

FIGURE = re.compile(r"^figure\s+(\S+)\s+(\S+)\s*$")


def log_trouble(text):
    """What in an ngspice run log makes its figures worthless: a failed or transient operating
    point, an aborted analysis, an error line, or an analysis started and never finished."""
    lower = text.lower()
    found = [reason for marker, reason in TROUBLE if marker.lower() in lower]
    found += [line.strip() for line in text.split("\n") if line.strip().lower().startswith("error")]
    started = len(re.findall(r"^Doing analysis at TEMP", text, re.MULTILINE))
    finished = len(re.findall(r"^No\. of Data Rows", text, re.MULTILINE))
    if started == 0:
        found.append("no analysis ran")
    elif finished < started:
        found.append(f"{started} analyses started and {finished} finished")
    return list(dict.fromkeys(found))


def named_values(text, names, pattern, source="the log"):
    """The value given for each of `names` exactly once in `text`, by lines that `pattern`
    matches with the name and the value as its two groups."""
    values = {}
    for line in text.split("\n"):
        match = pattern.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise MeasureError(f"{source}: {match.group(1)} is given twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{source}: {match.group(1)} is given as {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return values


def logged_figures(text, names):
    """The values that a deck logged as `figure NAME VALUE`, for each of `names` exactly once."""
    return named_values(text, names, FIGURE)


# commands

def _print(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def loop_gain(path, prefix):
    """Frequencies and loop gain of one probe from the table that benches/tian.inc writes."""
    columns = ["frequency"] + [f"{prefix}_{part}" for part in ("vx1r", "vx1i", "iv1r", "iv1i", "vx2r", "vx2i", "iv2r", "iv2i")]
    table = read_table(path, columns)
    part = {name[len(prefix) + 1:]: table[name] for name in columns[1:]}
    gain = tian(part["vx1r"] + 1j * part["vx1i"], part["iv1r"] + 1j * part["iv1i"],
                part["vx2r"] + 1j * part["vx2i"], part["iv2r"] + 1j * part["iv2i"])
    return table["frequency"], gain


def command_loop(args):
    frequency, gain = loop_gain(args.file, args.prefix)
    unity, margin = crossover(frequency, gain)
    label = "" if args.prefix == "main" else f"_{args.prefix}"
    _print(f"ugf{label}_mhz", unity / 1e6)
    _print(f"pm{label}_deg", margin)
    _print(f"dc_gain{label}_db", 20 * math.log10(abs(gain[0])))
    if args.doublet:
        _print("doublet_khz", doublet(frequency, gain, 1e3, unity / 3) / 1e3)


def _half_supply(table, name):
    """A logic signal less half its supply, so that its crossings of zero are its logic edges."""
    return table[name] - table["supply"] / 2


def settled_offset(table, frame=FRAME):
    """Mean error over the two whole frames after READY rises, and the time READY rises."""
    ready = crossing(table["time"], _half_supply(table, "ready"), 0)
    return average(table["time"], table["error"], ready, ready + 2 * frame), ready


def command_offset(args):
    table = read_table(args.file, ["time", "error", "ready", "supply"])
    offset, ready = settled_offset(table)
    _print("offset_uv", offset * 1e6)
    _print("ready_us", ready * 1e6)


def command_wake(args):
    table = read_table(args.file, ["time", "error", "ready", "pd", "supply"])
    pd_fall = crossing(table["time"], _half_supply(table, "pd"), 0, "fall")
    ready = crossing(table["time"], _half_supply(table, "ready"), 0, after=pd_fall)
    time, averages = wake_time(table["time"], table["error"], ready, pd_fall, args.limit, args.frames)
    _print("time_us", time * 1e6)
    _print("ready_us", (ready - pd_fall) * 1e6)
    _print("first_frame_uv", averages[0] * 1e6)


def command_track(args):
    table = read_table(args.file, ["time", "error", "ready", "supply"])
    ready = crossing(table["time"], _half_supply(table, "ready"), 0)
    if ready > args.start:
        raise MeasureError(f"READY rose at {ready * 1e6:.1f} us, after the window starts")
    _print("error_mv", largest_error(table["time"], table["error"], args.start, args.stop) * 1e3)


def command_steps(args):
    """Step of each storage pair's difference as its switches open: vcn - vcnr at every PH1 fall
    and vcm - vcmr at every PH2 fall, over whole frames from READY."""
    table = read_table(args.file, ["time", "ready", "supply", "ph1", "ph2", "vcn", "vcnr", "vcm", "vcmr"])
    ready = crossing(table["time"], _half_supply(table, "ready"), 0)
    stop = ready + args.frames * FRAME
    if stop > table["time"][-1]:
        raise MeasureError(f"the run ends before {args.frames} frames after READY")
    for name, phase, node, twin in (("null", "ph1", "vcn", "vcnr"), ("main", "ph2", "vcm", "vcmr")):
        falls = edges(table["time"], _half_supply(table, phase), 0, "fall", ready, stop)
        change = steps(table["time"], table[node] - table[twin], falls, args.before, args.after)
        _print(f"step_{name}_uv", largest(change) * 1e6)


def command_wiring(args):
    """Wiring capacitance of each net, and of each storage node with its coupling to the clocked
    pins; a storage node joined to another port (vcn+naux) is named after its first net."""
    if args.to and not args.storage:
        raise MeasureError("--to names the pins that the --storage nets couple to")
    named = {}
    for net in args.nets + args.storage:
        if named.setdefault(net.split("+")[0], net) != net:
            raise MeasureError(f"{named[net.split('+')[0]]} and {net} would print under one name")
    for net, value in wiring(args.file, args.cell, args.nets + args.storage).items():
        _print(f"wiring_{net.split('+')[0]}_ff", value * 1e15)
    for net in args.storage:
        for other, value in coupling(args.file, args.cell, net.split("+"), args.to).items():
            _print(f"{net.split('+')[0]}_{other}_ff", value * 1e15)


def command_coupling(args):
    for net, value in coupling(args.file, args.cell, args.nets, args.to).items():
        _print(f"coupling_{net}_ff", value * 1e15)


def command_current(args):
    """Mean current drawn from a source (ngspice counts it negative), over a fixed window or over
    whole frames from READY; with --peak, the sample of largest magnitude in that window instead."""
    if args.frames:
        table = read_table(args.file, ["time", args.column, "ready", "supply"])
        start = crossing(table["time"], _half_supply(table, "ready"), 0)
        stop = start + args.frames * FRAME
    else:
        table = read_table(args.file, ["time", args.column])
        start, stop = args.start, args.stop
    if args.peak:
        _print(args.name, -peak(table["time"], table[args.column], start, stop) * args.scale)
    else:
        _print(args.name, -average(table["time"], table[args.column], start, stop) * args.scale)


def spice_init():
    """The ngspice start-up lines of every simulation, as benches/spice.toml gives them to signoff,
    for the project's own runs of ngspice."""
    path = Path(__file__).resolve().parent.parent / "benches" / "spice.toml"
    try:
        return tomllib.loads(path.read_text())["spice"]["init"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: no [spice] init ({error})") from None


def checked_figures(text, names, source="the log"):
    """The logged figures of a run whose log shows no trouble; refuses the run otherwise."""
    trouble = log_trouble(text)
    if trouble:
        raise MeasureError(f"{source}: {'; '.join(trouble)}")
    return logged_figures(text, names)


def command_log(args):
    """Refuses a run whose log shows a failed or transient operating point, then prints the
    figures that the deck logged."""
    path = Path(args.file)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = checked_figures(path.read_text(errors="replace"), args.names, path)
    for name in args.names:
        _print(name, values[name])


def main(argv=None):
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    loop = sub.add_parser("loop")
    loop.add_argument("file")
    loop.add_argument("--prefix", default="main")
    loop.add_argument("--doublet", action="store_true")
    for name in ("offset", "wake", "track"):
        one = sub.add_parser(name)
        one.add_argument("file")
    sub.choices["wake"].add_argument("--limit", type=float, default=100e-6)
    sub.choices["wake"].add_argument("--frames", type=int, default=4)
    sub.choices["track"].add_argument("--start", type=float, required=True)
    sub.choices["track"].add_argument("--stop", type=float, required=True)
    step = sub.add_parser("steps")
    step.add_argument("file")
    step.add_argument("--frames", type=int, default=2)
    step.add_argument("--before", type=float, default=50e-9)
    step.add_argument("--after", type=float, default=1e-6)
    wire = sub.add_parser("wiring")
    wire.add_argument("file")
    wire.add_argument("--cell", required=True)
    wire.add_argument("--nets", nargs="+", required=True)
    wire.add_argument("--storage", nargs="+", default=[])
    wire.add_argument("--to", nargs="+", default=[])
    couple = sub.add_parser("coupling")
    couple.add_argument("file")
    couple.add_argument("--cell", required=True)
    couple.add_argument("--nets", nargs="+", required=True)
    couple.add_argument("--to", nargs="+", required=True)
    log = sub.add_parser("log")
    log.add_argument("file")
    log.add_argument("names", nargs="*")
    current = sub.add_parser("current")
    current.add_argument("file")
    current.add_argument("--name", required=True)
    current.add_argument("--scale", type=float, required=True)
    current.add_argument("--column", default="current")
    current.add_argument("--peak", action="store_true")
    window = current.add_mutually_exclusive_group(required=True)
    window.add_argument("--frames", type=int)
    window.add_argument("--start", type=float)
    current.add_argument("--stop", type=float)
    args = parser.parse_args(argv)
    try:
        globals()[f"command_{args.command}"](args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
