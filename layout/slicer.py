"""The slicer: a StrongARM latch with main and auxiliary pairs and an SR output stage, drawn from the kit's PCells."""

import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.summing_node import (ACTIV, BUILD, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TRACK, box,  # noqa: E402
                                 build_devices, contact, label, poly_contact, via)

# kit devices, as sized in the slicer schematic; the pairs are split into single fingers
DEVICES = {
    "pair": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "tail": ("nmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    "latchn": ("nmos", {"w": "3u", "l": "0.13u", "ng": "2"}),
    "latchp": ("pmos", {"w": "2u", "l": "0.13u", "ng": "2"}),
    "reset": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "resetf": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "invp": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "invn": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "drivep": ("pmos", {"w": "3u", "l": "0.13u", "ng": "2"}),
    "driven": ("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
}

# each net and its mirror image about the axis
MIRROR = {"on": "op", "fn": "fp", "sb": "rb", "sbb": "rbb", "q": "qb", "vdd": "vdd", "vss": "vss", "clk": "clk"}
MIRROR.update({value: key for key, value in MIRROR.items()})

# matched pairs: the same drawn length, on neighbouring tracks
MATCHED = (("fn", "fp"), ("on", "op"), ("inp", "inn"), ("thn", "thp"), ("q", "qb"))

UP, DOWN = 1, -1
STRAPS = {"vss": 8.6, "vdd": 7.8}
# the gate's poly bar and contact, measured from the active's edge
BAR = (0.15, 0.48)
PAD = 0.315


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
    finger(cell, device, centre - device.width / 2, y, right, (image(gate[0]), gate[1]), below, above, ledger, right_pads)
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


def ntap_rail(cell, devices, net, y0, x0, x1):
    """A Metal1 strip over four ntap1 cells, 1 um wide for NBL.a and clear of the straps."""
    tap = devices["ntap"]
    for centre in (-6.0, -2.0, 2.0, 6.0):
        tap.place(cell, centre - 0.5, y0)
    box(cell, METAL1, x0, y0 + 0.03, x1, y0 + 0.97)
    return Rail(net, y0 + 0.03, y0 + 0.97)


def draw(devices):
    """The slicer as a gdstk cell, with the ledger of its wiring."""
    cell, ledger = gdstk.Cell("slicer"), Ledger()
    pair, tail = devices["pair"], devices["tail"]

    # Every pair finger is 1.6 um from the next, A B B A about the axis with a shorted
    # dummy at each end. The drains face the fn/fp channel between the two pair rows.
    a, b, dummy = 2.4, 0.8, 4.0
    half = 9.0
    rails = []

    # main tail
    bottom = substrate_tie_rail(cell, "vss", 0.0, half)
    rails.append(bottom)
    y = bottom.y1 + 0.8
    # The inputs lie between vss shields, so each sees the same neighbours and neither
    # couples more to the tail node than the other.
    c1 = Channel(y + tail.height + 0.85, ["clk", "sm", "vss:low", "inp", "inn", "vss:high"])
    centred(cell, tail, y, [("vss", DOWN), ("sm", UP), ("vss", DOWN)], ("clk", UP), bottom, c1, ledger, "xmt")

    # main pair, drains up; dummies straight down to the rail
    y = c1.top + 0.9
    c2 = Channel(y + pair.height + 0.6, ["fn", "fp"])
    mirrored(cell, pair, a, y, [("fn", UP), ("sm", DOWN)], ("inp", DOWN), c1, c2, ledger, ("xm1.left", "xm1.right"), swap=False)
    mirrored(cell, pair, b, y, [("fp", UP), ("sm", DOWN)], ("inn", DOWN), c1, c2, ledger, ("xm2.left", "xm2.right"), swap=False)
    mirrored(cell, pair, dummy, y, [("vss", DOWN), ("vss", DOWN)], ("vss", DOWN), bottom, bottom, ledger,
             ("dummy.main.left", "dummy.main.right"), swap=False, pads=[-0.4])

    # auxiliary pair, its mirror image in y
    y = c2.top + 0.6
    c3 = Channel(y + pair.height + 0.85, ["vss:low", "thp", "thn", "vss:high", "sa", "clk"])
    mirrored(cell, pair, a, y, [("fn", DOWN), ("sa", UP)], ("thn", UP), c2, c3, ledger, ("xm1a.left", "xm1a.right"), swap=False)
    mirrored(cell, pair, b, y, [("fp", DOWN), ("sa", UP)], ("thp", UP), c2, c3, ledger, ("xm2a.left", "xm2a.right"), swap=False)
    dummy_y = y

    # auxiliary tail
    y = c3.top + 0.9
    middle = substrate_tie_rail(cell, "vss", y + tail.height + 0.8, half)
    rails.append(middle)
    centred(cell, tail, y, [("vss", UP), ("sa", DOWN), ("vss", UP)], ("clk", DOWN), c3, middle, ledger, "xmta")
    mirrored(cell, pair, dummy, dummy_y, [("vss", UP), ("vss", UP)], ("vss", UP), middle, middle, ledger,
             ("dummy.aux.left", "dummy.aux.right"), swap=False, pads=[-0.4])

    # shields onto the dummies' stubs
    for channel in (c1, c3):
        for x in (-dummy - 0.255, -dummy + 0.255, dummy - 0.255, dummy + 0.255):
            channel.tap(cell, "vss:low", x)
            channel.tap(cell, "vss:high", x)

    # fn/fp reset, in a well of its own under the latch
    low_vdd = ntap_rail(cell, devices, "vdd", middle.y1 + 1.2, -half, half)
    rails.append(low_vdd)
    reset_clk = Channel(low_vdd.y1 + 0.6, ["clk"], rails=[low_vdd])
    y = reset_clk.top + 0.9
    resetf = devices["resetf"]
    c4 = Channel(y + resetf.height + 0.6, ["fn", "fp"])
    centred(cell, resetf, y, [("fn", UP), ("fp", UP)], ("clk", DOWN), reset_clk, c4, ledger, "xmeqf", pads=[resetf.width / 2])
    mirrored(cell, resetf, 1.655, y, [("fn", UP), ("vdd", DOWN)], ("clk", DOWN), reset_clk, c4, ledger, ("xm9", "xm10"))
    box(cell, NWELL, -half, low_vdd.y0 - 0.3, half, y + resetf.height + 0.31)

    # latch nmos
    latchn, latchp, reset = devices["latchn"], devices["latchp"], devices["reset"]
    y = c4.top + 0.6
    c5 = Channel(y + latchn.height + 0.85, ["on", "op"])
    mirrored(cell, latchn, 1.4, y, [("fn", DOWN), ("on", UP), ("fn", DOWN)], ("op", UP), c4, c5, ledger, ("xm3", "xm4"))

    # latch pmos, on/op reset and equaliser
    y = c5.top + 0.9
    row_top = y + max(latchp.height, reset.height)
    c6 = Channel(row_top + 0.85, ["clk"])
    high_vdd = ntap_rail(cell, devices, "vdd", c6.top + 0.5, -half, half)
    c6.rails.append(high_vdd)
    rails.append(high_vdd)
    mirrored(cell, latchp, 1.4, y, [("vdd", UP), ("on", DOWN), ("vdd", UP)], ("op", DOWN), c5, high_vdd, ledger, ("xm5", "xm6"))
    mirrored(cell, reset, 3.2, y, [("vdd", UP), ("on", DOWN)], ("clk", UP), c5, c6, ledger, ("xm7", "xm8"))
    centred(cell, reset, y, [("on", DOWN), ("op", DOWN)], ("clk", UP), c5, c6, ledger, "xmeq", pads=[reset.width / 2])
    well_bottom = y - 0.31

    # SR stage: pmos row on the upper vdd rail, nmos row under the top vss rail, each column
    # an inverter whose pmos and nmos share the channel between them
    invp, invn, drivep, driven = devices["invp"], devices["invn"], devices["drivep"], devices["driven"]
    y = high_vdd.y1 + 0.5
    pmos_top = y + max(invp.height, drivep.height)
    # on/op see only the shield beside them, which the straps tie to vss
    c7 = Channel(pmos_top + 0.85, [("sbb", "rbb"), "sb", "q", "qb", "rb", "vss:shield", ("on", "op")])
    nmos_y = c7.top + 0.9
    top = substrate_tie_rail(cell, "vss", nmos_y + max(invn.height, driven.height) + 0.8, half)
    rails.append(top)
    columns = (
        ("keeper", 0.9, invp, invn, "qb", "qb", "q", ("xm19", "xm21"), ("xm20", "xm22")),
        ("driver", 2.865, drivep, driven, "sbb", "rb", "q", ("xm15", "xm17"), ("xm16", "xm18")),
        ("second", 4.83, invp, invn, "sb", "sb", "sbb", ("xm23", "xm25"), ("xm24", "xm26")),
        ("first", 6.54, invp, invn, "on", "on", "sb", ("xm11", "xm13"), ("xm12", "xm14")),
    )
    for _, centre, pmos, nmos, pgate, ngate, drain, pnames, nnames in columns:
        if pmos is drivep:
            pstripes = [("vdd", DOWN), (drain, UP), ("vdd", DOWN)]
            nstripes = [("vss", UP), (drain, DOWN), ("vss", UP)]
        else:
            pstripes = [("vdd", DOWN), (drain, UP)]
            nstripes = [("vss", UP), (drain, DOWN)]
        mirrored(cell, pmos, centre, y, pstripes, (pgate, UP), high_vdd, c7, ledger, pnames)
        mirrored(cell, nmos, centre, nmos_y, nstripes, (ngate, DOWN), c7, top, ledger, nnames)
    box(cell, NWELL, -half, well_bottom, half, pmos_top + 0.31)

    # fn/fp up to the latch, on/op up to the SR stage, q/qb out of the top
    for net, x in (("fn", -3.6), ("fp", 3.6)):
        riser(cell, net, x, c2, c4, ledger)
    for net, x in (("on", -4.0), ("op", 4.0)):
        riser(cell, net, x, c5, c7, ledger)
    for net, x in (("q", -1.755), ("qb", 1.755)):
        riser(cell, net, x, c7, top.y1, ledger)
        label(cell, METAL3, net, x, top.y1 - 0.2)

    # inputs and clock out of the bottom
    for net, x, channel in (("inp", -3.3, c1), ("inn", 3.3, c1), ("thn", -1.6, c3), ("thp", 1.6, c3)):
        riser(cell, net, x, bottom.y0, channel, ledger)
        label(cell, METAL3, net, x, bottom.y0 + 0.2)
    for channel in (c1, c3, reset_clk):
        channel.tap(cell, "clk", 0.0, top=3)
    riser(cell, "clk", 0.0, bottom.y0, c6, ledger)
    label(cell, METAL3, "clk", 0.0, bottom.y0 + 0.2)

    # supply straps at both edges, vss outside
    for net, x in (("vss", STRAPS["vss"]), ("vdd", STRAPS["vdd"])):
        for side in (-1, 1):
            box(cell, METAL3, side * x - 0.2, bottom.y0, side * x + 0.2, top.y1)
            for rail in rails:
                if rail.net == net:
                    via(cell, side * x, (rail.y0 + rail.y1) / 2, 1, 3)
        label(cell, METAL3, net, -x, top.y1 - 0.2)
    for side in (-1, 1):
        c7.tap(cell, "vss:shield", side * STRAPS["vss"], top=3)

    for channel in (c1, c2, c3, reset_clk, c4, c5, c6, c7):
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
