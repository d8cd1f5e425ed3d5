"""Detector A's summing node: the summer and its h2, h3, h4 and DC DACs, drawn from the kit's PCells."""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL = (125, 0), (126, 0), (31, 0)
TEXT = {METAL1: 25, METAL2: 25, METAL3: 25}

# kit devices, as sized in the summer and tap_dac schematics
DEVICES = {
    "unit": ("nmos", {"w": "2u", "l": "1u", "ng": "1"}),
    "half": ("nmos", {"w": "1u", "l": "1u", "ng": "1"}),
    "steer0": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "steer1": ("nmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    "steer2": ("nmos", {"w": "1.2u", "l": "0.13u", "ng": "1"}),
    "steer3": ("nmos", {"w": "2.4u", "l": "0.13u", "ng": "1"}),
    "steer4": ("nmos", {"w": "4.8u", "l": "0.13u", "ng": "2"}),
    "steer5": ("nmos", {"w": "9.6u", "l": "0.13u", "ng": "2"}),
    "sign": ("nmos", {"w": "10u", "l": "0.13u", "ng": "2"}),
    "pair": ("nmos", {"w": "32u", "l": "0.13u", "ng": "4"}),
    "mission": ("nmos", {"w": "80u", "l": "0.13u", "ng": "16"}),
    "split": ("nmos", {"w": "5u", "l": "0.3u", "ng": "1"}),
    "invn": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "invp": ("pmos", {"w": "4u", "l": "0.13u", "ng": "1"}),
    "load": ("rppd", {"w": "4u", "l": "4.5u"}),
    "neutral": ("cmim", {"w": "3.15u", "l": "3.15u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
}

TAPS = ("h2", "h3", "h4", "dc")
SIGNS = {"h2": ("s2p", "s2n"), "h3": ("s3p", "s3n"), "h4": ("s4p", "s4n"), "dc": ("vdd", "vss")}
# source and output of g1 and g2 (on sgn), then of g3 and g4 (on sgnb)
SIGN_SWITCH = ((("ia", "sump"), ("ib", "sumn")), (("ia", "sumn"), ("ib", "sump")))
DAC_UNITS = {"s5": 16, "s4": 8, "s3": 4, "s2": 2, "s1": 1, "s0": 1, "ia": 1, "ib": 1}
HALF_UNITS = {"s0", "ia", "ib"}
DAC_TRACKS = ("s5", "s4", "s3", "ia", "nb", "ib", "s2", "s1", "s0")
TAIL_TRACKS = ("nb", "tail")
SUMMER_TRACKS = ("tail", "src", "nb", "sump", "vss", "sumn")

PITCH = 2.0
TRACK = 0.6
VIA = 0.19


# common-centroid order

def centroid_rows(counts, columns):
    """Two rows of unit names in which each slot and its point mirror form a pair.

    An item with an even count fills whole pairs, so its centroid is the array's centre.
    Items with odd counts are paired with each other, in the order given, from the centre out.
    """
    if sum(counts.values()) != 2 * columns:
        raise ValueError(f"{sum(counts.values())} units for {2 * columns} slots")
    odd = [name for name, count in counts.items() if count % 2]

    # half the slots, from the centre out, with the side taken first swapping at each step
    centre = (columns - 1) / 2
    slots = sorted(((row, column) for row in range(2) for column in range(columns)
                    if (row, column) < (1 - row, columns - 1 - column)),
                   key=lambda slot: (abs(slot[1] - centre), (slot[1] - centre) * (-1) ** int(abs(slot[1] - centre) + 0.5)))
    pairs = [(odd[index], odd[index + 1]) for index in range(0, len(odd), 2)]
    even = sorted(((count // 2, name) for name, count in counts.items() if count >= 2), reverse=True)

    # spread the even items over the remaining pairs by the lowest set bit of the pair's rank
    remaining = len(slots) - len(pairs)
    ranks = {name: 0 for _, name in even}
    order = []
    for rank in range(1, remaining + 1):
        level = (rank & -rank).bit_length() - 1
        candidates = [name for need, name in even if ranks[name] < need]
        name = candidates[min(level, len(candidates) - 1)]
        ranks[name] += 1
        order.append((name, name))

    rows = [[None] * columns for _ in range(2)]
    for (row, column), (first, second) in zip(slots, pairs + order):
        rows[row][column] = first
        rows[1 - row][columns - 1 - column] = second
    return rows


def centroid_error(rows):
    """Largest distance, in slots, between the array's centre and the centroid of an item with an even count."""
    columns = len(rows[0])
    if not columns:
        raise ValueError("empty rows")
    found = {}
    for row, names in enumerate(rows):
        if len(names) != columns:
            raise ValueError("rows of unequal length")
        for column, name in enumerate(names):
            found.setdefault(name, []).append((row, column))
    worst = 0.0
    for slots in found.values():
        if len(slots) % 2:
            continue
        row = sum(slot[0] for slot in slots) / len(slots) - 0.5
        column = sum(slot[1] for slot in slots) / len(slots) - (columns - 1) / 2
        worst = max(worst, abs(row), abs(column))
    return worst


# drawing helpers

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT[layer]))


def via(cell, x, y, bottom, top):
    """A via stack from metal bottom to metal top (1 to 5) centred on (x, y)."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    cuts = [VIA1, VIA2, VIA3, VIA4]
    for level in range(bottom, top):
        box(cell, cuts[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for level in range(bottom, top + 1):
        width, height = (0.3, 0.32) if level == 1 else (0.5, 0.3)
        box(cell, metals[level - 1], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def contact(cell, x, y):
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def poly_contact(cell, x, y):
    contact(cell, x, y)
    box(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, METAL1, x - 0.18, y - 0.13, x + 0.18, y + 0.13)


def substrate_tie(cell, x0, x1, y0, y1):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(cell, METAL1, x0, y0, x1, y1)
    x = x0 + 0.2
    while x + 0.2 <= x1:
        contact(cell, x, (y0 + y1) / 2)
        x += 0.36


class Device:
    """A kit device cell with the places its wiring needs, all relative to its origin."""

    def __init__(self, cell):
        self.cell = cell
        # some PCells draw a stripe twice
        self.stripes = sorted({tuple(map(tuple, polygon.bounding_box())) for polygon in cell.get_polygons(layer=8, datatype=0)})
        self.gates = sorted((polygon.bounding_box() for polygon in cell.get_polygons(layer=5, datatype=0)), key=lambda b: b[0][0])
        actives = [polygon.bounding_box() for polygon in cell.get_polygons(layer=1, datatype=0)] or [cell.bounding_box()]
        self.width = max(b[1][0] for b in actives)
        self.height = max(b[1][1] for b in actives)

    def place(self, cell, x, y):
        cell.add(gdstk.Reference(self.cell, (x, y)))


# unit arrays

class Block:
    """One channel of horizontal Metal2 tracks with a row of units on either side, each row
    ringed by dummies, and a band of switches above the channel to the right of the array."""

    def __init__(self, top, devices, x0, y0, rows, tracks, band_height=0.0, pitch=TRACK):
        self.top, self.devices, self.x0 = top, devices, x0
        self.tracks, self.pitch = tracks, pitch
        self.columns = len(rows[0])
        self.channel = (len(tracks) - 1) / 2 * pitch + 0.4
        self.outer = self.channel + 6.37
        self.yc = y0 + self.outer
        self.right = x0 + (self.columns + 2) * PITCH
        self.band = self.right + 1.0
        self.band_top = max(self.outer, self.channel + 0.48 + band_height + 0.49)
        self.rows = rows
        self.taps = {net: [] for net in tracks}
        self.lines, self.line_taps = {}, {}

    def tap(self, net, x):
        """A via onto a track; each track runs only over its own vias."""
        y = self.track(net)
        via(self.top, x, y, 1, 2)
        self.taps[net].append(x)
        return y

    def line_via(self, net, x):
        """A via onto a line above the band; lines too run only over their own vias."""
        y = self.lines[net]
        via(self.top, x, y, 1, 2)
        self.line_taps.setdefault(net, []).append(x)
        return y

    def y(self, side, distance):
        return self.yc + side * distance

    def track(self, net):
        return self.yc + (self.tracks.index(net) - (len(self.tracks) - 1) / 2) * self.pitch

    def draw(self, extent, ends):
        """Draws the array; extent is the right end of the lower rail, and ends gives the
        tracks that run on to a bus."""
        cell, unit = self.top, self.devices["unit"]
        channel, x0 = self.channel, self.x0
        for side, names in ((-1, self.rows[0]), (1, self.rows[1])):
            active = channel + 0.48
            rail = (channel + 2.88, channel + 3.48)
            right_end = extent if side < 0 else self.right + 0.5
            substrate_tie(cell, x0 - 2.0, right_end, *sorted((self.y(side, rail[0]), self.y(side, rail[1]))))

            for column in range(self.columns + 2):
                x = x0 + column * PITCH
                name = names[column - 1] if 1 <= column <= self.columns else None
                device = self.devices["half" if name in HALF_UNITS else "unit"]
                near, far = self.y(side, active), self.y(side, active + device.height)
                device.place(cell, x, min(near, far))
                drain, source = (device.stripes[1], device.stripes[0]) if side < 0 else device.stripes[:2]
                box(cell, METAL1, x + source[0][0], far, x + source[1][0], self.y(side, rail[0] + 0.1))
                middle = x + (drain[0][0] + drain[1][0]) / 2
                if name is None:
                    # dummy: both stripes and the gate to the rail
                    box(cell, METAL1, x + drain[0][0], self.y(side, channel - 0.03), x + drain[1][0], self.y(side, rail[0] + 0.1))
                    gate = device.gates[0]
                    box(cell, GATPOLY, x + gate[0][0], self.y(side, channel - 0.08), x + gate[1][0], self.y(side, channel + 0.31))
                    centre = x + (gate[0][0] + gate[1][0]) / 2
                    contact(cell, centre, self.y(side, channel + 0.1))
                    box(cell, METAL1, min(centre - 0.15, middle), self.y(side, channel - 0.03), max(centre + 0.15, middle), self.y(side, channel + 0.25))
                else:
                    y = self.tap(name, middle)
                    box(cell, METAL1, x + drain[0][0], near, x + drain[1][0], y)

            # gate bar of the active units, tied to nb in the centre column
            first, last = x0 + PITCH, x0 + self.columns * PITCH
            gate = unit.gates[0]
            box(cell, GATPOLY, first + gate[0][0], self.y(side, channel), last + gate[1][0], self.y(side, channel + 0.31))
            centre = x0 + (self.columns + 1) // 2 * PITCH + (gate[0][0] + gate[1][0]) / 2
            contact(cell, centre, self.y(side, channel + 0.155))
            box(cell, METAL1, centre - 0.15, self.y(side, channel + 0.28), centre + 0.15, self.tap("nb", centre))

            # dummy row beyond the rail
            row = (channel + 3.88, channel + 5.88)
            for column in range(self.columns + 2):
                x = x0 + column * PITCH
                unit.place(cell, x, min(self.y(side, row[0]), self.y(side, row[1])))
                for stripe in unit.stripes[:2]:
                    box(cell, METAL1, x + stripe[0][0], self.y(side, row[0] + 0.01), x + stripe[1][0], self.y(side, rail[1] - 0.1))
            box(cell, GATPOLY, x0 - 1.6, self.y(side, row[1] + 0.17), self.right - PITCH + gate[1][0], self.y(side, row[1] + 0.48))
            contact(cell, x0 - 1.25, self.y(side, row[1] + 0.325))

        # vss strap joining both rails and the dummy bars
        box(cell, METAL1, x0 - 1.6, self.y(-1, self.outer), x0 - 0.9, self.y(1, self.outer))

        # tracks, the two outputs over the same span
        if "sump" in self.tracks:
            self.taps["sump"] = self.taps["sumn"] = self.taps["sump"] + self.taps["sumn"]
        for net in self.tracks:
            start = x0 - 4.0 if net == "nb" else min(self.taps[net]) - 0.35
            end = max(self.taps[net] + [ends.get(net, start)]) + 0.35
            box(cell, METAL2, start, self.track(net) - 0.15, end, self.track(net) + 0.15)


def band_device(block, device, x, nets, gate_contact=True):
    """A switch in the band above the channel. nets gives each stripe's direction (down to a
    track, up to a line) and net. Returns the gate contact's position."""
    cell, top = block.top, block.yc + block.channel + 0.48
    device.place(cell, x, top)
    for stripe, (direction, net) in zip(device.stripes, nets):
        middle = x + (stripe[0][0] + stripe[1][0]) / 2
        if direction == "down":
            y = block.tap(net, middle)
            box(cell, METAL1, x + stripe[0][0], top + 0.01, x + stripe[1][0], y)
        else:
            y = block.line_via(net, middle)
            box(cell, METAL1, x + stripe[0][0], top + device.height - 0.01, x + stripe[1][0], y)

    if not gate_contact:
        return None
    bar = top + device.height + 0.17
    left, right = x + device.gates[0][0][0], x + device.gates[-1][1][0]
    pad = (left + right) / 2
    if any(direction == "up" for direction, _ in nets):
        # an up stripe crosses the bar, so the contact goes beyond the last finger
        pad = x + device.width + 0.4
        right = pad + 0.15
    box(cell, GATPOLY, left, bar, right, bar + 0.31)
    poly_contact(cell, pad, bar + 0.155)
    return pad, bar + 0.155


def gate_to_line(block, pad, net):
    x, y = pad
    box(block.top, METAL1, x - 0.15, y, x + 0.15, block.line_via(net, x))
    return x


def dac(top, devices, tap, x0, y0, rows):
    """One tap DAC: its unit array, steering pairs and sign switch. Returns the block and its band's right end."""
    band_height = devices["sign"].height
    # Bit nodes move against each other at a carry, so their tracks are spaced wider.
    block = Block(top, devices, x0, y0, rows, DAC_TRACKS, band_height, pitch=0.9)
    # The outputs sit two tracks apart to keep their coupling down. The upper line sees more
    # of the block above, so the h taps put sumn there and the dc tap sump, which makes up
    # for the summer's sump stripes that cross more of its channel.
    outputs = ("sump", None, "sumn")
    if tap == "dc":
        outputs = ("sumn", "vdd", "sump", "vss")
    for index, net in enumerate(outputs):
        if net:
            block.lines[net] = block.yc + block.band_top + 0.5 + index * TRACK

    # steering pairs, LSB first
    x = block.band
    for bit in range(6):
        device = devices[f"steer{bit}"]
        for side, drain in (("q", "ia"), ("qb", "ib")):
            nets = [("down", f"s{bit}" if index % 2 == 0 else drain) for index in range(len(device.stripes))]
            pad = band_device(block, device, x, nets)
            label(top, METAL1, f"{tap}_{side}{bit}", *pad)
            x += device.width + 1.0

    # sign switch, g1 and g2 on sgn, g3 and g4 on sgnb
    sign = devices["sign"]
    for gate, pair in zip(SIGNS[tap], SIGN_SWITCH):
        start = x
        for source, output in pair:
            band_device(block, sign, x, [("down", source), ("up", output), ("down", source)], gate_contact=False)
            x += sign.width + 0.6
        pad = join_gates(block, sign, start, x - 0.6)
        if tap == "dc":
            gate_to_line(block, pad, gate)
        else:
            label(top, METAL1, gate, *pad)
        x += 1.5
    return block, x


def join_gates(block, device, start, end):
    """One poly bar over both switches of a sign pair, contacted beyond the right one."""
    bar = block.yc + block.channel + 0.48 + device.height + 0.17
    box(block.top, GATPOLY, start + device.gates[0][0][0], bar, end + 0.65, bar + 0.31)
    poly_contact(block.top, end + 0.5, bar + 0.155)
    return end + 0.5, bar + 0.155


def load(block, device, x, output):
    """An rppd load standing in the band: its lower head to a track, its upper head to vdd."""
    cell, bottom = block.top, block.yc + block.channel + 0.48
    device.place(cell, x, bottom + 0.61)
    heads = sorted(device.stripes, key=lambda b: b[0][1])
    middle = x + (heads[0][0][0] + heads[0][1][0]) / 2
    box(cell, METAL1, middle - 0.15, bottom + 0.61 + heads[0][0][1] + 0.01, middle + 0.15, block.tap(output, middle))
    box(cell, METAL1, middle - 0.15, bottom + 0.61 + heads[1][1][1] - 0.01, middle + 0.15, block.line_via("vdd", middle))


def summer(top, devices, x0, y0, rows):
    """The summer: the upper half of its tail array, with the pair, loads, calibration steering
    and calb inverter in the band. Returns the block and the band's right end."""
    block = Block(top, devices, x0, y0, rows, SUMMER_TRACKS, devices["pair"].height)
    block.lines = {net: block.yc + block.band_top + 0.5 + index * TRACK for index, net in enumerate(("inp", "inn", "cal", "calb", "vdd"))}
    x = block.band

    def switch(key, nets, gate, gap=1.0):
        nonlocal x
        device = devices[key]
        pad = band_device(block, device, x, nets)
        if gate in ("inp", "inn", "cal"):
            label(top, METAL2, gate, gate_to_line(block, pad, gate), block.lines[gate])
        else:
            gate_to_line(block, pad, gate)
        x += device.width + gap

    def fingers(source, drain, count):
        return [("down", source if index % 2 == 0 else drain) for index in range(count + 1)]

    # mirror-symmetric about the mission switch
    switch("split", fingers("tail", "sump", 1), "cal")
    load(block, devices["load"], x, "sump")
    x += devices["load"].width + 1.0
    switch("pair", fingers("src", "sumn", 4), "inp")
    switch("mission", fingers("tail", "src", 16), "calb")
    switch("pair", fingers("src", "sump", 4), "inn")
    load(block, devices["load"], x, "sumn")
    x += devices["load"].width + 1.0
    switch("split", fingers("tail", "sumn", 1), "cal")

    # calb inverter, the pmos in its own well with a tap to vdd
    switch("invn", [("down", "vss"), ("up", "calb")], "cal", gap=1.5)
    invp = devices["invp"]
    switch("invp", [("up", "vdd"), ("up", "calb")], "cal", gap=0.0)
    tap = devices["ntap"]
    bottom = block.yc + block.channel + 0.48
    tap.place(top, x + 0.8, bottom + 1.0)
    box(top, NWELL, x - invp.width - 0.31, bottom - 0.31, x + 2.04, bottom + invp.height + 0.31)
    box(top, METAL1, x + 1.15, bottom + 1.9, x + 1.45, block.line_via("vdd", x + 1.3))
    return block, x + 3.0


def neutralisation(top, devices, x, centre, y, line, outward):
    """A cmim centred at (centre, y) with its bottom plate on the bus at x below it, and its top
    plate on a Metal2 line through a via stack beside it, on the side outward (-1 or 1).
    Returns the stack's x."""
    cmim = devices["neutral"]
    plate = cmim.cell.bounding_box()
    size = plate[1][0] - plate[0][0]
    cmim.place(top, centre - size / 2 - plate[0][0], y)
    middle = y + (plate[0][1] + plate[1][1]) / 2
    box(top, VIA4, x - VIA / 2, middle - VIA / 2, x + VIA / 2, middle + VIA / 2)
    box(top, METAL4, x - 0.3, middle - 0.3, x + 0.3, middle + 0.3)
    box(top, VIA3, x - VIA / 2, middle - VIA / 2, x + VIA / 2, middle + VIA / 2)
    box(top, METAL3, x - 0.3, middle - 0.3, x + 0.3, middle + 0.3)

    stack = centre + outward * (size / 2 + 1.1)
    box(top, METAL5, stack - 0.5, middle - 0.5, stack + 0.5, middle + 0.5)
    box(top, TOPVIA1, stack - 0.21, middle - 0.21, stack + 0.21, middle + 0.21)
    box(top, TOPMETAL1, min(stack - 0.82, centre), middle - 0.82, max(stack + 0.82, centre), middle + 0.82)
    via(top, stack, middle, 4, 5)
    box(top, METAL4, stack - 0.2, middle, stack + 0.2, line)
    via(top, stack, line, 2, 4)
    return stack


def build_devices(table=DEVICES, stem="devices"):
    BUILD.mkdir(parents=True, exist_ok=True)
    spec = BUILD / f"{stem}.json"
    gds = BUILD / f"{stem}.gds"
    spec.write_text(json.dumps(table))
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    subprocess.run(["klayout", "-zz", "-t", "-rd", f"spec={spec}", "-rd", f"out={gds}", "-r", str(ROOT / "layout" / "devices.py")],
                   check=True, env=environment)
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    return {name: Device(cells[name]) for name in table}


def main(out):
    devices = build_devices()
    library = gdstk.Library("summing_node")
    top = gdstk.Cell("summing_node")
    for device in devices.values():
        library.add(device.cell)
        for dependency in device.cell.dependencies(True):
            if dependency not in library.cells:
                library.add(dependency)
    library.add(top)

    dac_rows = centroid_rows(DAC_UNITS, 17)
    tail_rows = centroid_rows({"tail": 50}, 25)
    if centroid_error(dac_rows) or centroid_error(tail_rows):
        raise SystemExit("a unit array is not common-centroid")

    # DACs from the bottom up, then the tail in two halves, the summer band on the upper one
    placed, y = [], 0.0
    for tap in TAPS:
        block, right = dac(top, devices, tap, 0.0, y, dac_rows)
        placed.append((block, right))
        y = max(block.lines.values()) + 1.5
    tail = Block(top, devices, 0.0, y, tail_rows, TAIL_TRACKS)
    y = tail.yc + tail.outer + 1.0
    block, right = summer(top, devices, 0.0, y, tail_rows)
    placed.append((block, right))
    lines = block.lines

    # output, supply and bias buses
    # each output under its own cmim, with vss between them
    buses = {"vdd": 0.0, "sump": 5.5, "vss": 7.4, "sumn": 9.3}
    origin = max(right for _, right in placed) + 2.0
    buses = {net: origin + offset for net, offset in buses.items()}
    ceiling = lines["vdd"] + 8.0
    for net, x in buses.items():
        box(top, METAL3, x - 0.3, 0.0, x + 0.3, ceiling)
        label(top, METAL3, net, x, 1.0)
    nb = -3.7
    box(top, METAL3, nb - 0.3, 0.0, nb + 0.3, block.track("nb") + 0.5)
    label(top, METAL3, "nb", nb, 1.0)

    height = lines["vdd"] + 3.5
    stacks = {"inp": neutralisation(top, devices, buses["sump"], buses["sump"] - 1.0, height, lines["inp"], -1),
              "inn": neutralisation(top, devices, buses["sumn"], buses["sumn"] + 1.0, height, lines["inn"], 1)}
    jumper = tail.right + 0.4
    for block, _ in placed:
        block.draw(max(buses.values()) + 0.3, dict(buses, tail=jumper))
        for net, line in block.lines.items():
            taps = block.line_taps[net] + [buses.get(net, stacks.get(net, block.line_taps[net][0]))]
            box(top, METAL2, min(taps) - 0.35, line - 0.15, max(taps) + 0.35, line + 0.15)
            if net in buses:
                via(top, buses[net], line, 2, 3)
        via(top, buses["vss"], block.yc - block.channel - 3.18, 1, 3)
        via(top, nb, block.track("nb"), 2, 3)
    for net in ("sump", "sumn", "vss"):
        via(top, buses[net], block.track(net), 2, 3)
    tail.draw(max(buses.values()) + 0.3, {"tail": jumper})
    via(top, nb, tail.track("nb"), 2, 3)
    via(top, buses["vss"], tail.yc - tail.channel - 3.18, 1, 3)
    box(top, METAL3, jumper - 0.2, tail.track("tail"), jumper + 0.2, block.track("tail"))
    via(top, jumper, tail.track("tail"), 2, 3)
    via(top, jumper, block.track("tail"), 2, 3)

    library.write_gds(str(out))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "summing_node.gds")
