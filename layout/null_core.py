#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import netlist  # noqa: E402
TOP = "null_core"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

NMOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"}
PMOS = {"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt"}
RES = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# the 0.42 um bound is the model's for the lvt pair and the kit's for the others
MIN_FINGER = {model: 0.42 for model in NMOS | PMOS}
MIN_LENGTH = {
    "sky130_fd_pr__nfet_01v8": 0.15, "sky130_fd_pr__nfet_01v8_lvt": 0.15,
    "sky130_fd_pr__pfet_01v8": 0.15, "sky130_fd_pr__pfet_01v8_hvt": 0.15,
    "sky130_fd_pr__pfet_01v8_lvt": 0.35,
}
RES_WIDTH = 0.35
RES_HEAD = 2.08


class LayoutError(Exception):
    pass


class Schematic(dict):
    def __missing__(self, name):
        raise LayoutError(f"{name} is placed but is not in the schematic")


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# schematic

def read_subcircuits(path):
    """{cell: {"ports": [...], "elements": [instance lines]}} in lower case, with values in um."""
    try:
        cells = netlist.subcircuits(path)
    except netlist.NetlistError as error:
        raise LayoutError(str(error)) from None
    subcircuits = {}
    for cell, (ports, lines) in cells.items():
        if cell is None:
            continue
        elements = []
        for words in lines:
            if words[0].lower()[0] != "x":
                continue
            nodes, params = [], {}
            for word in words[1:]:
                if "=" in word:
                    name, text = word.split("=", 1)
                    try:
                        params[name.lower()] = netlist.value(text)
                    except netlist.NetlistError as error:
                        raise LayoutError(str(error)) from None
                else:
                    nodes.append(word.lower())
            elements.append({"name": words[0].lower(), "cell": nodes[-1], "nodes": nodes[:-1], "params": params})
        subcircuits[cell.lower()] = {"ports": [port.lower() for port in ports], "elements": elements}
    return subcircuits


def flatten(subcircuits, top):
    devices = Schematic()

    def walk(cell, prefix, netmap):
        for element in subcircuits[cell]["elements"]:
            nodes = [netmap.get(node, prefix + node) for node in element["nodes"]]
            name = prefix + element["name"]
            if element["cell"] in subcircuits:
                inner = subcircuits[element["cell"]]
                walk(element["cell"], name + ".", dict(zip(inner["ports"], nodes)))
                continue
            model, params = element["cell"], element["params"]
            if model in NMOS | PMOS:
                device = {"model": model, "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3],
                          "w": params["w"], "l": params["l"], "nf": int(params.get("nf", 1)),
                          "m": int(params.get("m", 1))}
                device["wf"] = device["w"] / device["nf"]
                if device["wf"] < MIN_FINGER[model] - 1e-9:
                    raise LayoutError(f"{name}: a finger of {device['wf']:.3f} um is under the "
                                      f"{MIN_FINGER[model]} um minimum of {model}")
                if device["l"] < MIN_LENGTH[model] - 1e-9:
                    raise LayoutError(f"{name}: L = {device['l']} um is under the minimum of {model}")
            elif model == RES:
                device = {"model": model, "p": nodes[0], "n": nodes[1], "b": nodes[2], "l": params["l"],
                          "w": RES_WIDTH}
            elif model == MIM:
                device = {"model": model, "p": nodes[0], "n": nodes[1], "w": params["w"], "l": params["l"]}
            else:
                raise LayoutError(f"{name}: no layout for the model {model}")
            if device.get("m", 1) != 1:
                raise LayoutError(f"{name}: m = {device['m']} has no place in the floorplan")
            devices[name] = device

    walk(top, "", {port: port for port in subcircuits[top]["ports"]})
    return Schematic(devices)


# drawing

class Canvas:
    def __init__(self, devices):
        self.cell = gdstk.Cell(TOP)
        self.devices = devices
        self.fingers = {name: 0 for name in devices}
        self.placed = set()
        self.cuts = set()

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < 1e-6 or y1 - y0 < 1e-6:
            return
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cut(self, layer, x, y, size):
        key = (layer, snap(x), snap(y))
        if key in self.cuts:
            return
        self.cuts.add(key)
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, text, layer, x, y, size=0.3):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def place(self, name):
        if name in self.placed:
            raise LayoutError(f"{name} is placed twice")
        self.placed.add(name)

    def device(self, name):
        if name not in self.devices:
            raise LayoutError(f"{name} is placed but is not in the schematic")
        return self.devices[name]

    # contacts and vias
    def mcon(self, x, y):
        self.cut("mcon", x, y, 0.17)
        self.rect("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via1(self, x, y):
        self.cut("via1", x, y, 0.15)
        for layer in ("m1", "m2"):
            self.rect(layer, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.cut("via2", x, y, 0.2)
        for layer in ("m2", "m3"):
            self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.cut("via3", x, y, 0.2)
        for layer in ("m3", "m4"):
            self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y, low, high):
        order = ["li", "m1", "m2", "m3", "m4"]
        for layer in order[order.index(low):order.index(high)]:
            {"li": self.mcon, "m1": self.via1, "m2": self.via2, "m3": self.via3}[layer](x, y)

    # straight wires
    def hwire(self, layer, y, x0, x1, width):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def check_complete(self):
        problems = []
        for name, device in self.devices.items():
            if device["model"] in NMOS | PMOS:
                if self.fingers[name] == 0:
                    problems.append(f"{name} has no place in the floorplan")
                elif self.fingers[name] != device["nf"]:
                    problems.append(f"{name} has {self.fingers[name]} fingers drawn, nf = {device['nf']}")
            elif name not in self.placed:
                problems.append(f"{name} has no place in the floorplan")
        if problems:
            raise LayoutError("; ".join(problems))


SD = 0.29
ENDCAP = 0.13
WIDTH_M1 = 0.3
WIDTH_M2 = 0.3
WIDTH_M3 = 0.4
PITCH = 0.7
RING = 0.41


# floorplan clearances (um), from which every position follows with the schematic's sizes
SPINE = 0.4
GAP = {
    "spine_to_vref": 2.6,
    "edge_riser": 0.9,
    "edge_to_blocks": 0.9,
    "resistor_pitch": 0.8,
    "head_to_column": 1.2,
    "xcn_to_xcnr": 6.0,
    "xcm_to_xcmr": 1.0,
    "mirror_to_no": 1.65,
    "well": 0.4,
    "fold_tap": 0.43,
    "fold_row_shift": 0.6,
    "fold_to_main": 2.0,
    "lower_left": 1.0,
    "inn_switch_to_riser": 2.77,
    "input_switches": 1.57,
    "riser_to_avdd_spine": 0.7,
    "cap_rows": 2.5,
    "cap_tab": 20.0,
}
# switch row offsets from the left edge of a cascode column
SLOT = {"s1": 2.0, "s2": 5.0, "s3": 10.0, "s4": 13.0, "tap": 7.95}
SWITCH_ROW = {"xpdm": 15.3, "no_tap": 17.0, "xpdn": 20.0, "drivers": 24.0, "driver_pitch": 3.0, "driver_tap": 2.0}
# longest run of pair islands between substrate taps, within the 15 um latch-up reach
TAP_RUN = 28.0

def span(lengths):
    return snap(sum(SD + length for length in lengths) + SD)


def alternating(first, second, count):
    return [first if k % 2 == 0 else second for k in range(count + 1)]


class Mos:
    # one diffusion island, each gate a finger of a schematic device or a dummy

    def __init__(self, canvas, x, y, fingers, regions, head="top", like=None):
        self.canvas = canvas
        names = [f for f in fingers if f is not None] or [like]
        first = canvas.device(like or names[0])
        self.model = first["model"]
        self.wf = first["wf"]
        self.lengths = []
        self.gate_nets = []
        if len(regions) != len(fingers) + 1:
            raise LayoutError(f"{names[0]}: {len(regions)} regions for {len(fingers)} gates")
        bulk = "avss" if self.model in NMOS else "avdd"
        for index, name in enumerate(fingers):
            left, right = regions[index], regions[index + 1]
            if name is None:
                if left != bulk or right != bulk:
                    raise LayoutError(f"a dummy beside {names[0]} must have both sides on {bulk}")
                self.lengths.append(first["l"])
                self.gate_nets.append(bulk)
                continue
            device = canvas.device(name)
            if device["model"] != self.model or abs(device["wf"] - self.wf) > 1e-9:
                raise LayoutError(f"{name} cannot share a diffusion with {names[0]}")
            if {left, right} != {device["d"], device["s"]} or (left == right and device["d"] != device["s"]):
                raise LayoutError(f"{name}: the regions {left} and {right} are not its drain and source")
            if device["b"] != bulk:
                raise LayoutError(f"{name}: its bulk {device['b']} is not {bulk}")
            canvas.fingers[name] += 1
            self.lengths.append(device["l"])
            self.gate_nets.append(device["g"])
        self.regions = regions
        self.x0, self.y0 = snap(x), snap(y)
        self.y1 = snap(y + self.wf)
        self.head = head
        self.sd, self.gates = [], []
        cursor = self.x0
        for length in self.lengths:
            self.sd.append(snap(cursor + SD / 2))
            self.gates.append(snap(cursor + SD + length / 2))
            cursor += SD + length
        self.sd.append(snap(cursor + SD / 2))
        self.x1 = snap(cursor + SD)
        self.draw()

    def draw(self):
        c = self.canvas
        c.rect("diff", self.x0, self.y0, self.x1, self.y1)
        count = max(1, int((self.wf - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
        start = self.y0 + (self.wf - 0.17 - 0.34 * (count - 1)) / 2
        self.contacts = [snap(start + 0.085 + 0.34 * k) for k in range(count)]
        for x in self.sd:
            for y in self.contacts:
                c.cut("licon", x, y, 0.17)
            c.rect("li", x - 0.085, self.contacts[0] - 0.165, x + 0.085, self.contacts[-1] + 0.165)
        for x, length in zip(self.gates, self.lengths):
            if self.head == "through":
                continue
            top = self.y1 + (0.5 if self.head in ("top", "both") else ENDCAP)
            bottom = self.y0 - (0.5 if self.head in ("bottom", "both") else ENDCAP)
            c.rect("poly", x - length / 2, bottom, x + length / 2, top)
            for side in ("top", "bottom"):
                if self.head not in (side, "both"):
                    continue
                sign = 1 if side == "top" else -1
                edge = self.y1 if side == "top" else self.y0
                centre = edge + sign * 0.335
                half = max(length / 2, 0.135)
                c.rect("poly", x - half, edge + sign * 0.17, x + half, edge + sign * 0.5)
                c.cut("licon", x, centre, 0.17)
                c.rect("li", x - 0.165, centre - 0.125, x + 0.165, centre + 0.125)
        for side in ("top", "bottom"):
            if self.head not in (side, "both"):
                continue
            sign = 1 if side == "top" else -1
            edge = self.y1 if side == "top" else self.y0
            c.rect("npc", self.gates[0] - 0.185, edge + sign * 0.15, self.gates[-1] + 0.185, edge + sign * 0.52)

    def head_y(self, side=None):
        side = side or ("top" if self.head in ("top", "both") else "bottom")
        return snap(self.y1 + 0.335) if side == "top" else snap(self.y0 - 0.335)

    def sd_to(self, index, y, contact=True):
        x = self.sd[index]
        low = min(y - 0.085, self.contacts[0] - 0.165)
        high = max(y + 0.085, self.contacts[-1] + 0.165)
        self.canvas.rect("li", x - 0.085, low, x + 0.085, high)
        if contact:
            self.canvas.mcon(x, y)

    def gate_to(self, index, y, contact=True, side=None):
        x = self.gates[index]
        start = self.head_y(side)
        self.canvas.rect("li", x - 0.085, min(start, y - 0.085), x + 0.085, max(start, y + 0.085))
        if contact:
            self.canvas.mcon(x, y)

    def strap(self, index, top=True):
        x = self.sd[index]
        low, high = self.contacts[0], self.contacts[-1]
        count = max(1, int((high - low) / 0.36 + 1e-9) + 1)
        start = (low + high) / 2 - 0.36 * (count - 1) / 2
        for k in range(count):
            self.canvas.cut("mcon", x, start + 0.36 * k, 0.17)
        self.canvas.rect("m1", x - 0.145, low - 0.145, x + 0.145, high + 0.145)

    def net(self, index):
        return self.regions[index]


def implant(canvas, layer, islands, margin, extra=0.0):
    x0 = min(i.x0 for i in islands) - margin
    x1 = max(i.x1 for i in islands) + margin
    y0 = min(i.y0 for i in islands) - margin - extra
    y1 = max(i.y1 for i in islands) + margin + extra
    canvas.rect(layer, x0, y0, x1, y1)
    return x0, y0, x1, y1


def tap_strip(canvas, x0, y0, x1, y1, kind, contacts=True, skip=()):
    canvas.rect("tap", x0, y0, x1, y1)
    canvas.rect("li", x0, y0, x1, y1)
    canvas.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if not contacts:
        return
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.24 - 0.17) / 0.34) + 1)
    start = snap((x0 if horizontal else y0) + (length - 0.17 - 0.34 * (count - 1)) / 2 + 0.085)
    for k in range(count):
        position = snap(start + 0.34 * k)
        if any(low <= position <= high for low, high in skip):
            continue
        if horizontal:
            canvas.cut("licon", position, (y0 + y1) / 2, 0.17)
        else:
            canvas.cut("licon", (x0 + x1) / 2, position, 0.17)


def ring(canvas, x0, y0, x1, y1, width=0.41):
    tap_strip(canvas, x0 - width, y0 - width, x1 + width, y0, "p")
    tap_strip(canvas, x0 - width, y1, x1 + width, y1 + width, "p")
    tap_strip(canvas, x0 - width, y0, x0, y1, "p", skip=[(-1e9, y0 + 0.2), (y1 - 0.2, 1e9)])
    tap_strip(canvas, x1, y0, x1 + width, y1, "p", skip=[(-1e9, y0 + 0.2), (y1 - 0.2, 1e9)])


def mim(canvas, name, x, y):
    device = canvas.device(name)
    canvas.place(name)
    width, length = device["w"], device["l"]
    canvas.rect("capm", x, y, x + width, y + length)
    # the bottom plate runs 1.4 um past capm, beyond Magic's 1.34 um capm.11 distance, so that
    # the tabs that join it to avss do not count as unrelated metal3
    canvas.rect("m3", x - 1.4, y - 1.4, x + width + 1.4, y + length + 1.4)
    canvas.rect("m4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    pitch = 1.2
    count_x = int((width - 0.8) / pitch) + 1
    count_y = int((length - 0.8) / pitch) + 1
    start_x = x + (width - pitch * (count_x - 1)) / 2
    start_y = y + (length - pitch * (count_y - 1)) / 2
    for i in range(count_x):
        for j in range(count_y):
            canvas.cut("via3", start_x + i * pitch, start_y + j * pitch, 0.2)
    return {"x0": x, "y0": y, "x1": x + width, "y1": y + length, "top": device["p"], "bottom": device["n"]}


def segment_body(length, segments):
    return snap(length / segments)


def resistor(canvas, name, x, y, segments, pitch=1.0):
    device = canvas.device(name)
    canvas.place(name)
    body = segment_body(device["l"], segments)
    if abs(body * segments - device["l"]) > 1e-6:
        raise LayoutError(f"{name}: l = {device['l']} does not split into {segments} segments on the grid")
    half = RES_WIDTH / 2
    top = y + body + 2 * RES_HEAD
    for k in range(segments):
        cx = x + k * pitch
        right = cx + pitch if pitch > 0 else cx
        left = cx if pitch > 0 else cx + pitch
        canvas.rect("poly", cx - half, y, cx + half, top)
        canvas.rect("polyres", cx - half, y + RES_HEAD, cx + half, y + RES_HEAD + body)
        for low in (y + 0.08, y + RES_HEAD + body):
            canvas.rect("licon", cx - 0.095, low, cx + 0.095, low + 2.0)
            canvas.rect("li", cx - half, low - 0.08, cx + half, low + 2.08)
        # series joints
        if k + 1 < segments:
            low = y + 0.0 if k % 2 == 0 else top - 0.5
            canvas.rect("li", left - half, low, right + half, low + 0.5)
    x_last = x + (segments - 1) * pitch
    low_x, high_x = min(x, x_last), max(x, x_last)
    canvas.rect("rpm", low_x - 0.635, y - 0.2, high_x + 0.635, top + 0.2)
    canvas.rect("psdm", low_x - 0.285, y - 0.11, high_x + 0.285, top + 0.11)
    canvas.rect("npc", low_x - 0.27, y - 0.095, high_x + 0.27, top + 0.095)
    head = (x, top - 1.0)
    tail = (x_last, top - 1.0 if segments % 2 == 0 else y + 1.0)
    return head, tail


# blocks

def pair_rows(device):
    """Finger counts of the diffusion runs of one row of a pair block, from its finger size."""
    fingers = device["nf"]
    finger = SD + device["l"]
    # rows taller than the ring's latch-up reach get substrate taps between runs of fingers
    if RING + 2.85 + device["wf"] <= 14.0:
        return [fingers]
    inner = int((TAP_RUN - 2 * GAP["fold_tap"] - SD) / finger)
    end = int((TAP_RUN - 0.5 - (2 * SD + device["l"]) - 0.6 - GAP["fold_tap"] - SD) / finger)
    count = 1
    while 2 * end + (count - 1) * inner < fingers:
        count += 1
    runs = [fingers // (count + 1)] * (count + 1)
    for k in range(fingers - sum(runs)):
        runs[(k // 2) if k % 2 == 0 else -(k // 2) - 1] += 1
    return runs


def pair_inner(device):
    runs = pair_rows(device)
    return 2 * 0.5 + 2 * (2 * SD + device["l"]) + 2 * 0.6 + sum(span([device["l"]] * n) for n in runs) + \
        (len(runs) - 1) * (2 * GAP["fold_tap"] + RING)


def pair_block(c, x0, y0, device_a, device_b, exits, back=None, dummy_net="avss", guard=False):
    a, b = c.device(device_a), c.device(device_b)
    if a["nf"] != b["nf"] or a["nf"] % 2 or abs(a["wf"] - b["wf"]) > 1e-9 or a["l"] != b["l"]:
        raise LayoutError(f"{device_a} and {device_b} are not a matched pair with an even nf")
    if a["s"] != b["s"]:
        raise LayoutError(f"{device_a} and {device_b} do not share a source")
    wf = a["wf"]
    run_fingers = pair_rows(a)
    ring_width, gap, margin = RING, 0.6, 0.5
    bx0, by0 = x0 + ring_width, y0 + ring_width
    bx1 = bx0 + pair_inner(a)

    track = {}
    # a grounded track between the two gate tracks keeps the pair's inputs apart
    track["ga_low"] = by0 + 0.55
    track["shield_low"] = by0 + 1.25
    track["gb_low"] = by0 + 1.95
    y_low = snap(track["gb_low"] + 0.9)
    base = y_low + wf + 0.6
    channel = ["da_low", "db_low", "tail", "db_high", "da_high"]
    # grounded tracks next to the rows, so that both gates face avss rather than the nearer drain
    if guard:
        channel = ["guard_low"] + channel + ["guard_high"]
    for k, name in enumerate(channel):
        track[name] = snap(base + k * PITCH)
    y_high = snap(track[channel[-1]] + 0.6)
    track["gb_high"] = y_high + wf + 0.9
    track["shield_high"] = track["gb_high"] + PITCH
    track["ga_high"] = track["gb_high"] + 2 * PITCH
    by1 = snap(track["ga_high"] + 0.55)
    ring(c, bx0, by0, bx1, by1, ring_width)

    # each row is one diffusion, A B B A ..., broken only by the taps; the lower row starts with B
    rows, runs, taps = [], [], []
    for row, (y, first, second, head) in enumerate([(y_high, a, b, "top"), (y_low, b, a, "bottom")]):
        names = {first["d"]: device_a if first is a else device_b, second["d"]: device_b if first is a else device_a}
        strips = [first["d"] if k % 4 == 0 else second["d"] if k % 4 == 2 else a["s"] for k in range(a["nf"] + 1)]
        x = bx0 + margin
        dummy = Mos(c, x, y, [None], [dummy_net, dummy_net], head=head, like=device_a)
        cells = [dummy]
        x = dummy.x1 + gap
        start = 0
        for k, count in enumerate(run_fingers):
            if k:
                x_tap = snap(x - gap + GAP["fold_tap"])
                if row == 0:
                    taps.append(x_tap)
                x = snap(x_tap + RING + GAP["fold_tap"])
            regions = strips[start:start + count + 1]
            fingers = [names[regions[j]] if regions[j] != a["s"] else names[regions[j + 1]] for j in range(count)]
            island = Mos(c, x, y, fingers, regions, head=head)
            cells.append(island)
            runs.append([island])
            x = island.x1 + gap
            start += count
        end = Mos(c, x, y, [None], [dummy_net, dummy_net], head=head, like=device_a)
        cells.append(end)
        runs[-len(run_fingers)].insert(0, dummy)
        runs[-1].append(end)
        rows.append(cells)
    for x_tap in taps:
        tap_strip(c, x_tap, by0, x_tap + RING, by1, "p")

    # dummies to the ring
    for row, edge in ((rows[0], by1 + 0.2), (rows[1], by0 - 0.2)):
        for dummy in (row[0], row[-1]):
            dummy.sd_to(0, edge, contact=False)
            dummy.sd_to(1, edge, contact=False)
            dummy.gate_to(0, edge, contact=False)

    # channel and gate tracks
    for row, level in ((rows[0], "high"), (rows[1], "low")):
        for island in row[1:-1]:
            for index, net in enumerate(island.regions):
                key = "tail" if net == a["s"] else ("da_" if net == a["d"] else "db_") + level
                island.sd_to(index, track[key])
            for index, net in enumerate(island.gate_nets):
                island.gate_to(index, track[("ga_" if net == a["g"] else "gb_") + level])

    # shared tail at the centroid
    centre = snap((bx0 + bx1) / 2)
    first_island, last_island = rows[0][1], rows[0][-2]
    left = first_island.x0
    right = last_island.x1
    c.hwire("m1", track["tail"], first_island.sd[1], last_island.sd[-2], WIDTH_M1)
    c.via1(centre, track["tail"])

    # exits
    ring_left, ring_right = bx0 - ring_width, bx1 + ring_width

    def place(offsets):
        return {key: snap(ring_left + offset if offset < 0 else ring_right + offset) for key, offset in offsets.items()}

    exits = place(exits)
    for level in ("low", "high"):
        for key in exits:
            inner = (left + SD / 2) if exits[key] > ring_right else (right - SD / 2)
            c.hwire("m1", track[f"{key}_{level}"], inner, exits[key], WIDTH_M1)
            c.via1(exits[key], track[f"{key}_{level}"])
    for key in exits:
        c.vwire("m2", exits[key], track[f"{key}_low"], track[f"{key}_high"], WIDTH_M2)
    # the drains may leave on both sides
    back = place(back or {})
    for key, x in back.items():
        for level in ("low", "high"):
            c.hwire("m1", track[f"{key}_{level}"], x, left + SD / 2, WIDTH_M1)
            c.via1(x, track[f"{key}_{level}"])
        c.vwire("m2", x, track[f"{key}_low"], track[f"{key}_high"], WIDTH_M2)
    to_right = exits["ga"] > ring_right
    side = bx1 + ring_width / 2 if to_right else bx0 - ring_width / 2
    far = (left + SD / 2) if to_right else (right - SD / 2)
    for level in ("low", "high"):
        y_shield = track[f"shield_{level}"]
        c.hwire("m1", y_shield, far, exits["ga"] + (-0.6 if to_right else 0.6), WIDTH_M1)
        c.cut("mcon", side, y_shield, 0.17)
        if guard:
            c.hwire("m1", track[f"guard_{level}"], far, side, WIDTH_M1)
            c.cut("mcon", side, track[f"guard_{level}"], 0.17)

    # ring to avss
    for y in (by0 - ring_width / 2, by1 + ring_width / 2):
        c.hwire("m1", y, bx0 + 0.3, bx1 - 0.3, 0.23)
        x = bx0 + 0.5
        while x < bx1 - 0.4:
            c.cut("mcon", x, y, 0.17)
            x += 0.7

    for run in runs:
        implant(c, "nsdm", run, 0.125)
        if a["model"].endswith("_lvt"):
            implant(c, "lvtn", run, 0.18)
    return {"x0": x0, "y0": y0, "x1": ring_right, "y1": by1 + ring_width, "centre": centre,
            "exits": exits, "back": back, "track": track, "ring_y": (by0 - ring_width / 2, by1 + ring_width / 2),
            "taps": taps, "nets": {"ga": a["g"], "gb": b["g"], "da": a["d"], "db": b["d"], "tail": a["s"]}}


def tgate_width(c, prefix):
    return max(span([c.device(f"{prefix}.{half}")["l"]] * c.device(f"{prefix}.{half}")["nf"]) for half in ("xn", "xp"))


def tgate_cell(c, x, y_p, y_n, prefix, y_a=None, y_b=None):
    halves = []
    for half, y, head in (("xn", y_n, "top"), ("xp", None, "bottom")):
        d = c.device(f"{prefix}.{half}")
        y = y if y is not None else y_p - d["wf"]
        halves.append(Mos(c, x, y, [f"{prefix}.{half}"] * d["nf"], alternating(d["d"], d["s"], d["nf"]), head=head))
    n, p = halves
    if n.regions != p.regions:
        raise LayoutError(f"{prefix}: the n and p halves do not join the same nodes")
    # several fingers: the a strips meet at y_a and the b strips at y_b
    if len(n.sd) > 2:
        for first, y in ((0, y_a), (1, y_b)):
            strips = n.sd[first::2]
            for x_strip in strips:
                c.mcon(x_strip, y)
            c.hwire("m1", y, strips[0], strips[-1], WIDTH_M1)
    for index in range(len(n.sd)):
        if abs(n.sd[index] - p.sd[index]) < 1e-6:
            c.rect("li", n.sd[index] - 0.085, p.contacts[-1], n.sd[index] + 0.085, n.contacts[0])
        else:
            # b strips of unequal lengths meet in a jog
            jog = snap((y_p + y_n) / 2 - 0.1)
            c.rect("li", n.sd[index] - 0.085, jog - 0.085, n.sd[index] + 0.085, n.contacts[0])
            c.rect("li", p.sd[index] - 0.085, p.contacts[-1], p.sd[index] + 0.085, jog + 0.085)
            c.rect("li", min(n.sd[index], p.sd[index]) - 0.085, jog - 0.085,
                   max(n.sd[index], p.sd[index]) + 0.085, jog + 0.085)
    return n, p


def inverter_cell(c, x, y_p, y_n, prefix, y_pad):
    n_name, p_name = prefix + ".xn", prefix + ".xp"
    nd, pd_ = c.device(n_name), c.device(p_name)
    if nd["l"] != pd_["l"]:
        raise LayoutError(f"{prefix}: the inverter halves must share one gate length")
    n = Mos(c, x, y_n, [n_name], [nd["s"], nd["d"]], head="through")
    p = Mos(c, x, y_p - pd_["wf"], [p_name], [pd_["s"], pd_["d"]], head="through")
    gx, half = n.gates[0], nd["l"] / 2
    c.rect("poly", gx - half, p.y0 - ENDCAP, gx + half, n.y1 + ENDCAP)
    c.rect("poly", gx - 0.435, y_pad - 0.165, gx - half + 0.01, y_pad + 0.165)
    c.cut("licon", gx - 0.3, y_pad, 0.17)
    c.rect("npc", gx - 0.485, y_pad - 0.185, gx - 0.115, y_pad + 0.185)
    c.rect("li", gx - 0.385, y_pad - 0.165, gx - 0.215, y_pad + 0.165)
    c.rect("li", n.sd[1] - 0.085, p.contacts[-1], n.sd[1] + 0.085, n.contacts[0])
    return n, p, snap(gx - 0.3)


def find(dev, what, test):
    names = sorted(name for name, d in dev.items() if test(d))
    if len(names) != 1:
        raise LayoutError(f"the schematic has {len(names)} {what}, the floorplan has a place for one")
    return names[0]


def resistor_of(dev, node, other):
    return find(dev, f"resistors from {node} to {other}",
                lambda d: d["model"] == RES and {d["p"], d["n"]} == {node, other})


def segments_of(length, height, parity=None):
    """The fewest series segments of a resistor that fit a height, of a given parity if any."""
    count = 1
    while segment_body(length, count) + 2 * RES_HEAD > height or (parity is not None and count % 2 != parity) \
            or abs(segment_body(length, count) * count - length) > 1e-6:
        count += 1
    return count


def islands_of(c, name, fingers=2):
    d = c.device(name)
    if d["nf"] % fingers:
        raise LayoutError(f"{name}: nf = {d['nf']} does not split into islands of {fingers} fingers")
    return d["nf"] // fingers


def two_rows(c, x0, y0, top_row, bottom_row, channel, head_nets, strip_kind):
    """Two rows of islands that face a shared channel of tracks; the bottom row stands a little
    to the right, so that the strips of the two rows never meet in the channel."""
    # rows: lists of (fingers, regions, like); head_nets: the gate track's net of each row
    shift = GAP["fold_row_shift"]
    kind = "n" if strip_kind == "n" else "p"
    tap = GAP["fold_tap"] if strip_kind == "n" else None
    sample = next(f for row in (top_row, bottom_row) for f, _, _ in row if f and f[0])
    wf = c.device(sample[0])["wf"]

    y_strip0 = snap(y0)
    y_gate0 = snap(y_strip0 + RING + 0.79)
    y_row0 = snap(y_gate0 + 0.9)
    tracks = {net: snap(y_row0 + wf + 0.6 + k * PITCH) for k, net in enumerate(channel)}
    y_row1 = snap(y_row0 + wf + 0.6 + (len(channel) - 1) * PITCH + 0.6)
    y_gate1 = snap(y_row1 + wf + 0.9)
    y_strip1 = snap(y_gate1 + 0.6)

    rows, taps = [], []
    for row, (islands, y, head, dx) in enumerate(((top_row, y_row1, "top", 0.0), (bottom_row, y_row0, "bottom", shift))):
        x = snap(x0 + dx)
        cells = []
        for fingers, regions, like in islands:
            if tap:
                taps.append((row, x))
                x = snap(x + RING + tap)
            cells.append(Mos(c, x, y, fingers, regions, head=head, like=like))
            x = snap(cells[-1].x1 + (tap if tap else 0.8))
        if tap:
            taps.append((row, x))
            x = snap(x + RING)
        rows.append(cells)
    x1 = snap(max(x for _, x in taps) + RING if taps else max(cell.x1 for row in rows for cell in row))

    # horizontal strips above and below, tap strips between the islands of each row
    for y in (y_strip0, y_strip1):
        tap_strip(c, x0, y, x1, y + RING, kind)
        c.hwire("m1", y + RING / 2, x0 + 0.2, x1 - 0.2, 0.23)
        x = x0 + 0.4
        while x < x1 - 0.3:
            c.cut("mcon", x, y + RING / 2, 0.17)
            x += 0.7
    for row, x in taps:
        low, high = (y_row1 - 0.3, y_strip1) if row == 0 else (y_strip0 + RING, y_row0 + wf + 0.3)
        tap_strip(c, x, low, x + RING, high, kind)

    bulk = "avdd" if kind == "n" else "avss"
    gates = {0: y_gate1, 1: y_gate0}
    edges = {0: y_strip1 + 0.2, 1: y_strip0 + RING - 0.2}
    for row, cells in enumerate(rows):
        for mos in cells:
            for index, net in enumerate(mos.regions):
                if net == bulk:
                    mos.sd_to(index, edges[row], contact=False)
                else:
                    mos.sd_to(index, tracks[net])
            for index, net in enumerate(mos.gate_nets):
                if net == bulk:
                    mos.gate_to(index, edges[row], contact=False)
                else:
                    if net != head_nets[row]:
                        raise LayoutError(f"a gate on {net} in a row of {head_nets[row]} gates")
                    mos.gate_to(index, gates[row])
    spans = {}
    for net, y in tracks.items():
        strips = [mos.sd[index] for cells in rows for mos in cells for index, region in enumerate(mos.regions)
                  if region == net]
        if strips:
            spans[net] = (min(strips), max(strips))
            c.hwire("m1", y, min(strips), max(strips), WIDTH_M1)
    gate_spans = {}
    for row, y in gates.items():
        xs = [x for mos in rows[row] for x, net in zip(mos.gates, mos.gate_nets) if net != bulk]
        if xs:
            gate_spans[row] = (min(xs), max(xs))
            c.hwire("m1", y, min(xs), max(xs), WIDTH_M1)
    for cells in rows:
        for mos in cells:
            implant(c, "psdm" if mos.model in PMOS else "nsdm", [mos], 0.125)
            if mos.model.endswith("_lvt"):
                implant(c, "lvtn", [mos], 0.18)
    return {"x0": x0, "x1": x1, "y0": y_strip0, "y1": snap(y_strip1 + RING), "rows": rows, "tracks": tracks,
            "spans": spans, "gates": gates, "gate_spans": gate_spans, "strips": (y_strip0, y_strip1), "bulk_track": (y_strip0 + RING / 2, y_strip1 + RING / 2)}


def two_rows_width(c, top_row, strip_kind):
    tap = GAP["fold_tap"] if strip_kind == "n" else None
    width = 0.0
    for fingers, regions, like in top_row:
        d = c.device(like or fingers[0])
        width += span([d["l"]] * len(fingers))
        width += (RING + 2 * tap) if tap else 0.8
    width += RING if tap else -0.8
    return snap(width + GAP["fold_row_shift"])


def two_rows_height(c, name, channel):
    wf = c.device(name)["wf"]
    return snap(RING + 0.79 + 0.9 + wf + 0.6 + (len(channel) - 1) * PITCH + 0.6 + wf + 0.9 + 0.6 + RING)


def resistor_bank(c, plan, x, y, pitch):
    """Resistors side by side at one pitch, each of (name, segments), bottom-aligned at y;
    returns {name: (head, tail)}."""
    ends, x0, y_top = {}, x, y
    for name, segments in plan:
        y_top = max(y_top, snap(y + segment_body(c.device(name)["l"], segments) + 2 * RES_HEAD))
        ends[name] = resistor(c, name, x, y, segments, pitch=pitch)
        x = snap(x + segments * pitch)
    # one implant over the bank, since the gaps between its resistors are under the implant spacings
    x1 = x - pitch
    for layer, margin_x, margin_y in (("rpm", 0.635, 0.2), ("psdm", 0.285, 0.11), ("npc", 0.27, 0.095)):
        c.rect(layer, x0 - margin_x, y - margin_y, x1 + margin_x, y_top + margin_y)
    return ends


def bank_width(plan, pitch):
    return snap((sum(s for _, s in plan) - 1) * pitch + 2 * 0.635)


def build(c):
    dev = c.devices
    for first, second in (("xcn", "xcnr"), ("xcm", "xcmr")):
        if (dev[first]["w"], dev[first]["l"]) != (dev[second]["w"], dev[second]["l"]):
            raise LayoutError(f"{first} and {second} must be twins of one size")
    width_n, width_m = dev["xcn"]["w"], dev["xcm"]["w"]
    gap_n = GAP["xcn_to_xcnr"]
    pitch_n, pitch_m = snap(width_n + gap_n), snap(width_m + GAP["xcm_to_xcmr"])
    if width_m / 2 < gap_n / 2 + 1.4:
        raise LayoutError("the vcm route passes between xcn and xcnr, so xcm must be wider than that gap")
    results = {}

    # nets and devices that the floorplan is built around
    main, aux = dev["xinp"], dev["xauxp"]
    fold_p, fold_n = dev["xcasp"]["s"], dev["xcasn"]["s"]
    sources = {}
    for node in (fold_p, fold_n):
        sources[node] = find(dev, f"fold sources on {node}", lambda d, node=node: d["model"] in PMOS and d["d"] == node)
    fold_gate = dev[sources[fold_p]]["g"]
    if dev[sources[fold_n]]["g"] != fold_gate:
        raise LayoutError("the two fold sources do not share a gate")
    reference = find(dev, f"references on {fold_gate}",
                     lambda d: d["model"] in PMOS and d["d"] == fold_gate and d["g"] == fold_gate)
    holder = find(dev, f"power-down holds on {fold_gate}",
                  lambda d: d["model"] in PMOS and d["d"] == fold_gate and d["g"] != fold_gate)
    feed = find(dev, f"sinks feeding {fold_gate}", lambda d: d["model"] in NMOS and d["d"] == fold_gate)
    fold = dev[sources[fold_p]]
    for name in (sources[fold_n], reference):
        if abs(dev[name]["wf"] - fold["wf"]) > 1e-9 or dev[name]["l"] != fold["l"] or dev[name]["model"] != fold["model"]:
            raise LayoutError(f"{name} must have the fingers of {sources[fold_p]}, so that the fold row matches")
    degeneration = {name: dev[name]["s"] for name in (sources[fold_p], sources[fold_n], reference)}
    fold_resistors = {name: resistor_of(dev, node, "avdd") for name, node in degeneration.items()}
    sinks = {net: find(dev, f"mirror sinks on {net}", lambda d, net=net: d["model"] in NMOS and d["d"] == net
                       and d["g"] == dev["xcasp"]["d"])
             for net in (dev["xmcp"]["s"], dev["xmcn"]["s"])}
    sink_resistors = {name: resistor_of(dev, dev[name]["s"], "avss") for name in sinks.values()}
    mirror = dev["xcasp"]["d"]
    driver_pd = find(dev, f"drivers of {dev[holder]['g']}",
                     lambda d: d["model"] in NMOS and d["d"] == dev[holder]["g"]).rsplit(".", 1)[0]

    # mirror sinks at the lower left
    # sink_p, sink_n and the sinks' gates leave on risers at the left edge, beside the avss spine
    spine_avss = SPINE
    edge = {name: snap(spine_avss + GAP["edge_riser"] + k * PITCH) for k, name in enumerate((mirror, *sinks))}
    x_ll = snap(max(edge.values()) + GAP["edge_to_blocks"])
    sink_a, sink_b = sinks.values()
    half_a = ([sink_a] * 2, alternating(dev[sink_a]["s"], dev[sink_a]["d"], 2), None)
    half_b = ([sink_b] * 2, alternating(dev[sink_b]["s"], dev[sink_b]["d"], 2), None)
    for name in (sink_a, sink_b):
        if islands_of(c, name) != 2:
            raise LayoutError(f"{name}: the sinks are drawn as two islands of two fingers, so nf must be 4")
    sink_channel = [dev[sink_a]["s"], dev[sink_b]["s"], dev[sink_b]["d"], dev[sink_a]["d"]]
    sink_block = two_rows(c, x_ll, 0.0, [half_a, half_b], [half_b, half_a], sink_channel, (mirror, mirror), "p")
    results["sinks"] = sink_block

    pitch_r = GAP["resistor_pitch"]
    # sink resistors, odd in segments so that they end on avss at the bottom
    y_bank = 1.0
    bank_height = snap(sink_block["y1"] - 0.2 - y_bank)
    sink_plan = [(name, segments_of(dev[name]["l"], bank_height, 1)) for name in sink_resistors.values()]
    x_bank = snap(sink_block["x1"] + GAP["lower_left"] + 0.635)
    sink_ends = resistor_bank(c, sink_plan, x_bank, y_bank, pitch_r)
    lower_left_right = snap(x_bank - 0.635 + bank_width(sink_plan, pitch_r))
    lower_left_top = sink_block["y1"]

    # fold row: the two sources and their reference in common centroid, each on n-taps of its own
    fingers_p, fingers_n = islands_of(c, sources[fold_p]), islands_of(c, sources[fold_n])
    if fingers_p != fingers_n or fingers_p % 2:
        raise LayoutError("the fold sources are drawn as an even number of two-finger islands each, two rows")
    if dev[reference]["nf"] not in (1, 2):
        raise LayoutError(f"{reference} is drawn as one finger at the centre of each row of the fold block")
    per_row = fingers_p // 2

    def island(name):
        d = dev[name]
        return ([name] * 2, alternating(d["s"], d["d"], 2), None)

    left = [island(sources[fold_p] if k % 2 == 0 else sources[fold_n]) for k in range(per_row)]
    swap = {sources[fold_p]: sources[fold_n], sources[fold_n]: sources[fold_p]}
    top_row = left + [([reference], [fold_gate, degeneration[reference]], None)] + left[::-1]
    bottom_row = [island(swap[f[0][0]]) for f in left]
    # a second reference finger takes the place of the bottom row's dummy, so that the reference too
    # has its centroid at the centre
    centre = ([reference], [fold_gate, degeneration[reference]], None) if dev[reference]["nf"] == 2 \
        else ([None], ["avdd", "avdd"], reference)
    bottom_row = bottom_row + [centre] + bottom_row[::-1]
    fold_channel = [degeneration[sources[fold_p]], degeneration[sources[fold_n]], degeneration[reference],
                    fold_gate, fold_n, fold_p]
    fold_width = two_rows_width(c, top_row, "n")
    # the fold resistors stand in a column left of the fold row, in as few segments as its height
    # allows, since every segment adds a head to the resistance that the schematic counts once
    fold_height = two_rows_height(c, sources[fold_p], fold_channel)
    fold_plan = [(fold_resistors[name], segments_of(dev[fold_resistors[name]]["l"], fold_height - 1.5))
                 for name in (sources[fold_p], sources[fold_n], reference)]
    x_fold_bank = snap(x_ll + 0.635)
    x_fold = snap(x_fold_bank - 0.635 + bank_width(fold_plan, pitch_r) + GAP["well"])

    # main pair right of the fold row, aux pair below it, the right-hand riser channel beside both
    # the tail row under the main pair starts right of the sinks and their resistors
    x_main = snap(max(x_fold + fold_width + GAP["well"] + GAP["fold_to_main"],
                      lower_left_right + GAP["lower_left"] - RING - 0.6))
    main_width = snap(pair_inner(main) + 2 * RING)
    aux_width = snap(pair_inner(aux) + 2 * RING)
    main_right = snap(x_main + main_width)
    # the aux pair is right-aligned with the main pair, or sticks out on the right where the sinks
    # and their resistors need the room
    x_aux = snap(max(main_right - aux_width, lower_left_right + GAP["lower_left"]))
    aux_right = snap(x_aux + aux_width)

    # columns at the capacitor pitches, so that each storage route and each node template is its
    # twin's moved sideways
    cas = dev["xcasn"]
    if cas["nf"] % 4:
        raise LayoutError("the cascodes are drawn as two stacked units of an even number of fingers, so nf must be a multiple of 4")
    unit_fingers = cas["nf"] // 2
    # the n-tap strips above and below the band reach every finger only while a unit is this short
    if 2 * cas["wf"] + 0.5 > 2 * 14.0 - 2.0:
        raise LayoutError("the cascode units are taller than the n-taps above and below them reach")
    cas_width = span([cas["l"]] * unit_fingers)
    drain_dx = snap(SD + cas["l"] + SD / 2)
    x_vcm_dx = SLOT["s2"] + SD + dev["xsm.xn"]["l"] + SD / 2
    col_no = max(snap(spine_avss + 1.5 + 2.3 + width_n + gap_n / 2 - x_vcm_dx),
                 snap(x_fold + 1.5 + cas_width + GAP["mirror_to_no"]),
                 snap(spine_avss + 1.5 + 2.3 + width_m / 2 - x_vcm_dx))
    columns = {"mirror": snap(col_no - GAP["mirror_to_no"] - cas_width), "no": col_no,
               "twin_n": snap(col_no + pitch_n), "twin_m": snap(col_no + pitch_m)}
    trunk = {name: snap(x + drain_dx) for name, x in columns.items()}
    if x_fold + fold_width < columns["no"] + cas_width + 1.0:
        raise LayoutError("the fold row does not reach under the cascodes of the mirror and no columns")
    # the twin resistors hang beside their columns' cascodes, as tall as the two cascode units
    resistors = {"twin_n": "xtwn", "twin_m": "xtwm"}
    cas_height = snap(2 * cas["wf"] + 0.5)
    segments = 2
    while max(segment_body(dev[name]["l"], segments) for name in resistors.values()) + 2 * RES_HEAD > cas_height:
        segments += 2
    resistor_room = snap(GAP["head_to_column"] + (segments - 1) * pitch_r + 0.635 + GAP["well"] + 0.3)
    if pitch_m - pitch_n < cas_width + resistor_room:
        raise LayoutError("the twin_m resistor does not fit between the twin_n and twin_m cascodes")
    # the risers that rise past the cascodes stand right of the twin_m column and of the input
    # switches, which follow the twin_m column in the switch row
    switches_right = columns["twin_m"] + SWITCH_ROW["xpdm"] + 2.5 + 1.2 + GAP["input_switches"] + \
        GAP["inn_switch_to_riser"] + tgate_width(c, "xsinp") + tgate_width(c, "xsinn")
    x_up = max(main_right + 2 * PITCH, snap(columns["twin_m"] + cas_width + 1.0), snap(switches_right - 2 * PITCH))
    channel = {"da": main_right + PITCH, "db": main_right + 2 * PITCH, "np": x_up + PITCH, "inn": x_up + 2 * PITCH,
               "aux_da": aux_right + PITCH, "aux_db": aux_right + 2 * PITCH}
    # the vcnr and naux risers mirror each other about an avss riser, with avss on their far sides too
    channel["guard"] = max(channel["inn"], channel["aux_db"]) + 1.0
    channel["vcnr"] = channel["guard"] + 1.0
    channel["shield"] = channel["vcnr"] + PITCH
    channel["naux"] = channel["shield"] + PITCH
    channel["outer"] = channel["naux"] + 1.0
    channel = {key: snap(x) for key, x in channel.items()}
    spine_avdd = snap(channel["outer"] + GAP["riser_to_avdd_spine"])

    # aux pair, tail row and main pair
    def offsets(names, right):
        return {key: snap(channel[name] - right) for key, name in names.items()}

    block_aux = pair_block(c, x_aux, 0.0, "xauxp", "xauxn",
                           offsets({"da": "aux_da", "db": "aux_db", "ga": "vcnr", "gb": "naux"}, aux_right), guard=True)
    main_tail = [n for n, d in dev.items() if d.get("d") == main["s"] and d["model"] in NMOS]
    aux_tail = [n for n, d in dev.items() if d.get("d") == aux["s"] and d["model"] in NMOS]
    tail_units = {(dev[n]["g"], dev[n]["s"], dev[n]["wf"], dev[n]["l"]) for n in main_tail + aux_tail + [feed]}
    if len(tail_units) != 1:
        raise LayoutError("the tails and the fold reference's sink must be fingers of one unit")
    tail_gate, sink = dev[main_tail[0]]["g"], dev[main_tail[0]]["s"]
    main_fingers = [n for n in main_tail for _ in range(dev[n]["nf"])]
    aux_fingers = [n for n in aux_tail for _ in range(dev[n]["nf"])]
    if len(main_fingers) % 2:
        raise LayoutError("the main tail is split about the centroid, so its fingers must be even in number")
    half = len(main_fingers) // 2
    unit_l = dev[main_tail[0]]["l"]
    side_width = span([unit_l] * half)
    aux_tail_width = span([unit_l] * len(aux_fingers))
    centre_main = snap(x_main + main_width / 2)
    t2_x = snap(centre_main - aux_tail_width / 2)
    t1a_x = snap(t2_x - 0.8 - side_width)
    t1b_x = snap(t2_x + aux_tail_width + 0.8)
    feed_x = snap(x_main + RING + 0.6)
    if feed_x + span([unit_l] * dev[feed]["nf"]) + 0.8 > t1a_x:
        raise LayoutError(f"{feed} does not fit left of the main tail")

    y_tail_aux = snap(block_aux["y1"] + 0.6)
    y_vbn = snap(y_tail_aux + PITCH)
    y_t = snap(y_vbn + 0.9)
    tails = [Mos(c, x, y_t, fingers, alternating(sink, drain, len(fingers)), head="bottom")
             for x, fingers, drain in ((t1a_x, main_fingers[:half], main["s"]), (t2_x, aux_fingers, aux["s"]),
                                       (t1b_x, main_fingers[half:], main["s"]))]
    feed_mos = Mos(c, feed_x, y_t, [feed] * dev[feed]["nf"], alternating(sink, fold_gate, dev[feed]["nf"]), head="bottom")
    y_tail_sink = snap(max(t.y1 for t in tails) + 0.6)
    y_tail = snap(y_tail_sink + PITCH)
    y_main = snap(y_tail + 0.6)
    block_main = pair_block(c, x_main, y_main, "xinp", "xinn",
                            offsets({"da": "da", "db": "db", "ga": "np", "gb": "inn"}, main_right), back={"da": -0.7, "db": -1.4})
    y_feed = snap(feed_mos.y1 + 0.1)
    for mos in tails + [feed_mos]:
        for index, net in enumerate(mos.regions):
            if net == sink:
                mos.sd_to(index, y_tail_sink)
            elif net == main["s"]:
                mos.sd_to(index, y_tail)
            elif net == aux["s"]:
                mos.sd_to(index, y_tail_aux)
            else:
                mos.sd_to(index, y_feed)
        for index in range(len(mos.gates)):
            mos.gate_to(index, y_vbn)
    implant(c, "nsdm", tails + [feed_mos], 0.125)
    c.hwire("m1", y_tail, tails[0].sd[1], tails[2].sd[-2], WIDTH_M1)
    c.hwire("m1", y_tail_sink, feed_mos.sd[0], tails[2].sd[-1], WIDTH_M1)
    c.hwire("m1", y_vbn, feed_mos.x0 - 0.6, tails[2].gates[-1], WIDTH_M1)
    c.hwire("m1", y_tail_aux, min(tails[1].sd[1], block_aux["centre"]), max(tails[1].sd[-2], block_aux["centre"]),
            WIDTH_M1)
    c.label(tail_gate, "m1", feed_mos.x0 - 0.4, y_vbn)
    c.via1(block_main["centre"], y_tail)
    c.vwire("m2", block_main["centre"], y_tail, block_main["track"]["tail"], WIDTH_M2)
    c.via1(block_aux["centre"], y_tail_aux)
    c.vwire("m2", block_aux["centre"], block_aux["track"]["tail"], y_tail_aux, WIDTH_M2)
    # the tail sources reach avss through the main pair's ring, which joins the aux pair's ring on the right
    for x in (feed_mos.sd[0], tails[2].sd[-1]):
        c.via1(x, y_tail_sink)
        c.via1(x, block_main["ring_y"][0])
        c.vwire("m2", x, y_tail_sink, block_main["ring_y"][0], WIDTH_M2)
    tap_strip(c, main_right - RING, block_aux["y1"], main_right, y_main, "p", skip=[(-1e9, block_aux["y1"] + 0.25),
                                                                                  (y_main - 0.25, 1e9)])
    # the aux drains rise to the main pair's, with a jog in the tail row where the aux pair is wider
    for key, y_jog in (("da", y_tail_sink), ("db", y_tail)):
        x_main_exit, x_aux_exit = channel[key], channel[f"aux_{key}"]
        c.vwire("m2", x_aux_exit, block_aux["track"][f"{key}_high"], y_jog, WIDTH_M2)
        c.vwire("m2", x_main_exit, y_jog, block_main["track"][f"{key}_low"], WIDTH_M2)
        if x_aux_exit != x_main_exit:
            c.hwire("m1", y_jog, x_main_exit, x_aux_exit, WIDTH_M1)
            c.via1(x_main_exit, y_jog)
            c.via1(x_aux_exit, y_jog)
    results["blocks"] = (block_aux, block_main)

    # fold row, raised until its top strip clears the main pair
    y_fold = snap(max(lower_left_top + 0.6, block_main["y1"] + 1.5 - fold_height + RING))
    fold_block = two_rows(c, x_fold, y_fold, top_row, bottom_row, fold_channel, (fold_gate, fold_gate), "n")
    c.rect("nwell", x_fold - 0.18, y_fold - 0.18, fold_block["x1"] + 0.18, fold_block["y1"] + 0.18)
    results["fold"] = fold_block
    track_f = fold_block["tracks"]
    x_fold_right = fold_block["x1"]
    # the fold nodes run on into the main pair's drain exits on its left
    for net, key in ((fold_p, "da"), (fold_n, "db")):
        x_exit = block_main["back"][key]
        c.hwire("m1", track_f[net], x_fold + 1.0, x_exit, WIDTH_M1)
        c.via1(x_exit, track_f[net])
        c.vwire("m2", x_exit, block_main["track"][f"{key}_low"], track_f[net], WIDTH_M2)
    # fold gate: both gate tracks, the reference's drain and the feed meet on one riser at the right
    x_gate_riser = snap(x_fold_right - RING / 2)
    for y, (x_from, _) in ((fold_block["gates"][1], fold_block["gate_spans"][1]),
                           (track_f[fold_gate], fold_block["spans"][fold_gate]),
                           (fold_block["gates"][0], fold_block["gate_spans"][0])):
        c.hwire("m1", y, x_from, x_gate_riser, WIDTH_M1)
        c.via1(x_gate_riser, y)
    # every drain of the reference's sink joins vbpf on m2, above the m1 of its sources
    gate_drains = [feed_mos.sd[k] for k, net in enumerate(feed_mos.regions) if net == fold_gate]
    for x in gate_drains:
        c.mcon(x, y_feed)
        c.via1(x, y_feed)
    c.hwire("m2", y_feed, min(x_gate_riser, gate_drains[0]), max(x_gate_riser, gate_drains[-1]), WIDTH_M2)
    c.vwire("m2", x_gate_riser, y_feed, fold_block["gates"][0], WIDTH_M2)
    # the two n-tap strips of the fold row meet on a riser at the left
    x_bulk_riser = snap(x_fold + RING / 2)
    for y in fold_block["bulk_track"]:
        c.via1(x_bulk_riser, y)
    c.vwire("m2", x_bulk_riser, fold_block["bulk_track"][0], fold_block["bulk_track"][1], WIDTH_M2)

    # resistors to the fold row and to the sinks
    fold_ends = resistor_bank(c, fold_plan, x_fold_bank, snap(y_fold + 0.7), pitch_r)
    y_bulk_low, y_bulk_high = fold_block["bulk_track"]
    for y in (y_bulk_low, y_bulk_high):
        c.hwire("m1", y, x_fold_bank - 0.2, x_fold + 0.5, 0.23)
    for name, (head, tail) in fold_ends.items():
        node = dev[name]["p"] if dev[name]["p"] != "avdd" else dev[name]["n"]
        c.mcon(*head)
        c.mcon(*tail)
        c.via1(*head)
        c.via1(head[0], track_f[node])
        c.vwire("m2", head[0], head[1], track_f[node], WIDTH_M2)
        if tail[1] < head[1]:
            c.vwire("m1", tail[0], y_bulk_low, tail[1], WIDTH_M1)
        else:
            c.via1(*tail)
            c.via1(tail[0], y_bulk_high)
            c.vwire("m2", tail[0], tail[1], y_bulk_high, WIDTH_M2)
    for name, net in degeneration.items():
        x_head = fold_ends[fold_resistors[name]][0][0]
        low, high = fold_block["spans"][net]
        c.hwire("m1", track_f[net], min(low, x_head), max(high, x_head), WIDTH_M1)
    sink_tracks = sink_block["tracks"]
    for name, (head, tail) in sink_ends.items():
        node = dev[name]["p"] if dev[name]["p"] != "avss" else dev[name]["n"]
        c.mcon(*head)
        c.mcon(*tail)
        c.hwire("m1", sink_tracks[node], sink_block["spans"][node][1], head[0], WIDTH_M1)
        c.via1(head[0], sink_tracks[node])
        c.via1(*head)
        c.vwire("m2", head[0], sink_tracks[node], head[1], WIDTH_M2)
        c.vwire("m1", tail[0], sink_block["bulk_track"][0], tail[1], WIDTH_M1)
    for net, x in edge.items():
        if net == mirror:
            for row, y in sink_block["gates"].items():
                c.hwire("m1", y, x, sink_block["gate_spans"][row][0], WIDTH_M1)
                c.via1(x, y)
        else:
            c.hwire("m1", sink_tracks[net], x, sink_block["spans"][net][0], WIDTH_M1)
            c.via1(x, sink_tracks[net])
    c.hwire("m1", sink_block["bulk_track"][1], spine_avss, sink_block["x0"] + 1.0, 0.23)
    c.via1(spine_avss, sink_block["bulk_track"][1])

    # cascode band: two stacked units a column, n-tap strips above and below every column
    def bulk_row(x0, x1, y, kind="n"):
        tap_strip(c, x0, y, x1, y + RING, kind)
        x = x0 + 0.3
        while x < x1 - 0.3:
            c.cut("mcon", x, y + RING / 2, 0.17)
            x += 0.7

    y_cs = fold_block["strips"][1]
    y_cas = snap(y_cs + RING + GAP["fold_tap"])
    cascodes = {}
    for name, column in (("xcasp", "mirror"), ("xcasn", "no"), ("xdcn_p", "twin_n"), ("xdcm_p", "twin_m")):
        d = dev[name]
        if (d["nf"], d["l"], d["wf"], d["model"]) != (cas["nf"], cas["l"], cas["wf"], cas["model"]):
            raise LayoutError(f"{name} must have the size of xcasn")
        regions = alternating(d["s"], d["d"], unit_fingers)
        lower = Mos(c, columns[column], y_cas, [name] * unit_fingers, regions, head="none")
        upper = Mos(c, columns[column], snap(y_cas + d["wf"] + 0.5), [name] * unit_fingers, regions, head="top")
        for gx in lower.gates:
            c.rect("poly", gx - d["l"] / 2, lower.y1, gx + d["l"] / 2, upper.y0)
        for sx in lower.sd:
            c.rect("li", sx - 0.085, lower.contacts[-1], sx + 0.085, upper.contacts[0])
            c.rect("m1", sx - 0.145, lower.contacts[-1], sx + 0.145, upper.contacts[0])
        for unit in (lower, upper):
            for index in range(len(unit.sd)):
                unit.strap(index)
        drains = [index for index, net in enumerate(regions) if net == d["d"]]
        for unit in (lower, upper):
            for y_contact in unit.contacts[::6]:
                c.via1(unit.sd[drains[0]], y_contact)
        # the other drain strips join the trunk's strip on met2 at the top
        y_join = upper.contacts[-1]
        for index in drains:
            c.via1(upper.sd[index], y_join)
        c.hwire("m2", y_join, upper.sd[drains[0]], upper.sd[drains[-1]], WIDTH_M2)
        cascodes[name] = (lower, upper)
        implant(c, "psdm", [lower, upper], 0.125)
        implant(c, "lvtn", [lower, upper], 0.18)
    y_cas_top = cascodes["xcasn"][1].y1
    y_vbpc = snap(y_cas_top + 0.9)
    y_ts = snap(y_vbpc + 0.6)
    for name, column in columns.items():
        # where a column stands on the fold row's upper strip, its own strip begins beyond it
        x0 = max(column - 0.2, fold_block["x1"] + 0.8)
        if x0 < column + cas_width - 0.8:
            bulk_row(x0, column + cas_width + 0.2, y_cs)
        bulk_row(column - 0.2, column + cas_width + 0.2, y_ts)
    y_avdd_low, y_avdd_high = snap(y_cs + RING / 2), snap(y_ts + RING / 2)
    c.hwire("m1", y_avdd_low, x_fold + 0.2, spine_avdd, 0.23)
    c.hwire("m1", y_avdd_high, columns["mirror"], spine_avdd, 0.23)
    for name, (lower, upper) in cascodes.items():
        d = dev[name]
        for index, net in enumerate(upper.gate_nets):
            if net == "avdd":
                upper.gate_to(index, y_ts + 0.2, contact=False)
            else:
                upper.gate_to(index, y_vbpc)
        for index, net in enumerate(lower.regions):
            if net != d["s"]:
                continue
            x_source = lower.sd[index]
            y_to = track_f[net] if net in track_f else y_avdd_low
            c.via1(x_source, lower.contacts[0])
            c.via1(x_source, y_to)
            c.vwire("m2", x_source, y_to, lower.contacts[0], WIDTH_M2)
    c.hwire("m1", y_vbpc, columns["mirror"], columns["twin_m"] + cas_width, WIDTH_M1)
    c.label(dev["xcasn"]["g"], "m1", columns["mirror"] + 0.3, y_vbpc)

    # power-down hold of the fold gate, right of the no column under the pd driver's output
    driver_order = ["xdrive_ph2.xfirst", "xdrive_ph2.xsecond", "xdrive_ph1.xfirst", "xdrive_ph1.xsecond", driver_pd,
                    "xdrive_clear", "xdrive_hold"]
    inverter_l = dev[driver_pd + ".xn"]["l"]
    x_pd_bar = snap(col_no + SWITCH_ROW["drivers"] + SWITCH_ROW["driver_pitch"] * driver_order.index(driver_pd)
                    + SD + inverter_l + SD / 2)
    hold = dev[holder]
    hold_mos = Mos(c, snap(x_pd_bar - SD - hold["l"] / 2), y_cas, [holder], [hold["s"], hold["d"]], head="top")
    if hold_mos.x0 < col_no + cas_width + 2.0:
        raise LayoutError(f"{holder} runs into the no column's cascode")
    if hold_mos.x1 + 1.0 > fold_block["x1"]:
        raise LayoutError(f"the fold row does not reach under {holder}, which holds its gate")
    hold_mos.sd_to(0, y_cs + 0.2, contact=False)
    y_hold = snap(hold_mos.contacts[0])
    c.mcon(hold_mos.sd[1], y_hold)
    c.via1(hold_mos.sd[1], y_hold)
    c.via1(hold_mos.sd[1], fold_block["gates"][0])
    c.vwire("m2", hold_mos.sd[1], fold_block["gates"][0], y_hold, WIDTH_M2)
    y_hold_gate = snap(hold_mos.y1 + 0.6)
    hold_mos.gate_to(0, y_hold_gate)
    c.via1(x_pd_bar, y_hold_gate)
    implant(c, "psdm", [hold_mos], 0.125)
    implant(c, "hvtp" if hold["model"].endswith("_hvt") else "lvtn", [hold_mos], 0.18)
    well_top = snap(y_ts + RING + 0.18)
    c.rect("nwell", columns["mirror"] - GAP["well"], y_cs - 0.18, hold_mos.x1 + GAP["well"], well_top)
    for name in ("twin_n", "twin_m"):
        c.rect("nwell", columns[name] - GAP["well"], y_cs - 0.18, columns[name] + cas_width + GAP["well"], well_top)
    # one band of n-well along the lower strips, where the fold row's well comes near the twin columns
    c.rect("nwell", columns["mirror"] - GAP["well"], y_cs - 0.25, columns["twin_m"] + cas_width + GAP["well"],
           y_cs + RING + 0.25)
    results["cascodes"] = cascodes

    # low-voltage cascodes on the trunks, their tracks run to the left edge
    y_lv = snap(well_top + 0.5)
    track_m = {"avss_low": y_lv, dev["xmcn"]["g"]: snap(y_lv + PITCH)}
    y_mc = snap(track_m[dev["xmcn"]["g"]] + 0.9)
    lv = {}
    for name, column in (("xmcp", "mirror"), ("xmcn", "no"), ("xdcn_n", "twin_n"), ("xdcm_n", "twin_m")):
        d = dev[name]
        x = snap(trunk[column] - SD - d["l"] - SD / 2)
        lv[name] = Mos(c, x, y_mc, [name] * d["nf"], alternating(d["s"], d["d"], d["nf"]), head="bottom")
    y_mtop = max(m.y1 for m in lv.values())
    track_m["avss_high"] = snap(y_mtop + 0.6)
    for k, net in enumerate((dev["xmcp"]["s"], dev["xmcn"]["s"], mirror)):
        track_m[net] = snap(track_m["avss_high"] + (k + 1) * PITCH)
    for name, mos in lv.items():
        d = dev[name]
        for index, net in enumerate(mos.regions):
            if net == "avss":
                mos.sd_to(index, track_m["avss_high"])
            elif net == d["d"]:
                mos.strap(index)
                for y_contact in mos.contacts[::2]:
                    c.via1(mos.sd[index], y_contact)
            else:
                mos.sd_to(index, track_m[net])
        for index, net in enumerate(mos.gate_nets):
            mos.gate_to(index, track_m["avss_low" if net == "avss" else net])
        x_tap = snap(mos.x0 - 0.9)
        tap_strip(c, x_tap - 0.5, y_mc, x_tap + 0.5, y_mc + RING, "p")
        c.rect("li", x_tap - 0.085, y_mc + 0.2, x_tap + 0.085, track_m["avss_high"])
        c.mcon(x_tap, track_m["avss_high"])
        implant(c, "nsdm", [mos], 0.125)
    lv_right = snap(columns["twin_m"] + cas_width + 0.5)
    for key in ("avss_low", "avss_high"):
        c.hwire("m1", track_m[key], spine_avss, lv_right, WIDTH_M1)
    c.hwire("m1", track_m[dev["xmcn"]["g"]], x_ll - 0.3, lv["xmcn"].gates[-1], WIDTH_M1)
    c.label(dev["xmcn"]["g"], "m1", x_ll - 0.1, track_m[dev["xmcn"]["g"]])
    for name, net in (("xmcp", dev["xmcp"]["s"]), ("xmcn", dev["xmcn"]["s"])):
        c.hwire("m1", track_m[net], edge[net], lv[name].sd[0], WIDTH_M1)
    c.hwire("m1", track_m[mirror], edge[mirror], trunk["mirror"], WIDTH_M1)
    c.via1(trunk["mirror"], track_m[mirror])
    c.vwire("m2", trunk["mirror"], cascodes["xcasp"][0].contacts[0], track_m[mirror], WIDTH_M2)
    edge_low = {mirror: sink_block["gates"][1], **{net: sink_tracks[net] for net in sinks}}
    for net, x in edge.items():
        c.via1(x, track_m[net])
        c.vwire("m2", x, edge_low[net], track_m[net], WIDTH_M2)
    results["mirror_row"] = lv
    # switch row and its tracks
    track_p = {}
    y_p0 = snap(track_m[mirror] + 0.9)
    names_p = ["hold_bar", "clear_bar", "ph2_buf", "ph2_bar", "ph1_bar", "avdd"]
    for k, net in enumerate(names_p):
        track_p[net] = snap(y_p0 + k * PITCH)
    tallest_p = max(dev[n]["wf"] for n in dev if n.endswith(".xp"))
    y_pt = snap(track_p["avdd"] + 0.9 + tallest_p)
    y_a, y_pad, y_b = snap(y_pt + 0.55), snap(y_pt + 0.9), snap(y_pt + 1.25)
    y_nb = snap(y_pt + 2.0)
    tallest_n = max(dev[n]["wf"] for n in dev if n.endswith(".xn") and "." in n)
    track_n = {}
    for k, net in enumerate(["avss", "ph1_buf", "ph2_buf", "ph2_bar", "clear", "hold", "pd"]):
        track_n[net] = snap(y_nb + tallest_n + 0.9 + k * PITCH)
    y_stub_top = snap(track_n["pd"] + 0.5)
    # a grounded track over pd, and the storage rows 1.4 um above it, keep the m3 rows off the
    # switching tracks, which they still reach within Magic's 8 um side halo
    y_cover = snap(track_n["pd"] + PITCH)
    # the long rows (the vcm link, vcnr and naux) each run between avss rows, so that none of them
    # sees vref or another storage node along its length
    row_names = ["jn", "vr", "jm", "p1", "s0", "p2", "s1", "p3", "s2", "an", "s3"]
    rows = {name: snap(y_cover + 1.4 + k * 0.8) for k, name in enumerate(row_names)}
    y_vref = snap(track_p["clear_bar"])

    # node trunks
    plan = {
        "no": {"s1": "xsn", "s2": "xsm", "s3": "xrn", "s4": "xrm"},
        "twin_n": {"s1": "xsnr", "s2": "xdcn_s", "s3": "xrnr"},
        "twin_m": {"s1": "xdcm_s", "s2": "xsmr", "s4": "xrmr"},
    }
    cells = {}
    for node, slot_map in plan.items():
        column = columns[node]
        for slot, name in slot_map.items():
            cells[name] = tgate_cell(c, column + SLOT[slot], y_pt, y_nb, name, y_a, y_b)
        x_trunk = trunk[node]
        c.vwire("m2", x_trunk, cascodes[{"no": "xcasn", "twin_n": "xdcn_p", "twin_m": "xdcm_p"}[node]][0].contacts[0],
                y_a, WIDTH_M2)
        a_strips = [cells[slot_map[s]][0].sd[0] for s in ("s1", "s2")]
        c.hwire("m1", y_a, a_strips[0], x_trunk, WIDTH_M1)
        for x_strip in a_strips:
            c.mcon(x_strip, y_a)
        c.via1(x_trunk, y_a)
        # the stub to the resistor head is drawn on no as well, so that its wiring matches the twins
        y_head = snap(y_cas_top - 1.0)
        x_head = snap(column - GAP["head_to_column"])
        c.hwire("m2", y_head, x_head, x_trunk, WIDTH_M2)
        c.via1(x_head, y_head)
        if node in resistors:
            name = resistors[node]
            d = dev[name]
            head, tail = resistor(c, name, x_head, y_cas_top - (segment_body(d["l"], segments) + 2 * RES_HEAD),
                                  segments, pitch=-pitch_r)
            c.mcon(*head)
            c.mcon(*tail)
            c.via1(*tail)
            c.vwire("m2", tail[0], tail[1], y_vref, WIDTH_M2)
            c.via2(tail[0], y_vref)

    # other switches and drivers
    exits_main = block_main["exits"]
    x_sinn = snap(exits_main["gb"] - GAP["inn_switch_to_riser"] - tgate_width(c, "xsinn"))
    x_sinp = snap(x_sinn - GAP["input_switches"] - tgate_width(c, "xsinp"))
    x_sin_tap = snap(x_sinp - 1.2)
    if x_sin_tap - 0.5 < columns["twin_m"] + SWITCH_ROW["xpdm"] + 2.0:
        raise LayoutError("the input switches do not fit between the twin_m column and the main pair's risers")
    for name, x in (("xsinp", x_sinp), ("xsinn", x_sinn)):
        cells[name] = tgate_cell(c, x, y_pt, y_nb, name, y_a, y_b)
    pd_switches = {}
    for name, x, first in (("xpdm", columns["twin_m"] + SWITCH_ROW["xpdm"], "vcmr"), ("xpdn", col_no + SWITCH_ROW["xpdn"], "vcn")):
        d = dev[name]
        other = d["s"] if d["d"] == first else d["d"]
        pd_switches[name] = Mos(c, x, y_nb, [name], [first, other], head="top")
    inverters = {}
    # ph2 goes next to xpdn, since with ph1 there vcnr took about 8 aF more of ph1_bar than vcn
    for k, prefix in enumerate(driver_order):
        x = col_no + SWITCH_ROW["drivers"] + SWITCH_ROW["driver_pitch"] * k
        inverters[prefix] = inverter_cell(c, x, y_pt, y_nb, prefix, y_pad)
    x_driver_tap = snap(x + SWITCH_ROW["driver_tap"])
    if x_driver_tap + 0.5 > columns["twin_n"] + SLOT["s1"] - 1.0:
        raise LayoutError("the drivers do not fit between the no and twin_n columns")

    # gate tracks
    row_x0, row_x1 = columns["mirror"], snap(channel["inn"] + 0.5)
    for net, y_track in track_n.items():
        c.hwire("m1", y_track, spine_avss if net == "avss" else row_x0, channel["guard"] if net == "avss" else row_x1,
                WIDTH_M1)
    # the vcnr riser passes the track ends and has no twin on vcn, so an avss riser stands between,
    # all the way down to the aux pair, where it also keeps the inn riser off vcnr
    x_guard = channel["guard"]
    c.hwire("m1", y_cover, spine_avss, channel["outer"], WIDTH_M1)
    for y in (block_aux["track"]["shield_low"], block_aux["track"]["shield_high"], track_n["avss"], y_cover):
        c.via1(x_guard, y)
    c.vwire("m2", x_guard, block_aux["track"]["shield_low"], y_cover, WIDTH_M2)
    for net, y_track in track_p.items():
        c.hwire("m1", y_track, row_x0, spine_avdd if net.startswith("avdd") else row_x1, WIDTH_M1)
    for name, (n, p) in cells.items():
        for mos, tracks in ((n, track_n), (p, track_p)):
            for index, net in enumerate(mos.gate_nets):
                mos.gate_to(index, tracks[net])
    for mos in pd_switches.values():
        mos.gate_to(0, track_n["pd"])

    # switch terminals
    def drop_to_vref(x, y):
        c.mcon(x, y)
        c.via1(x, y)
        c.vwire("m2", x, y, y_vref, WIDTH_M2)
        c.via2(x, y_vref)

    route = {}
    for node, slot_map in plan.items():
        for slot, name in slot_map.items():
            n, p = cells[name]
            a_net, b_net = n.regions[:2]
            if a_net == "vref":
                drop_to_vref(n.sd[0], y_a)
            if b_net == "vref":
                # up to the vref row, so that the twin columns carry the same risers as the no column
                route.setdefault("vref", []).append(n.sd[1])
            elif b_net in ("vcn", "vcnr", "vcm", "vcmr"):
                route.setdefault(b_net, []).append(n.sd[1])
    x_vcm = route["vcm"][0]
    x_cap_n = snap(x_vcm - width_n - gap_n / 2)
    x_route = {"vcm": x_vcm, "vcmr": snap(x_vcm + pitch_m),
               "vcn": snap(x_cap_n + width_n / 2), "vcnr": snap(x_cap_n + width_n / 2 + pitch_n)}
    x_route["vref"] = snap(spine_avss + GAP["spine_to_vref"])
    row_of = {"vcn": "jn", "vcnr": "jn", "vcm": "jm", "vcmr": "jm", "vref": "vr"}
    extra = {"vcn": [], "vcnr": [], "vcm": [], "vcmr": [], "vref": []}

    # power-down shorts
    link = {"xpdm": ("vcmr", "vcm", "p2"), "xpdn": ("vcn", "vcnr", "p1")}
    for name, mos in pd_switches.items():
        near, far, row = link[name]
        for index, (y_via, offset) in enumerate(((y_a, -0.5), (y_b, 0.5))):
            x_strip = mos.sd[index]
            x_via = snap(x_strip + offset)
            c.rect("li", x_strip - 0.085, y_via - 0.085, x_strip + 0.085, mos.contacts[0])
            c.rect("li", min(x_strip, x_via) - 0.085, y_via - 0.085, max(x_strip, x_via) + 0.085, y_via + 0.085)
            c.mcon(x_via, y_via)
            c.via1(x_via, y_via)
            target = rows[row_of[near]] if index == 0 else rows[row]
            c.vwire("m2", x_via, y_via, target, WIDTH_M2)
            c.via2(x_via, target)
            if index == 0:
                extra[near].append(x_via)
            else:
                c.hwire("m3", target, x_via, x_route[far], WIDTH_M3)
                c.via3(x_route[far], target)
        # avss riser between the vcnr link and the drivers
        if name == "xpdn":
            x_shield = snap(mos.sd[1] + 1.3)
            c.via1(x_shield, track_n["avss"])
            c.vwire("m2", x_shield, y_a, rows["p1"] - 0.6, WIDTH_M2)

    for net, xs in route.items():
        y_row = rows[row_of[net]]
        for x in xs:
            c.mcon(x, y_b)
            c.via1(x, y_b)
            c.vwire("m2", x, y_b, y_row, WIDTH_M2)
            c.via2(x, y_row)
        reach = xs + extra[net] + [x_route[net]]
        if net == "vref":
            # the vref row runs under the whole of the storage rows beside it, so that each storage
            # node and its twin see the same length of it
            reach += [x for other in ("vcn", "vcnr", "vcm", "vcmr") for x in route[other] + extra[other]
                      + [x_route[other]]]
            reach = [min(reach), max(reach) + 1.0]
        c.hwire("m3", y_row, min(reach), max(reach), WIDTH_M3)
        if net != "vref":
            c.via3(x_route[net], y_row)

    # input switches
    sin_p, sin_n = cells["xsinp"][0], cells["xsinn"][0]
    exits_main = block_main["exits"]
    for mos in (sin_p, sin_n):
        c.mcon(mos.sd[1], y_b)
    c.hwire("m1", y_b, sin_p.sd[1], exits_main["ga"], WIDTH_M1)
    c.via1(exits_main["ga"], y_b)
    c.vwire("m2", exits_main["ga"], block_main["track"]["ga_high"], y_b, WIDTH_M2)
    c.mcon(sin_n.sd[0], y_a)
    c.hwire("m1", y_a, sin_n.sd[0], exits_main["gb"], WIDTH_M1)
    c.via1(exits_main["gb"], y_a)
    c.vwire("m2", exits_main["gb"], block_main["track"]["gb_high"], y_a, WIDTH_M2)
    c.label("inn", "m2", exits_main["gb"], y_a - 2.0)
    c.mcon(sin_p.sd[0], y_a)
    x_inp = snap(sin_p.sd[0] - 1.0)
    c.hwire("m1", y_a, x_inp, sin_p.sd[0], WIDTH_M1)
    c.via1(x_inp, y_a)
    c.vwire("m2", x_inp, y_a, y_stub_top, WIDTH_M2)
    c.label("inp", "m2", x_inp, y_stub_top)

    # drivers
    def to_tracks(x, y, net):
        c.via1(x, y)
        ends = [y]
        if net in track_n:
            c.via1(x, track_n[net])
            ends.append(track_n[net])
        if net in track_p:
            c.via1(x, track_p[net])
            ends.append(track_p[net])
        if net in ("ph1", "ph2", "clear", "hold"):
            ends.append(y_stub_top)
            c.label(net, "m2", x, y_stub_top)
        c.vwire("m2", x, min(ends), max(ends), WIDTH_M2)

    for prefix, (n, p, x_pad) in inverters.items():
        d = dev[prefix + ".xn"]
        n.sd_to(0, track_n["avss"])
        p.sd_to(0, track_p["avdd"], contact=True)
        c.mcon(x_pad, y_pad)
        to_tracks(x_pad, y_pad, d["g"])
        c.mcon(n.sd[1], y_b)
        to_tracks(n.sd[1], y_b, d["d"])
    # the inverted pd drops to the fold gate's hold beside the no column
    x_out = inverters[driver_pd][0].sd[1]
    if abs(x_out - x_pd_bar) > 1e-6:
        raise LayoutError(f"the output of {driver_pd} is not over the gate of {holder}")
    c.vwire("m2", x_out, y_hold_gate, y_b, WIDTH_M2)
    # the pd port rises over the gate of xpdn, midway between the vcn and vcnr risers
    x_pd = pd_switches["xpdn"].gates[0]
    c.via1(x_pd, track_n["pd"])
    c.vwire("m2", x_pd, track_n["pd"], y_stub_top, WIDTH_M2)
    c.label("pd", "m2", x_pd, y_stub_top)

    # switch row implants and wells
    n_side = [m for pair in cells.values() for m in pair[:1]] + list(pd_switches.values()) + \
        [inv[0] for inv in inverters.values()]
    p_side = [pair[1] for pair in cells.values()] + [inv[1] for inv in inverters.values()]
    for mos in n_side + p_side:
        implant(c, "nsdm" if mos.model in NMOS else "psdm", [mos], 0.125)
        if mos.model.endswith("_lvt"):
            implant(c, "lvtn", [mos], 0.18)
        elif mos.model.endswith("_hvt"):
            implant(c, "hvtp", [mos], 0.18)

    # latch-up taps
    for x_tap in (col_no + SLOT["tap"], col_no + SWITCH_ROW["no_tap"], x_driver_tap, columns["twin_n"] + SLOT["tap"],
                  columns["twin_m"] + SLOT["tap"], x_sin_tap):
        tap_strip(c, x_tap - 0.5, y_pt - 0.41, x_tap + 0.5, y_pt, "n")
        c.rect("li", x_tap - 0.085, track_p["avdd"], x_tap + 0.085, y_pt - 0.2)
        c.mcon(x_tap, track_p["avdd"])
        tap_strip(c, x_tap - 0.5, y_nb, x_tap + 0.5, y_nb + 0.41, "p")
        c.rect("li", x_tap - 0.085, y_nb + 0.2, x_tap + 0.085, track_n["avss"])
        c.mcon(x_tap, track_n["avss"])
    p_low = min(m.y0 for m in p_side)
    well_x0 = min(m.x0 for m in p_side) - 0.3
    well_x1 = max(m.x1 for m in p_side) + 0.3
    c.rect("nwell", well_x0, p_low - 0.18, well_x1, y_pt + 0.4)

    # storage capacitors
    y_cap_n = snap(rows["s3"] + 2.4)
    y_cap_m = snap(y_cap_n + dev["xcn"]["l"] + GAP["cap_rows"])
    caps = {"xcn": mim(c, "xcn", x_cap_n, y_cap_n), "xcnr": mim(c, "xcnr", x_cap_n + pitch_n, y_cap_n),
            "xcm": mim(c, "xcm", snap(x_vcm - width_m / 2), y_cap_m)}
    caps["xcmr"] = mim(c, "xcmr", caps["xcm"]["x0"] + pitch_m, y_cap_m)
    for net, cap in (("vcn", "xcn"), ("vcnr", "xcnr"), ("vcm", "xcm"), ("vcmr", "xcmr")):
        c.vwire("m4", x_route[net], rows[row_of[net]], caps[cap]["y0"] + 1.0, 1.0)
        if net in ("vcm", "vcmr"):
            c.label(net, "m4", x_route[net], rows["p3"] + 0.6)
    x_left = snap(min(caps["xcn"]["x0"], caps["xcm"]["x0"]) - 2.3)
    x_right = snap(max(caps["xcnr"]["x1"], caps["xcmr"]["x1"]) + 2.3)
    y_bar = snap(caps["xcm"]["y1"] + 1.5)
    c.vwire("m3", x_left, caps["xcn"]["y0"], y_bar, 1.0)
    c.vwire("m3", x_right, caps["xcn"]["y0"], y_bar, 1.0)
    c.hwire("m3", y_bar, x_left, x_right, 1.0)
    for cap in caps:
        y_tab = caps[cap]["y0"] + min(GAP["cap_tab"], dev[cap]["l"] - 2.0)
        if cap in ("xcn", "xcm"):
            c.hwire("m3", y_tab, x_left, caps[cap]["x0"], 2.0)
        else:
            c.hwire("m3", y_tab, caps[cap]["x1"], x_right, 2.0)
    c.hwire("m3", y_bar, spine_avss, x_left, 1.0)
    c.via2(spine_avss, y_bar)

    # vcnr and naux risers
    # naux ends on an m4 pad beside the vcn leg, where the level above joins the two pins
    x_vcnr, x_naux = block_aux["exits"]["ga"], block_aux["exits"]["gb"]
    c.vwire("m2", x_vcnr, block_aux["track"]["ga_high"], rows["p3"], WIDTH_M2)
    c.via2(x_vcnr, rows["p3"])
    c.hwire("m3", rows["p3"], x_route["vcnr"], x_vcnr, WIDTH_M3)
    c.via3(x_route["vcnr"], rows["p3"])
    c.via1(channel["shield"], y_cover)
    for x in (channel["shield"], channel["outer"]):
        c.vwire("m2", x, block_aux["track"]["ga_low"], rows["s3"], WIDTH_M2)
        c.via1(x, y_cover)
    for name in ("s0", "s1", "s2", "s3"):
        c.hwire("m3", rows[name], spine_avss, channel["outer"], WIDTH_M3)
        c.via2(spine_avss, rows[name])
        c.via2(channel["shield"], rows[name])
        c.via2(channel["outer"], rows[name])
    c.vwire("m2", x_naux, block_aux["track"]["gb_high"], rows["an"], WIDTH_M2)
    c.via2(x_naux, rows["an"])
    x_pad = snap(x_route["vcn"] + 1.5)
    c.hwire("m3", rows["an"], x_pad, x_naux, WIDTH_M3)
    c.via3(x_pad, rows["an"])
    c.rect("m4", x_pad - 0.5, rows["an"] - 0.5, x_pad + 0.5, rows["an"] + 0.5)
    c.label("naux", "m4", x_pad, rows["an"])
    c.label("vcn", "m4", x_route["vcn"], rows["an"])

    # vref
    c.hwire("m3", y_vref, x_route["vref"], row_x1, WIDTH_M3)
    c.via2(x_route["vref"], y_vref)
    c.vwire("m2", x_route["vref"], y_vref, rows["vr"], WIDTH_M2)
    c.via2(x_route["vref"], rows["vr"])
    c.label("vref", "m3", x_route["vref"] + 0.5, y_vref)

    # supply spines
    y_spine_top = y_bar
    c.vwire("m2", spine_avss, block_aux["ring_y"][0], y_spine_top, WIDTH_M2)
    # the aux ring's lower side runs under the sinks' lower tap strip to the spine
    y_ring = block_aux["ring_y"][0]
    c.hwire("m1", y_ring, spine_avss, block_aux["x0"] + 1.0, 0.23)
    c.via1(spine_avss, y_ring)
    for y_track in (track_m["avss_low"], track_m["avss_high"], track_n["avss"], y_cover):
        c.via1(spine_avss, y_track)
    c.label("avss", "m2", spine_avss, block_aux["ring_y"][0] + 0.5)
    c.vwire("m2", spine_avdd, y_avdd_low, track_p["avdd"], WIDTH_M2)
    for y_track in (y_avdd_low, y_avdd_high, track_p["avdd"]):
        c.via1(spine_avdd, y_track)
    c.label("avdd", "m2", spine_avdd, track_p["avdd"] - 1.0)

    results["cells"] = cells
    results["caps"] = caps
    return results


def main():
    parser = argparse.ArgumentParser(description="draw the null_core layout")
    parser.add_argument("--schematic", default=str(ROOT / "spice" / "null_core.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "null_core.gds"))
    args = parser.parse_args()
    try:
        subcircuits = read_subcircuits(Path(args.schematic))
        devices = flatten(subcircuits, TOP)
        canvas = Canvas(devices)
        build(canvas)
        canvas.check_complete()
        unlabelled = set(subcircuits[TOP]["ports"]) - {label.text for label in canvas.cell.labels}
        if unlabelled:
            raise LayoutError("no label on the ports " + " ".join(sorted(unlabelled)))
    except LayoutError as error:
        print(f"null_core layout: {error}", file=sys.stderr)
        return 1
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    print(f"null_core layout: {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
