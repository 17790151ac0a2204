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
    "vref_to_resistor": 1.0,
    "resistor_pitch": 1.0,
    "head_to_column": 2.0,
    "xcn_to_xcnr": 6.0,
    "xcmr_to_xcm": 1.0,
    "twin_m_to_mirror": 1.63,
    "mirror_to_main_pair": 4.23,
    "no_to_input_riser": 1.0,
    "inn_switch_to_riser": 2.77,
    "input_switches": 1.57,
    "row_to_riser": 1.0,
    "column_to_vcnr_riser": 1.2,
    "fold_to_gate_risers": 4.3,
    "riser_to_avdd_spine": 0.7,
    "sinks": 1.7,
    "fold_islands": 0.8,
    "fold_room": 2.0,
    "cap_rows": 2.5,
    "cap_tab": 20.0,
}
# switch row offsets from the left edge of a cascode column
SLOT = {"s1": 2.0, "s2": 5.0, "s3": 10.0, "s4": 13.0, "tap": 7.95}
SWITCH_ROW = {"xpdm": 15.3, "mirror_tap": 8.5, "no_tap": 17.0, "xpdn": 20.0, "drivers": 24.0,
              "driver_pitch": 3.0, "driver_tap": 2.0}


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
    start = (x0 if horizontal else y0) + (length - 0.17 - 0.34 * (count - 1)) / 2 + 0.085
    for k in range(count):
        position = start + 0.34 * k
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


def resistor(canvas, name, x, y, segments, pitch=1.0):
    device = canvas.device(name)
    canvas.place(name)
    body = snap(device["l"] / segments)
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

def pair_inner(device):
    islands = device["nf"] // 2
    return 2 * 0.5 + 2 * (2 * SD + device["l"]) + islands * (3 * SD + 2 * device["l"]) + (islands + 1) * 0.6


def pair_block(c, x0, y0, device_a, device_b, exits=None, dummy_net="avss", guard=False):
    a, b = c.device(device_a), c.device(device_b)
    if a["nf"] != b["nf"] or a["nf"] % 2 or abs(a["wf"] - b["wf"]) > 1e-9 or a["l"] != b["l"]:
        raise LayoutError(f"{device_a} and {device_b} are not a matched pair with an even nf")
    if a["s"] != b["s"]:
        raise LayoutError(f"{device_a} and {device_b} do not share a source")
    wf, islands = a["wf"], a["nf"] // 2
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

    rows = []
    for row, (y, order, head) in enumerate([(y_high, "ab", "top"), (y_low, "ba", "bottom")]):
        x = bx0 + margin
        dummy = Mos(c, x, y, [None], [dummy_net, dummy_net], head=head, like=device_a)
        cells = [dummy]
        x = dummy.x1 + gap
        for k in range(islands):
            first, second = (a, b) if order == "ab" else (b, a)
            names = (device_a, device_b) if order == "ab" else (device_b, device_a)
            island = Mos(c, x, y, list(names), [first["d"], a["s"], second["d"]], head=head)
            cells.append(island)
            x = island.x1 + gap
        cells.append(Mos(c, x, y, [None], [dummy_net, dummy_net], head=head, like=device_a))
        rows.append(cells)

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
    c.hwire("m1", track["tail"], first_island.sd[1], last_island.sd[1], WIDTH_M1)
    c.via1(centre, track["tail"])

    # exits
    ring_left, ring_right = bx0 - ring_width, bx1 + ring_width
    exits = exits or {"ga": -0.7, "gb": -1.4, "da": 0.7, "db": 1.4}
    exits = {key: snap(ring_left + offset if offset < 0 else ring_right + offset)
             for key, offset in exits.items()}
    for level in ("low", "high"):
        for key in exits:
            inner = (left + SD / 2) if exits[key] > ring_right else (right - SD / 2)
            c.hwire("m1", track[f"{key}_{level}"], inner, exits[key], WIDTH_M1)
            c.via1(exits[key], track[f"{key}_{level}"])
    for key in exits:
        c.vwire("m2", exits[key], track[f"{key}_low"], track[f"{key}_high"], WIDTH_M2)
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

    islands_all = rows[0] + rows[1]
    implant(c, "nsdm", islands_all, 0.125)
    if a["model"].endswith("_lvt"):
        implant(c, "lvtn", islands_all, 0.18)
    return {"x0": x0, "y0": y0, "x1": ring_right, "y1": by1 + ring_width, "centre": centre,
            "exits": exits, "track": track, "ring_y": (by0 - ring_width / 2, by1 + ring_width / 2),
            "nets": {"ga": a["g"], "gb": b["g"], "da": a["d"], "db": b["d"], "tail": a["s"]}}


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


def build(c):
    dev = c.devices
    for first, second in (("xcn", "xcnr"), ("xcm", "xcmr")):
        if (dev[first]["w"], dev[first]["l"]) != (dev[second]["w"], dev[second]["l"]):
            raise LayoutError(f"{first} and {second} must be twins of one size")
    width_n, width_m = dev["xcn"]["w"], dev["xcm"]["w"]
    gap_n = GAP["xcn_to_xcnr"]
    if width_m < width_n + gap_n:
        raise LayoutError(f"the vcmr route passes left of xcn, so xcm must be at least {gap_n} um wider than xcn")

    # matched columns
    # twin_n and twin_m sit at the capacitor pitches from no, so that each storage route and each
    # node template is its twin's moved sideways
    pitch_n, pitch_m = snap(width_n + gap_n), snap(width_m + GAP["xcmr_to_xcm"])
    cas = dev["xcasn"]
    if cas["nf"] % 2:
        raise LayoutError("the cascodes are drawn as stacked pairs of fingers, so nf must be even")
    cas_width = snap(2 * cas["l"] + 3 * SD)
    drain_dx = snap(SD + cas["l"] + SD / 2)
    spine_avss = SPINE
    segments = 8
    x_vref = snap(spine_avss + GAP["spine_to_vref"])
    col_tm = snap(x_vref + GAP["vref_to_resistor"] + (segments - 1) * GAP["resistor_pitch"] + GAP["head_to_column"])
    # xcmr reaches furthest left, and a wide xcm moves every column right
    x_vcm = col_tm + pitch_m + SLOT["s2"] + SD + dev["xsm.xn"]["l"] + SD / 2
    x_frame = x_vcm - width_n - gap_n / 2 + pitch_n + width_n - width_m - pitch_m - 2.3
    col_tm = snap(col_tm + max(0.0, spine_avss + 1.5 - x_frame))
    col_no = snap(col_tm + pitch_m)
    col_tn = snap(col_no + pitch_n)
    col_mirror = snap(col_tm + cas_width + GAP["twin_m_to_mirror"])
    columns = {"no": col_no, "twin_n": col_tn, "twin_m": col_tm, "mirror": col_mirror}
    trunk = {name: snap(x + drain_dx) for name, x in columns.items()}
    results = {}

    # lower floorplan
    main, aux = dev["xinp"], dev["xauxp"]
    main_inner, aux_inner = pair_inner(main), pair_inner(aux)
    main_tail = [n for n, d in dev.items() if d.get("d") == main["s"] and d["model"] in NMOS]
    aux_tail = [n for n, d in dev.items() if d.get("d") == aux["s"] and d["model"] in NMOS]
    for group in (main_tail, aux_tail):
        if len(group) % 2 or len({(dev[n]["g"], dev[n]["s"], dev[n]["wf"], dev[n]["l"], dev[n]["nf"])
                                  for n in group}) != 1:
            raise LayoutError("the tail units must be an even number of equal devices in parallel")
    tail_unit = dev[main_tail[0]]
    sink = tail_unit["s"]
    half = len(main_tail) // 2
    side_fingers = [n for n in main_tail[:half] for _ in range(dev[n]["nf"])], \
        [n for n in main_tail[half:] for _ in range(dev[n]["nf"])]
    aux_fingers = [n for n in aux_tail for _ in range(dev[n]["nf"])]
    side_width = len(side_fingers[0]) * tail_unit["l"] + (len(side_fingers[0]) + 1) * SD
    aux_width = len(aux_fingers) * dev[aux_tail[0]]["l"] + (len(aux_fingers) + 1) * SD

    # the main pair's input risers pass right of the mirror column, and the block grows to the right
    x_main = snap(col_mirror + cas_width + GAP["mirror_to_main_pair"])
    while True:
        centre_main = snap(x_main + RING + main_inner / 2)
        # the aux tail sits in the middle of the row, under both centroids
        t2_x = snap(centre_main - aux_width / 2)
        t1a_x = snap(t2_x - 0.8 - side_width)
        t1b_x = snap(t2_x + aux_width + 0.8)
        x_aux = snap(centre_main - aux_inner / 2 - RING)
        shift = max(spine_avss + 2.0 - t1a_x, spine_avss + 2.0 - x_aux)
        if shift <= 0:
            break
        x_main = snap(x_main + shift)
    if x_main - 0.7 > col_no - GAP["no_to_input_riser"]:
        raise LayoutError("the main pair's input risers do not fit between the mirror and no columns")

    # mirror row
    # the cascodes sit on their columns' trunks and the sinks follow xmcp, or take a row of their
    # own below when they are too long for the gap up to xmcn
    def at_trunk(name, column):
        d = dev[name]
        return snap(trunk[column] - SD - d["l"] - SD / 2)

    def width(name):
        return span([dev[name]["l"]] * dev[name]["nf"])

    sinks = ("xmsp", "xmsn")
    x = snap(at_trunk("xmcp", "mirror") + width("xmcp") + 0.8)
    x_sinks = {}
    for name in sinks:
        x_sinks[name] = x
        x = snap(x + width(name) + 0.5)
    own_row = x - 0.5 + GAP["sinks"] > at_trunk("xmcn", "no")
    if own_row:
        # a tap between the sinks keeps every finger within the latch-up distance
        x = snap((trunk["mirror"] + trunk["no"]) / 2 - (width(sinks[0]) + width(sinks[1]) + 1.8) / 2)
        x_sinks = {sinks[0]: x, sinks[1]: snap(x + width(sinks[0]) + 1.8)}
    mirror_right = max(at_trunk("xdcn_n", "twin_n") + width("xdcn_n"), x_sinks[sinks[1]] + width(sinks[1]))

    # risers on the right
    # the aux fold risers pass right of every row below the cascodes, the aux gate risers right of
    # the twin_n column
    aux_right = x_aux + RING + aux_inner + RING
    main_right = x_main + RING + main_inner + RING
    x_da = max(snap(aux_right + 3.0), snap(main_right + 1.4 + GAP["row_to_riser"]),
               snap(t1b_x + side_width + GAP["row_to_riser"]), snap(mirror_right + GAP["row_to_riser"]))
    x_db = snap(x_da + PITCH)
    x_ga = max(snap(x_db + GAP["fold_to_gate_risers"]),
               snap(col_tn + cas_width + GAP["column_to_vcnr_riser"]))
    # the naux riser mirrors the vcnr riser about an avss riser between them
    x_riser_shield = snap(x_ga + PITCH)
    x_gb = snap(x_riser_shield + PITCH)
    spine_avdd = snap(x_gb + GAP["riser_to_avdd_spine"])
    for x in (snap(main_right + 0.7), snap(main_right + 1.4)):
        if any(abs(x - x_trunk) < PITCH for x_trunk in trunk.values()):
            raise LayoutError("a fold riser of the main pair runs into a node trunk of the mirror row")

    # input pairs and tails
    y = 0.0
    exits_aux = {key: x - aux_right for key, x in (("da", x_da), ("db", x_db), ("ga", x_ga), ("gb", x_gb))}
    block_aux = pair_block(c, x_aux, y, "xauxp", "xauxn", exits=exits_aux, guard=True)
    y_top_aux = block_aux["y1"]

    y_tail_aux = snap(y_top_aux + 0.6)
    y_vbn = snap(y_tail_aux + PITCH)
    y_t = snap(y_vbn + 0.9)
    tails = [Mos(c, x, y_t, fingers, alternating(sink, drain, len(fingers)), head="bottom")
             for x, fingers, drain in ((t1a_x, side_fingers[0], main["s"]), (t2_x, aux_fingers, aux["s"]),
                                       (t1b_x, side_fingers[1], main["s"]))]
    y_tail_sink = snap(max(t.y1 for t in tails) + 0.6)
    y_tail = snap(y_tail_sink + PITCH)
    x_main_ring = snap(y_tail + 0.6)
    block_main = pair_block(c, x_main, x_main_ring, "xinp", "xinn")
    for mos in tails:
        for index, net in enumerate(mos.regions):
            if net == sink:
                mos.sd_to(index, y_tail_sink)
            elif net == main["s"]:
                mos.sd_to(index, y_tail)
            else:
                mos.sd_to(index, y_tail_aux)
        for index in range(len(mos.gates)):
            mos.gate_to(index, y_vbn)
    implant(c, "nsdm", tails, 0.125)
    c.hwire("m1", y_tail, tails[0].sd[1], tails[2].sd[-2], WIDTH_M1)
    c.hwire("m1", y_tail_sink, spine_avss, tails[2].sd[-1], WIDTH_M1)
    c.hwire("m1", y_vbn, spine_avss + 1.0, tails[2].gates[-1], WIDTH_M1)
    c.hwire("m1", y_tail_aux, min(tails[1].sd[1], block_aux["centre"]), max(tails[1].sd[-2], block_aux["centre"]),
            WIDTH_M1)
    c.label(tail_unit["g"], "m1", spine_avss + 1.3, y_vbn)
    c.via1(block_main["centre"], y_tail)
    c.vwire("m2", block_main["centre"], y_tail, block_main["track"]["tail"], WIDTH_M2)
    c.via1(block_aux["centre"], y_tail_aux)
    c.vwire("m2", block_aux["centre"], block_aux["track"]["tail"], y_tail_aux, WIDTH_M2)
    results["blocks"] = (block_aux, block_main)

    # mirror row
    mirror_row = {}
    y_mrow = snap(block_main["y1"] + 0.6)
    track_m = {}
    if own_row:
        y_sinks = snap(y_mrow + 0.9)
        track_m["avss_sinks"] = y_mrow
        for name in sinks:
            d = dev[name]
            mirror_row[name] = Mos(c, x_sinks[name], y_sinks, [name] * d["nf"], alternating(d["d"], d["s"], d["nf"]),
                                   head="top")
        y_top = max(mirror_row[name].y1 for name in sinks)
        track_m["sink_p"] = snap(y_top + 0.9)
        track_m["sink_n"] = snap(track_m["sink_p"] + PITCH)
        y_mrow = snap(track_m["sink_n"] + PITCH)
    track_m.update({"avss_low": y_mrow, "mirror": snap(y_mrow + PITCH), "vbnc": snap(y_mrow + 2 * PITCH)})
    y_mc = snap(track_m["vbnc"] + 0.9)
    for name, column in (("xdcm_n", "twin_m"), ("xmcp", "mirror"), ("xmcn", "no"), ("xdcn_n", "twin_n")):
        d = dev[name]
        mirror_row[name] = Mos(c, at_trunk(name, column), y_mc, [name] * d["nf"], alternating(d["s"], d["d"], d["nf"]),
                               head="bottom")
    if not own_row:
        for name in sinks:
            d = dev[name]
            mirror_row[name] = Mos(c, x_sinks[name], y_mc, [name] * d["nf"], alternating(d["d"], d["s"], d["nf"]),
                                   head="bottom")
    mirror_row = {name: mirror_row[name] for name in ("xdcm_n", "xmcp", "xmsp", "xmsn", "xmcn", "xdcn_n")}
    y_mtop = max(m.y1 for name, m in mirror_row.items() if m.y0 == y_mc)
    track_m["avss_high"] = snap(y_mtop + 0.6)
    if not own_row:
        track_m["sink_p"] = snap(y_mtop + 0.6 + PITCH)
        track_m["sink_n"] = snap(y_mtop + 0.6 + 2 * PITCH)
    for name, mos in mirror_row.items():
        d = dev[name]
        for index, net in enumerate(mos.regions):
            if net in ("sink_p", "sink_n"):
                mos.sd_to(index, track_m[net])
            elif net == "avss":
                mos.sd_to(index, track_m["avss_sinks" if mos.y0 != y_mc else "avss_high"])
            else:
                mos.strap(index)
        gate = d["g"]
        for index in range(len(mos.gates)):
            mos.gate_to(index, track_m["avss_low"] if gate == "avss" else track_m[gate])
        drains = [mos.sd[index] for index, net in enumerate(mos.regions) if net == d["d"]]
        if len(drains) > 1 and d["d"] not in ("sink_p", "sink_n"):
            c.hwire("m1", (mos.contacts[0] + mos.contacts[-1]) / 2, drains[0], drains[-1], WIDTH_M1)
    groups = [["xdcm_n"], ["xmcp", "xmsp", "xmsn"], ["xmcn"], ["xdcn_n"]]
    if own_row:
        groups = [["xdcm_n"], ["xmcp"], ["xmcn"], ["xdcn_n"], list(sinks)]
    for group in groups:
        implant(c, "nsdm", [mirror_row[name] for name in group], 0.125)
    for name in ("xdcm_n", "xmcp", "xmcn", "xdcn_n"):
        x_tap = snap(mirror_row[name].x0 - 0.9)
        tap_strip(c, x_tap - 0.5, y_mc, x_tap + 0.5, y_mc + 0.41, "p")
        c.rect("li", x_tap - 0.085, y_mc + 0.2, x_tap + 0.085, y_mtop + 0.6)
        c.mcon(x_tap, y_mtop + 0.6)
    row_right = col_tn + cas_width
    c.hwire("m1", track_m["avss_low"], spine_avss, row_right, WIDTH_M1)
    c.hwire("m1", track_m["avss_high"], spine_avss, row_right, WIDTH_M1)
    sink_gates = [x for name in sinks for x in mirror_row[name].gates]
    c.hwire("m1", track_m["mirror"], min(trunk["mirror"], *sink_gates), max(sink_gates), WIDTH_M1)
    c.hwire("m1", track_m["vbnc"], spine_avss + 1.0, mirror_row["xmcn"].gates[-1], WIDTH_M1)
    c.label("vbnc", "m1", spine_avss + 1.1, track_m["vbnc"])
    for net in ("sink_p", "sink_n"):
        strips = [mos.sd[index] for mos in mirror_row.values() for index, region in enumerate(mos.regions)
                  if region == net]
        c.hwire("m1", track_m[net], min(strips), max(strips), WIDTH_M1)
    if own_row:
        first, second = (mirror_row[name] for name in sinks)
        for x_tap in (first.x0 - 0.9, (first.x1 + second.x0) / 2, second.x1 + 0.9):
            x_tap = snap(x_tap)
            tap_strip(c, x_tap - 0.5, y_sinks, x_tap + 0.5, y_sinks + 0.41, "p")
            c.rect("li", x_tap - 0.085, track_m["avss_sinks"], x_tap + 0.085, y_sinks + 0.2)
            c.mcon(x_tap, track_m["avss_sinks"])
        c.hwire("m1", track_m["avss_sinks"], spine_avss, second.x1 + 0.9, WIDTH_M1)
    c.via1(trunk["mirror"], track_m["mirror"])
    for name, mos in mirror_row.items():
        if name in sinks:
            continue
        for y_contact in mos.contacts[::2]:
            c.via1(mos.sd[1], y_contact)
    results["mirror_row"] = mirror_row

    # n-well rows
    # each fold row sits on an n-tap strip of its own, with its vbp track below and its fold tracks above
    def ntap_row(y_tap):
        tap_strip(c, col_tm, y_tap, col_tn + cas_width, y_tap + 0.41, "n")
        c.hwire("m1", y_tap + 0.205, col_tm + 0.2, spine_avdd, 0.23)
        x = col_tm + 0.4
        while x < col_tn + cas_width - 0.3:
            c.cut("mcon", x, y_tap + 0.205, 0.17)
            x += 0.7

    y_ntap = snap(track_m["sink_n" if not own_row else "avss_high"] + 0.9)

    # fold sources
    # with an odd nf a p stack and an n stack share avdd in each island, and the islands alternate
    # PN and NP; with an even nf, or where a shared island is too wide, each stack is an island
    def stacks(node):
        found = []
        for name, d in dev.items():
            if d.get("d") == node and d["model"] in PMOS and d["s"] != "avdd":
                lower = [n for n, e in dev.items() if e.get("d") == d["s"] and e["s"] == "avdd"]
                if len(lower) != 1:
                    raise LayoutError(f"{name}: no single source-side unit below {d['s']}")
                if dev[lower[0]]["nf"] != d["nf"]:
                    raise LayoutError(f"{name} and {lower[0]} must have the same nf")
                found.append((name, lower[0]))
        return sorted(found)

    def stack_fingers(drain, source):
        d = dev[drain]
        names, regions = [], [d["d"]]
        for k in range(d["nf"]):
            names += [drain, source] if k % 2 == 0 else [source, drain]
            regions += [d["s"], "avdd"] if k % 2 == 0 else [d["s"], d["d"]]
        return names, regions

    fold_p, fold_n = dev["xcasp"]["s"], dev["xcasn"]["s"]
    stacks_p, stacks_n = stacks(fold_p), stacks(fold_n)
    if len(stacks_p) != len(stacks_n) or not stacks_p:
        raise LayoutError("the fold sources of the two branches do not pair up")
    fold = dev[stacks_p[0][0]]
    room = min(trunk["no"] - trunk["mirror"], trunk["twin_n"] - trunk["no"]) - GAP["fold_room"]
    for shared in (True, False):
        islands = []
        for k, (stack_p, stack_n) in enumerate(zip(stacks_p, stacks_n)):
            (p_names, p_regions), (n_names, n_regions) = stack_fingers(*stack_p), stack_fingers(*stack_n)
            first, second = ((p_names, p_regions), (n_names, n_regions))[::1 if k % 2 == 0 else -1]
            if shared and first[1][-1] == "avdd":
                islands.append((first[0] + second[0][::-1], first[1] + second[1][::-1][1:]))
            else:
                islands += [first, second]
        widths = [span([dev[name]["l"] for name in names]) for names, _ in islands]
        if max(widths) <= room:
            break
    left_count = len(islands) // 2
    groups = [(trunk["mirror"], trunk["no"], list(range(left_count))),
              (trunk["no"], trunk["twin_n"], list(range(left_count, len(islands))))]

    def extent(indices):
        return sum(widths[k] for k in indices) + (len(indices) - 1) * GAP["fold_islands"]

    # rows are added until each group's share of a row fits between its trunks
    for row_count in range(1, len(islands) + 1):
        shares = [[indices[r::row_count] for r in range(row_count)] for _, _, indices in groups]
        if all(extent(share) <= x_high - x_low - GAP["fold_room"]
               for (x_low, x_high, _), row_shares in zip(groups, shares) for share in row_shares if share):
            break
    else:
        raise LayoutError("a fold island is wider than the room between the trunks")
    fold_rows, row_tracks, y_vbps, y_taps = [], [], [], []
    y_tap = y_ntap
    for row in range(row_count):
        ntap_row(y_tap)
        y_taps.append(y_tap)
        y_vbp = snap(y_tap + 0.41 + 0.6)
        y_fold = snap(y_vbp + 0.9)
        fold_row = []
        for (x_low, x_high, _), row_shares in zip(groups, shares):
            share = row_shares[row]
            x = snap((x_low + x_high) / 2 - extent(share) / 2)
            for k in share:
                names, regions = islands[k]
                island = Mos(c, x, y_fold, names, regions, head="bottom")
                fold_row.append(island)
                x = snap(island.x1 + GAP["fold_islands"])
        track_f = {fold_p: snap(y_fold + fold["wf"] + 0.6)}
        track_f[fold_n] = snap(track_f[fold_p] + PITCH)
        track_f["avdd"] = snap(track_f[fold_n] + PITCH)
        for island in fold_row:
            for index, net in enumerate(island.regions):
                if net in track_f:
                    island.sd_to(index, track_f[net])
            # the middle node of a stack with several fingers lies in several strips
            for net in set(island.regions) - set(track_f):
                strips = [island.sd[index] for index, region in enumerate(island.regions) if region == net]
                if len(strips) > 1:
                    y_join = snap((island.contacts[0] + island.contacts[-1]) / 2)
                    for x_strip in strips:
                        c.mcon(x_strip, y_join)
                    c.hwire("m1", y_join, strips[0], strips[-1], WIDTH_M1)
            for index in range(len(island.gates)):
                island.gate_to(index, y_vbp)
        implant(c, "psdm", fold_row, 0.125)
        x_vbp = fold_row[0].gates[0] if row_count == 1 else snap(trunk["mirror"] + PITCH)
        c.hwire("m1", y_vbp, x_vbp, spine_avdd - 1.5, WIDTH_M1)
        c.hwire("m1", track_f[fold_p], col_mirror, block_aux["exits"]["da"], WIDTH_M1)
        c.hwire("m1", track_f[fold_n], min(col_no, fold_row[0].x0), block_aux["exits"]["db"], WIDTH_M1)
        c.hwire("m1", track_f["avdd"], col_tm, spine_avdd, WIDTH_M1)
        fold_rows.append(fold_row)
        row_tracks.append(track_f)
        y_vbps.append(y_vbp)
        y_tap = snap(track_f["avdd"] + 0.9)
    c.label(fold["g"], "m1", spine_avdd - 1.9, y_vbps[0])
    if row_count > 1:
        x_vbp = snap(trunk["mirror"] + PITCH)
        for y_vbp in y_vbps:
            c.via1(x_vbp, y_vbp)
        c.vwire("m2", x_vbp, y_vbps[0], y_vbps[-1], WIDTH_M2)
    for block in (block_main, block_aux):
        for key, net in (("da", fold_p), ("db", fold_n)):
            x = block["exits"][key]
            for tracks in row_tracks:
                c.via1(x, tracks[net])
            c.vwire("m2", x, block["track"][f"{key}_high"], track_f[net], WIDTH_M2)
    results["fold_rows"] = fold_rows

    # avss riser between the aux fold risers and the vcnr riser
    # the risers that end at the fold tracks stop just under the cascodes' source risers
    source_risers = [snap(x + offset) for x in columns.values() for offset in (SD / 2, cas_width - SD / 2)]

    def clear_of_sources(x):
        return all(abs(x - x_source) >= 0.6 for x_source in source_risers)

    for block in (block_main, block_aux):
        if not all(clear_of_sources(block["exits"][key]) for key in ("da", "db")):
            raise LayoutError("a fold riser of an input pair runs into a cascode's source riser")
    x_guard = snap((block_aux["exits"]["db"] + block_aux["exits"]["ga"]) / 2)
    if not clear_of_sources(x_guard):
        x_guard = snap(block_aux["exits"]["db"] + PITCH)
    for level in ("low", "high"):
        c.via1(x_guard, block_aux["track"][f"shield_{level}"])
    c.vwire("m2", x_guard, block_aux["track"]["shield_low"], track_f[fold_n] + 0.35, WIDTH_M2)

    y_cas = snap(track_f["avdd"] + 0.9)
    units = cas["nf"] // 2
    cascodes = {}
    for name, column in (("xdcm_p", "twin_m"), ("xcasp", "mirror"), ("xcasn", "no"), ("xdcn_p", "twin_n")):
        d = dev[name]
        stack = []
        for k in range(units):
            y_unit = snap(y_cas + k * (d["wf"] + 0.5))
            head = "top" if k == units - 1 else "none"
            stack.append(Mos(c, columns[column], y_unit, [name, name], [d["s"], d["d"], d["s"]], head=head))
        for lower, upper in zip(stack, stack[1:]):
            for gx in lower.gates:
                c.rect("poly", gx - d["l"] / 2, lower.y1, gx + d["l"] / 2, upper.y0)
            for sx in lower.sd:
                c.rect("li", sx - 0.085, lower.contacts[-1], sx + 0.085, upper.contacts[0])
                c.rect("m1", sx - 0.145, lower.contacts[-1], sx + 0.145, upper.contacts[0])
        for unit in stack:
            for index in range(3):
                unit.strap(index)
            for y_contact in unit.contacts[::6]:
                c.via1(unit.sd[1], y_contact)
        for index in (0, 2):
            x_source = stack[0].sd[index]
            y_low = stack[0].contacts[0]
            c.via1(x_source, y_low)
            c.vwire("m2", x_source, track_f[d["s"]], y_low, WIDTH_M2)
            c.via1(x_source, track_f[d["s"]])
        cascodes[name] = stack
    y_cas_top = cascodes["xcasn"][-1].y1
    x_well_taps = [snap(columns[name] + cas_width + 0.43 + 0.205) for name in ("twin_m", "mirror", "no", "twin_n")]
    x_well_taps += [snap(columns[name] - 0.43 - 0.205) for name in ("twin_m", "no", "twin_n")]
    for x_tap in x_well_taps:
        tap_strip(c, x_tap - 0.205, y_cas, x_tap + 0.205, y_cas_top, "n")
    for stack in cascodes.values():
        implant(c, "psdm", stack, 0.125)
        implant(c, "lvtn", stack, 0.18)
    results["cascodes"] = cascodes

    # switch row and its tracks
    track_p = {}
    y_avdd_c = snap(y_cas_top + 0.9)
    names_p = ["avdd_c", "vbpc", "hold_bar", "clear_bar", "ph2_buf", "ph2_bar", "ph1_bar", "avdd"]
    for k, net in enumerate(names_p):
        track_p[net] = snap(y_avdd_c + k * PITCH)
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
    rows = {name: snap(y_cover + 1.4 + k * 0.8) for k, name in enumerate(["jn", "jm", "p1", "p2", "p3", "vr", "gap", "an"])}
    y_vref = snap(track_p["clear_bar"])

    for x_tap in x_well_taps:
        c.rect("li", x_tap - 0.085, y_cas_top, x_tap + 0.085, track_p["avdd_c"])
        c.mcon(x_tap, track_p["avdd_c"])
    for unit_stack in cascodes.values():
        for unit in unit_stack[-1:]:
            for index, net in enumerate(unit.gate_nets):
                unit.gate_to(index, track_p["avdd_c"] if net == "avdd" else track_p[net])

    # node trunks
    plan = {
        "no": {"s1": "xsn", "s2": "xsm", "s3": "xrn", "s4": "xrm"},
        "twin_n": {"s1": "xsnr", "s2": "xdcn_s", "s3": "xrnr"},
        "twin_m": {"s1": "xdcm_s", "s2": "xsmr", "s4": "xrmr"},
    }
    resistors = {"twin_n": "xtwn", "twin_m": "xtwm"}
    cells = {}
    for node, slot_map in plan.items():
        column = columns[node]
        for slot, name in slot_map.items():
            cells[name] = tgate_cell(c, column + SLOT[slot], y_pt, y_nb, name, y_a, y_b)
        x_trunk = trunk[node]
        c.vwire("m2", x_trunk, mirror_row[{"no": "xmcn", "twin_n": "xdcn_n", "twin_m": "xdcm_n"}[node]].contacts[0],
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
            head, tail = resistor(c, name, x_head, y_cas_top - (d["l"] / segments + 2 * RES_HEAD),
                                  segments, pitch=-GAP["resistor_pitch"])
            c.mcon(*head)
            c.mcon(*tail)
            c.via1(*tail)
            c.vwire("m2", tail[0], tail[1], y_vref, WIDTH_M2)
            c.via2(tail[0], y_vref)
    c.vwire("m2", trunk["mirror"], track_m["mirror"], y_cas_top, WIDTH_M2)

    # other switches and drivers
    exits_main = block_main["exits"]
    x_sinn = snap(exits_main["gb"] - GAP["inn_switch_to_riser"] - tgate_width(c, "xsinn"))
    x_sinp = snap(x_sinn - GAP["input_switches"] - tgate_width(c, "xsinp"))
    if x_sinp - 1.5 < col_mirror + SWITCH_ROW["mirror_tap"] + 0.5:
        raise LayoutError("the input switches do not fit between the mirror column's tap and the main pair's risers")
    for name, x in (("xsinp", x_sinp), ("xsinn", x_sinn)):
        cells[name] = tgate_cell(c, x, y_pt, y_nb, name, y_a, y_b)
    pd_switches = {}
    for name, x, first in (("xpdm", col_tm + SWITCH_ROW["xpdm"], "vcmr"), ("xpdn", col_no + SWITCH_ROW["xpdn"], "vcn")):
        d = dev[name]
        other = d["s"] if d["d"] == first else d["d"]
        pd_switches[name] = Mos(c, x, y_nb, [name], [first, other], head="top")
    inverters = {}
    # ph2 goes next to xpdn, since with ph1 there vcnr took about 8 aF more of ph1_bar than vcn
    driver_order = ["xdrive_ph2.xfirst", "xdrive_ph2.xsecond", "xdrive_ph1.xfirst", "xdrive_ph1.xsecond",
                    "xdrive_clear", "xdrive_hold"]
    for k, prefix in enumerate(driver_order):
        x = col_no + SWITCH_ROW["drivers"] + SWITCH_ROW["driver_pitch"] * k
        inverters[prefix] = inverter_cell(c, x, y_pt, y_nb, prefix, y_pad)
    x_driver_tap = snap(x + SWITCH_ROW["driver_tap"])
    if x_driver_tap + 0.5 > col_tn + SLOT["s1"] - 1.0:
        raise LayoutError("the drivers do not fit between the no and twin_n columns")

    # gate tracks
    row_x0, row_x1 = col_tm, snap(col_tn + cas_width)
    for net, y_track in track_n.items():
        c.hwire("m1", y_track, spine_avss if net == "avss" else row_x0, row_x1, WIDTH_M1)
    # the vcnr riser passes the track ends and has no twin on vcn, so an avss riser stands between
    x_end_guard = snap((row_x1 + block_aux["exits"]["ga"]) / 2)
    c.hwire("m1", y_cover, spine_avss, x_riser_shield, WIDTH_M1)
    c.via1(x_end_guard, y_cover)
    c.vwire("m2", x_end_guard, track_p["avdd_c"] - 0.7, y_cover, WIDTH_M2)
    for net, y_track in track_p.items():
        c.hwire("m1", y_track, row_x0, spine_avdd if net.startswith("avdd") else row_x1, WIDTH_M1)
    c.label("vbpc", "m1", row_x0 + 0.5, track_p["vbpc"])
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
    x_route = {"vcm": x_vcm, "vcmr": snap(x_vcm - pitch_m),
               "vcn": snap(x_cap_n + width_n / 2), "vcnr": snap(x_cap_n + width_n / 2 + pitch_n)}
    x_route["vref"] = x_vref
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
    for x_tap in (col_tm + SLOT["tap"], col_mirror + SWITCH_ROW["mirror_tap"], col_no + SLOT["tap"],
                  col_no + SWITCH_ROW["no_tap"], x_driver_tap, col_tn + SLOT["tap"]):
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
    y_well_low = y_ntap - 0.18
    for x0, x1 in ((col_tm - 1.1, col_mirror + cas_width + 1.1), (col_no - 1.1, col_no + cas_width + 1.1),
                   (col_tn - 1.1, col_tn + cas_width + 1.1)):
        c.rect("nwell", x0 - 0.3, y_well_low, x1 + 0.3, p_low - 0.17)
    c.rect("nwell", col_tm - 0.3, y_well_low, col_tn + cas_width + 0.3, y_cas - 0.3)

    # storage capacitors
    y_cap_n = snap(rows["an"] + 3.2)
    y_cap_m = snap(y_cap_n + dev["xcn"]["l"] + GAP["cap_rows"])
    caps = {"xcn": mim(c, "xcn", x_cap_n, y_cap_n), "xcnr": mim(c, "xcnr", x_cap_n + pitch_n, y_cap_n),
            "xcm": mim(c, "xcm", x_cap_n + pitch_n + width_n - width_m, y_cap_m)}
    caps["xcmr"] = mim(c, "xcmr", caps["xcm"]["x0"] - pitch_m, y_cap_m)
    for net, cap in (("vcn", "xcn"), ("vcnr", "xcnr"), ("vcm", "xcm"), ("vcmr", "xcmr")):
        c.vwire("m4", x_route[net], rows[row_of[net]], caps[cap]["y0"] + 1.0, 1.0)
        if net in ("vcm", "vcmr"):
            c.label(net, "m4", x_route[net], rows["p3"] + 0.6)
    x_left, x_right = snap(caps["xcmr"]["x0"] - 2.3), snap(caps["xcm"]["x1"] + 2.3)
    y_bar = snap(caps["xcm"]["y1"] + 1.5)
    c.vwire("m3", x_left, caps["xcn"]["y0"], y_bar, 1.0)
    c.vwire("m3", x_right, caps["xcn"]["y0"], y_bar, 1.0)
    c.hwire("m3", y_bar, x_left, x_right, 1.0)
    for cap in caps:
        y_tab = caps[cap]["y0"] + min(GAP["cap_tab"], dev[cap]["l"] - 2.0)
        if cap in ("xcn", "xcmr"):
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
    c.via1(x_riser_shield, y_cover)
    c.vwire("m2", x_riser_shield, block_aux["track"]["ga_low"], rows["p3"], WIDTH_M2)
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
    for block in (block_aux, block_main):
        for y_ring in block["ring_y"]:
            c.hwire("m1", y_ring, spine_avss, block["x0"] + 1.0, 0.23)
            c.via1(spine_avss, y_ring)
    for y_track in [track_m[key] for key in ("avss_low", "avss_high", "avss_sinks") if key in track_m] + \
            [track_n["avss"], y_cover, y_tail_sink]:
        c.via1(spine_avss, y_track)
    c.label("avss", "m2", spine_avss, block_aux["ring_y"][0] + 0.5)
    c.vwire("m2", spine_avdd, y_ntap + 0.205, track_p["avdd"], WIDTH_M2)
    avdd_rows = [y for tracks in row_tracks for y in (tracks["avdd"],)] + [y + 0.205 for y in y_taps]
    for y_track in sorted(set(avdd_rows)) + [track_p["avdd_c"], track_p["avdd"]]:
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
