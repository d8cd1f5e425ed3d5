"""The slicer: a StrongARM latch with main and auxiliary pairs and an SR output stage, drawn from the kit's PCells."""

import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.summing_node import (ACTIV, BUILD, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TRACK, VIA, VIA1, box,  # noqa: E402
                                 build_devices, contact, label, poly_contact, via)

# kit devices, as sized in the slicer schematic; the pairs are split into single fingers
DEVICES = {
    "pair": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "tail": ("nmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    "latchn": ("nmos", {"w": "3u", "l": "0.13u", "ng": "2"}),
    "latchp": ("pmos", {"w": "2u", "l": "0.13u", "ng": "2"}),
    "reset": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "resetf": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "detectp": ("pmos", {"w": "1.5u", "l": "0.13u", "ng": "1"}),
    "detectn": ("nmos", {"w": "0.75u", "l": "0.13u", "ng": "1"}),
    "bufferp": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "buffern": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "keepp": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "keepn": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "drivep": ("pmos", {"w": "6u", "l": "0.13u", "ng": "2"}),
    "driven": ("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
}

# each net and its mirror image about the axis
MIRROR = {"on": "op", "fn": "fp", "sb": "rb", "sbb": "rbb", "q": "qb", "sm": "sa", "vdd": "vdd", "vss": "vss", "clk": "clk"}
MIRROR.update({value: key for key, value in MIRROR.items()})

# matched pairs: the same drawn length, on neighbouring tracks
MATCHED = (("fn", "fp"), ("on", "op"), ("inp", "inn"), ("thn", "thp"))
# The pair sources drop to the tail tracks, which lie one above the other, so an sa drop
# runs on to the lower sm track, except where a tail's via sits under it or its mirror image.
DROPS = (("sm", "sa"),)

UP, DOWN = 1, -1
# the gate's poly bar and contact, measured from the active's edge
BAR = (0.15, 0.48)
PAD = 0.315

# floorplan, as distances from the axis (um)
HALF = 7.4
STRAPS = {"vss": 7.1, "vdd": 6.4}
TAPS = (-6.0, -2.0, 2.0, 6.0)
TAIL = 2.745
# both pairs in one row, outward from the axis: name, drain, source, gate, centre and
# whether the drain is the outer stripe. xm1's drain faces inward, so the dummy beside
# it meets a source as it does on fp's side.
PAIRS = (("xm1a", "fn", "sa", "thn", 0.6, True), ("xm2", "fp", "sm", "inn", 1.8, True),
         ("xm2a", "fp", "sa", "thp", 3.0, True), ("xm1", "fn", "sm", "inp", 4.2, False))
DUMMY = 5.4
LATCH = 2.055
LATCHP = 1.365
RESET = 3.0
RESETF = 4.71
# SR stage, outward from the axis: centre, device, drain, gate and names left and right.
# Each output driver takes its gates from its own side (xm15 from sbb, xm18 from sb), so
# only q and qb cross the axis. The drivers' pmos and nmos sit one stripe apart, since
# their drains differ.
SR_PMOS = ((1.2, "detectp", "sb", "on", ("xm11", "xm13")), (2.4, "bufferp", "sbb", "sb", ("xm23", "xm25")),
           (4.25, "drivep", "q", "sbb", ("xm15", "xm17")), (5.65, "keepp", "q", "qb", ("xm19", "xm21")))
SR_NMOS = ((1.2, "detectn", "sb", "on", ("xm12", "xm14")), (2.4, "buffern", "sbb", "sb", ("xm24", "xm26")),
           (3.74, "driven", "qb", "sb", ("xm18", "xm16")), (5.65, "keepn", "q", "qb", ("xm20", "xm22")))
# inverters whose gates one poly strip joins across the channel, and the side of its contact
SHARED = {1.2: UP, 2.4: DOWN, 5.65: DOWN}
SR_TRACKS = [("on", "op"), "q", ("sbb", "rbb"), "qb", ("sb", "rb")]
SR_PITCH = 0.8
WIDE = 0.9
RISER = 1.455
BRANCH = 5.0
OUTPUT = 4.25
INPUTS = (3.945, 2.235)


class Ledger:
    """Drawn wire length of each net, and the centre and kit device of each placed one."""

    def __init__(self):
        self.length = defaultdict(float)
        self.centres, self.devices, self.mirrors = {}, {}, []

    def place(self, name, device, x, y):
        if name in self.centres:
            raise ValueError(f"{name} placed twice")
        self.centres[name] = (x, y)
        self.devices[name] = device

    def wire(self, net, length):
        self.length[net] += abs(length)


class Rail:
    """A horizontal Metal1 supply strip; stubs end in it without a via."""

    def __init__(self, net, y0, y1):
        self.net, self.y0, self.y1 = net, y0, y1
        self.nets = {net}

    def tap(self, cell, net, x, reach=None):
        if net != self.net:
            raise ValueError(f"{net} can't end on the {self.net} rail")
        return (self.y0 + self.y1) / 2


class Channel:
    """Horizontal Metal2 tracks between two rows. Nets in one tuple share a track, one on
    each side of the axis. Each track runs over its own vias only, and matched nets over
    the span of both."""

    def __init__(self, bottom, tracks, pitch=TRACK, rails=()):
        self.rails = list(rails)
        self.y = {}
        for index, group in enumerate(tracks):
            for net in (group if isinstance(group, tuple) else (group,)):
                self.y[net] = bottom + index * pitch
        self.bottom, self.top = bottom, bottom + (len(tracks) - 1) * pitch
        self.taps = {net: [] for net in self.y}

    def stretch(self, net, x):
        """Runs the track of net over x, without a via."""
        self.taps[net].append(x)

    @property
    def nets(self):
        return set(self.y) | {rail.net for rail in self.rails}

    def tap(self, cell, net, x, top=2, reach=None):
        """A via from the metal below top onto the track of net (a shield is named
        net:place). Returns where a wire
        arriving in direction reach must end: a matched net's wire runs on to its mate's
        track when that lies farther, so both nets of a pair carry the same metal."""
        if net not in self.y:
            # a supply stub runs on through the channel to the rail beyond it
            for rail in self.rails:
                if rail.net == net:
                    return rail.tap(cell, net, x)
            raise ValueError(f"no track for {net}")
        via(cell, x, self.y[net], top - 1, top)
        self.taps[net].append(x)
        ends = [self.y[net]]
        for pair in MATCHED:
            if net in pair and reach is not None:
                ends += [self.y[mate] for mate in pair if mate in self.y]
        for pair in DROPS if reach == DOWN else ():
            mates = [mate for mate in pair if mate != net and mate in self.y]
            if net in pair and not any(abs(abs(x) - abs(other)) < 0.6 for mate in mates for other in self.taps[mate]):
                ends += [self.y[mate] for mate in mates]
        return max(ends) if reach == UP else min(ends)

    def draw(self, cell, ledger):
        spans = {net: (min(taps) - 0.35, max(taps) + 0.35) for net, taps in self.taps.items() if taps}
        missing = [net for net, taps in self.taps.items() if not taps]
        if missing:
            raise ValueError(f"tracks with nothing on them: {missing}")
        for pair in MATCHED:
            if all(net in spans for net in pair) and self.y[pair[0]] != self.y[pair[1]]:
                union = (min(spans[net][0] for net in pair), max(spans[net][1] for net in pair))
                spans.update({net: union for net in pair})
        for net, (start, end) in spans.items():
            box(cell, METAL2, start, self.y[net] - 0.15, end, self.y[net] + 0.15)
            ledger.wire(net.split(":")[0], end - start)


class Twist(Channel):
    """The on/op tracks, crossed over at the axis: on takes the lower track left of the axis
    and the upper one right of it, op the reverse, so each sees on its side what the other
    sees on the other. Near the axis the vias take narrow Metal2 pads."""

    NEAR = 1.0

    def __init__(self, bottom, pitch):
        super().__init__(bottom, [("on", "op"), ("op:upper", "on:upper")], pitch=pitch)
        self.margins = {net: [] for net in self.y}

    def key(self, net, x):
        if net not in ("on", "op"):
            raise ValueError(f"no track for {net}")
        return net if (net == "on") == (x < 0) else f"{net}:upper"

    def tap(self, cell, net, x, top=2, reach=None):
        key = self.key(net, x)
        y = self.y[key]
        if top == 2 and abs(x) < self.NEAR:
            box(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            box(cell, METAL1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)
            box(cell, METAL2, x - 0.145, y - 0.15, x + 0.145, y + 0.15)
            margin = 0.145
        else:
            via(cell, x, y, top - 1, top)
            margin = 0.35
        self.taps[key].append(x)
        self.margins[key].append(margin)
        return y

    def draw(self, cell, ledger):
        lower, upper = self.y["on"], self.y["on:upper"]
        below = lower - 0.45

        # on steps up in Metal2 just right of the axis
        jump = (0.11, 0.4)
        box(cell, METAL2, jump[0], lower - 0.15, jump[1], upper + 0.15)
        # op passes under in Metal1, from the upper track's last via down and across to
        # the on/op equaliser's op via on the lower track
        start = max(x for x in self.taps["op:upper"])
        end = min(x for x in self.taps["op"])
        box(cell, METAL1, start - 0.08, below - 0.08, start + 0.08, upper)
        box(cell, METAL1, start - 0.08, below - 0.08, end + 0.08, below + 0.08)
        box(cell, METAL1, end - 0.08, below - 0.08, end + 0.08, lower)

        spans = {}
        for key, taps in self.taps.items():
            if not taps:
                raise ValueError(f"track with nothing on it: {key}")
            margins = self.margins[key]
            spans[key] = [min(x - m for x, m in zip(taps, margins)), max(x + m for x, m in zip(taps, margins))]
        spans["on"][1] = jump[1]
        spans["on:upper"][0] = jump[0]
        length = {net: sum(spans[key][1] - spans[key][0] for key in spans if key.split(":")[0] == net) for net in ("on", "op")}
        length["on"] += upper - lower + jump[1] - jump[0]
        length["op"] += (upper - below) + (end - start) + (lower - below)
        # the shorter net's upper track runs on at its outer end, so both carry the same metal
        if length["on"] < length["op"]:
            spans["on:upper"][1] += length["op"] - length["on"]
        else:
            spans["op:upper"][0] -= length["on"] - length["op"]
        for key, (first, last) in spans.items():
            box(cell, METAL2, first, self.y[key] - 0.15, last, self.y[key] + 0.15)
        for net in ("on", "op"):
            ledger.wire(net, max(length.values()))


def finger(cell, device, x, y, stripes, gate, below, above, ledger, pads=None):
    """A kit device with its active's lower left corner at (x, y). stripes gives each Metal1
    stripe's net and direction (UP to the channel or rail above, DOWN to the one below),
    gate the gate's net and direction. The gate contacts go beyond the active under the
    stripes that leave the other way, or at pads (offsets from x)."""
    if len(stripes) != len(device.stripes):
        raise ValueError(f"{len(stripes)} nets for {len(device.stripes)} stripes")
    device.place(cell, x, y)
    middles = [x + (stripe[0][0] + stripe[1][0]) / 2 for stripe in device.stripes]
    for (net, direction), stripe, middle in zip(stripes, device.stripes, middles):
        if direction not in (UP, DOWN):
            raise ValueError(f"stripe direction {direction}")
        edge = y + device.height if direction == UP else y
        target = (above if direction == UP else below).tap(cell, net, middle, reach=direction)
        box(cell, METAL1, x + stripe[0][0], edge, x + stripe[1][0], target)
        ledger.wire(net, target - edge)

    if gate is None:
        return
    net, direction = gate
    if pads is None:
        places = [middle for (_, way), middle in zip(stripes, middles) if way != direction]
    else:
        places = [x + pad for pad in pads]
    if not places:
        raise ValueError("no room for a gate contact")
    edge = y + device.height if direction == UP else y
    bar = sorted(edge + direction * offset for offset in BAR)
    ends = [x + gate[0][0] for gate in device.gates] + [x + gate[1][0] for gate in device.gates]
    box(cell, GATPOLY, min(ends + [place - 0.15 for place in places]), bar[0], max(ends + [place + 0.15 for place in places]), bar[1])
    centre = edge + direction * PAD
    for place in places:
        poly_contact(cell, place, centre)
        target = (above if direction == UP else below).tap(cell, net, place, reach=direction)
        box(cell, METAL1, place - 0.08, centre, place + 0.08, target)
        ledger.wire(net, target - centre)


def mirrored(cell, device, centre, y, stripes, gate, below, above, ledger, names, swap=True, pads=None):
    """A device left of the axis at -centre and its mirror image at +centre. With swap, the
    right one takes each net's mirror (on for op); without, the same nets (a common-centroid pair)."""
    left_x = -centre - device.width / 2
    finger(cell, device, left_x, y, stripes, gate, below, above, ledger, pads)
    image = (lambda net: MIRROR[net]) if swap else (lambda net: net)
    right = [(image(net), direction) for net, direction in reversed(stripes)]
    right_pads = None if pads is None else [device.width - pad for pad in pads]
    right_gate = None if gate is None else (image(gate[0]), gate[1])
    finger(cell, device, centre - device.width / 2, y, right, right_gate, below, above, ledger, right_pads)
    ledger.place(names[0], device, -centre, y)
    ledger.place(names[1], device, centre, y)
    ledger.mirrors.append(names)


def centred(cell, device, y, stripes, gate, below, above, ledger, name, pads=None):
    finger(cell, device, -device.width / 2, y, stripes, gate, below, above, ledger, pads)
    ledger.place(name, device, 0.0, y)


def riser(cell, net, x, low, high, ledger):
    """A Metal3 wire up from channel low (or a height) to channel high (or a height)."""
    if isinstance(low, Channel):
        low = low.tap(cell, net, x, top=3, reach=DOWN)
    if isinstance(high, Channel):
        high = high.tap(cell, net, x, top=3, reach=UP)
    box(cell, METAL3, x - 0.15, low, x + 0.15, high)
    ledger.wire(net, high - low)


class Join:
    """Plain Metal1 up or down to a height, for a stripe that meets another stripe in its
    column instead of a track."""

    def __init__(self, nets, y):
        self.nets, self.y = set(nets), y

    def tap(self, cell, net, x, top=2, reach=None):
        if net not in self.nets:
            raise ValueError(f"{net} does not join here")
        return self.y


def ntap_rail(cell, devices, net, y0, x0, x1):
    """A Metal1 strip over ntap1 cells, 1 um wide for NBL.a."""
    tap = devices["ntap"]
    for centre in TAPS:
        tap.place(cell, centre - 0.5, y0)
    box(cell, METAL1, x0, y0 + 0.03, x1, y0 + 0.97)
    return Rail(net, y0 + 0.03, y0 + 0.97)


def draw(devices):
    """The slicer as a gdstk cell, with the ledger of its wiring."""
    cell, ledger = gdstk.Cell("slicer"), Ledger()
    pair, tail = devices["pair"], devices["tail"]
    rails = []

    # tails, mirrored about the axis, sm left and sa right
    bottom = substrate_tie_rail(cell, "vss", 0.0, HALF)
    rails.append(bottom)
    y = bottom.y1 + 0.8
    # Each input track has a shield on its far side, so inp and inn (and thp and thn)
    # see the same neighbours; sm and sa sit either side of the clock.
    c1 = Channel(y + tail.height + 0.85, ["vss:a", "sm", "clk", "sa", "vss:b", "inp", "inn", "vss:c", "thp", "thn", "vss:d"])
    mirrored(cell, tail, TAIL, y, [("vss", DOWN), ("sm", UP), ("vss", DOWN)], ("clk", UP), bottom, c1, ledger, ("xmt", "xmta"))

    # One row holds both pairs, each A B B A about the axis, with a shorted dummy at each
    # end. All drains face the fn/fp channel, right under the latch.
    y = c1.top + 0.9
    c2 = Channel(y + pair.height + 0.6, ["fn", "fp"], pitch=WIDE)
    for name, net, source, gate, centre, outer in PAIRS:
        stripes = [(net, UP), (source, DOWN)] if outer else [(source, DOWN), (net, UP)]
        mirrored(cell, pair, centre, y, stripes, (gate, DOWN), c1, c2, ledger,
                 (f"{name}.left", f"{name}.right"), swap=False)
    mirrored(cell, pair, DUMMY, y, [("vss", DOWN), ("vss", DOWN)], ("vss", DOWN), bottom, bottom, ledger,
             ("dummy.left", "dummy.right"), swap=False, pads=[-0.4])
    for x in (-DUMMY - 0.255, -DUMMY + 0.255, DUMMY - 0.255, DUMMY + 0.255):
        for shield in ("vss:a", "vss:b", "vss:c", "vss:d"):
            c1.tap(cell, shield, x)
    # sa as long as sm
    for x in c1.taps["sm"]:
        c1.stretch("sa", x)

    # latch nmos, with the fn/fp equaliser between its halves in a well of its own
    latchn, latchp, reset, resetf = devices["latchn"], devices["latchp"], devices["reset"], devices["resetf"]
    y = c2.top + 0.6
    latch_top = y + latchn.height
    c5 = Twist(latch_top + 0.85, WIDE)
    p1 = c5.top + 0.9
    mirrored(cell, latchn, LATCH, y, [("fn", DOWN), ("on", UP), ("fn", DOWN)], ("op", UP), c2, c5, ledger, ("xm3", "xm4"), pads=[0.15])
    gate = y + resetf.height + PAD
    centred(cell, resetf, y, [("fn", DOWN), ("fp", DOWN)], ("clk", UP), c2, Join(("clk",), gate + 0.1), ledger, "xmeqf", pads=[resetf.width / 2])
    spine = gate + 0.1
    via(cell, 0.0, spine, 1, 3)
    well_bottom = p1 - 0.31
    box(cell, NWELL, -resetf.width / 2 - 0.31, y - 0.31, resetf.width / 2 + 0.31, well_bottom)

    # latch pmos row: on/op equaliser, latch pmos, on/op reset and the fn/fp reset, whose
    # drains drop past the latch to the fn/fp tracks
    row_top = p1 + max(latchp.height, resetf.height, reset.height)
    c6 = Channel(row_top + 0.85, ["clk"])
    high_vdd = ntap_rail(cell, devices, "vdd", c6.top + 0.5, -HALF, HALF)
    c6.rails.append(high_vdd)
    rails.append(high_vdd)
    centred(cell, reset, p1, [("op", DOWN), ("on", DOWN)], ("clk", UP), c5, c6, ledger, "xmeq", pads=[reset.width / 2])
    mirrored(cell, latchp, LATCHP, p1, [("vdd", UP), ("on", DOWN), ("vdd", UP)], ("op", DOWN), c5, high_vdd, ledger, ("xm5", "xm6"), pads=[1.17])
    mirrored(cell, reset, RESET, p1, [("on", DOWN), ("vdd", UP)], ("clk", UP), c5, c6, ledger, ("xm7", "xm8"))
    mirrored(cell, resetf, RESETF, p1, [("vdd", UP), ("fn", DOWN)], ("clk", UP), c2, c6, ledger, ("xm9", "xm10"))
    edge = RESETF + resetf.width / 2 + 0.18
    box(cell, PSD, -edge, p1 - 0.3, edge, row_top + 0.3)

    # SR stage: pmos row on the vdd rail, nmos row under the top vss rail, facing a shared
    # channel
    y = high_vdd.y1 + 0.5
    pmos_top = y + max(devices[name].height for _, name, *_ in SR_PMOS)
    c7 = Channel(pmos_top + 0.6, SR_TRACKS, pitch=SR_PITCH)
    nmos_y = c7.top + 0.85
    top = substrate_tie_rail(cell, "vss", nmos_y + max(devices[name].height for _, name, *_ in SR_NMOS) + 0.8, HALF)
    rails.append(top)
    for row, power, way, row_y, below, above in ((SR_PMOS, "vdd", UP, y, high_vdd, c7), (SR_NMOS, "vss", DOWN, nmos_y, c7, top)):
        for centre, name, drain, gate, names in row:
            device = devices[name]
            pads = None
            if len(device.stripes) == 3:
                stripes = [(power, -way), (drain, way), (power, -way)]
                # pmos contact under the outer stripe, nmos under the inner one
                stripe = device.stripes[0 if way == UP else 2]
                pads = [(stripe[0][0] + stripe[1][0]) / 2]
            else:
                stripes = [(power, -way), (drain, way)]
            shared = SHARED.get(centre)
            mirrored(cell, device, centre, row_y, stripes, None if shared not in (None, way) else (gate, way),
                     below, above, ledger, names, pads=pads)
    for centre in SHARED:
        # one poly strip from gate to gate
        pmos = devices[[name for x, name, *_ in SR_PMOS if x == centre][0]]
        for side in (-1, 1):
            left = side * centre - pmos.width / 2
            box(cell, GATPOLY, left + pmos.gates[0][0][0], y + pmos.height, left + pmos.gates[0][1][0], nmos_y)
    box(cell, NWELL, -HALF, well_bottom, HALF, pmos_top + 0.31)
    edge = max(centre + devices[name].width / 2 for centre, name, *_ in SR_PMOS) + 0.18
    box(cell, PSD, -edge, y - 0.3, edge, pmos_top + 0.3)

    # on/op up to the SR stage, q/qb out of the top
    for net, x in (("on", -RISER), ("op", RISER)):
        riser(cell, net, x, c5, c7, ledger)
    for net, x in (("q", -OUTPUT), ("qb", OUTPUT)):
        riser(cell, net, x, c7, top.y1, ledger)
        label(cell, METAL3, net, x, top.y1 - 0.2)

    # inputs and the clock spine out of the bottom
    for net, x in (("inp", -INPUTS[0]), ("inn", INPUTS[0]), ("thn", -INPUTS[1]), ("thp", INPUTS[1])):
        riser(cell, net, x, bottom.y0, c1, ledger)
        label(cell, METAL3, net, x, bottom.y0 + 0.2)
    c1.tap(cell, "clk", 0.0, top=3)
    # The spine stops at the fn/fp equaliser; two mirrored branches outside the on/op
    # tracks carry the clock on to the pmos row, so neither on nor op crosses it.
    box(cell, METAL3, -0.15, bottom.y0, 0.15, spine + 0.15)
    ledger.wire("clk", spine + 0.15 - bottom.y0)
    for x in (-BRANCH, BRANCH):
        riser(cell, "clk", x, c1, c6, ledger)
    label(cell, METAL3, "clk", 0.0, bottom.y0 + 0.2)

    # supply straps at both edges, vss outside
    for net, x in (("vss", STRAPS["vss"]), ("vdd", STRAPS["vdd"])):
        for side in (-1, 1):
            box(cell, METAL3, side * x - 0.2, bottom.y0, side * x + 0.2, top.y1)
            for rail in rails:
                if rail.net == net:
                    via(cell, side * x, (rail.y0 + rail.y1) / 2, 1, 3)
        label(cell, METAL3, net, -x, top.y1 - 0.2)

    for channel in (c1, c2, c5, c6, c7):
        channel.draw(cell, ledger)

    return cell, ledger


def substrate_tie_rail(cell, net, y0, half):
    """A substrate tie across the cell, its contacts placed symmetric about the axis."""
    y1 = y0 + 0.62
    box(cell, ACTIV, -half, y0, half, y1)
    box(cell, PSD, -half - 0.03, y0 - 0.03, half + 0.03, y1 + 0.03)
    box(cell, METAL1, -half, y0, half, y1)
    steps = int((half - 0.2) / 0.36)
    for step in range(-steps, steps + 1):
        contact(cell, round(step * 0.36, 3), (y0 + y1) / 2)
    return Rail(net, y0, y1)


def main(out):
    devices = build_devices(DEVICES, "slicer_devices")
    library = gdstk.Library("slicer")
    top, _ = draw(devices)
    for device in devices.values():
        library.add(device.cell)
        for dependency in device.cell.dependencies(True):
            if dependency not in library.cells:
                library.add(dependency)
    library.add(top)
    library.write_gds(str(out))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "slicer.gds")
