"""Placement, symmetry and matched wiring of the drawn slicer, on stand-in devices of the kit's shape."""

import re
from pathlib import Path

import gdstk
import pytest

from layout import slicer
from layout.summing_node import Device

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005
PORTS = {"inp", "inn", "thp", "thn", "clk", "q", "qb", "vdd", "vss"}


def stand_in(name, fingers, width):
    """A device cell with the kit PCell's stripes, gates and active (0.51 um finger pitch)."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (0.81 + 0.51 * (fingers - 1), width), layer=1))
    for index in range(fingers + 1):
        cell.add(gdstk.rectangle((0.07 + 0.51 * index, 0), (0.23 + 0.51 * index, width), layer=8))
    for index in range(fingers):
        cell.add(gdstk.rectangle((0.34 + 0.51 * index, -0.18), (0.47 + 0.51 * index, width + 0.18), layer=5))
    return Device(cell)


def micrometres(text):
    return float(text.rstrip("u"))


@pytest.fixture(scope="module")
def drawn():
    devices = {}
    for name, (kind, parameters) in slicer.DEVICES.items():
        if kind == "ntap1":
            cell = gdstk.Cell(name)
            cell.add(gdstk.rectangle((0, 0), (1, 1), layer=1), gdstk.rectangle((0.08, 0.08), (0.92, 0.92), layer=8))
            devices[name] = Device(cell)
        else:
            fingers = int(parameters["ng"])
            devices[name] = stand_in(name, fingers, micrometres(parameters["w"]) / fingers)
    cell, ledger = slicer.draw(devices)
    return cell, ledger


def schematic():
    """Each transistor of the slicer schematic as name: (model, drain, gate, source, w in um)."""
    found = {}
    for line in (ROOT / "spice" / "slicer.sp").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("xm"):
            w = re.search(r"\bw=([\d.]+)u", line).group(1)
            found[words[0].lower()] = (words[5], words[1], words[2], words[3], float(w))
    return found


def test_every_schematic_device_is_drawn_at_its_width(drawn):
    _, ledger = drawn
    widths = {}
    for name, device in ledger.devices.items():
        if name.startswith("dummy"):
            continue
        base = name.split(".")[0]
        widths[base] = widths.get(base, 0.0) + device.height * len(device.gates)
    expected = schematic()
    assert len(expected) == 32
    assert set(widths) == set(expected)
    for name, (_, _, _, _, w) in expected.items():
        assert widths[name] == pytest.approx(w, abs=1e-9), name


def test_mirrored_devices_sit_symmetric_about_the_axis(drawn):
    _, ledger = drawn
    assert len(ledger.mirrors) == 18
    for left, right in ledger.mirrors:
        (xl, yl), (xr, yr) = ledger.centres[left], ledger.centres[right]
        assert xl < 0 < xr
        assert abs(xl + xr) < GRID and abs(yl - yr) < GRID
    assert ("xmt", "xmta") in ledger.mirrors
    for name in ("xmeq", "xmeqf"):
        assert abs(ledger.centres[name][0]) < GRID


def test_pairs_are_common_centroid_with_dummies_at_the_ends(drawn):
    _, ledger = drawn
    names = ("xm1", "xm2", "xm1a", "xm2a", "dummy")
    row = {name: ledger.centres[name] for name in ledger.centres if name.split(".")[0] in names}
    assert len(row) == 10
    assert len({y for _, y in row.values()}) == 1
    order = [name.split(".")[0] for name, _ in sorted(row.items(), key=lambda item: item[1][0])]
    assert order[0] == order[-1] == "dummy"
    for first, second in (("xm1", "xm2"), ("xm1a", "xm2a")):
        # A B B A, each device and its twin mirrored about the axis
        pair = [name for name in order if name in (first, second)]
        assert len(pair) == 4 and pair[0] == pair[3] != pair[1] == pair[2]
        for device in (first, second):
            assert abs(ledger.centres[f"{device}.left"][0] + ledger.centres[f"{device}.right"][0]) < GRID


def test_front_end_layers_are_mirror_images(drawn):
    cell, _ = drawn
    flat = cell.copy("flat").flatten()
    for layer in (1, 5, 6):
        shapes = [polygon for polygon in flat.polygons if polygon.layer == layer]
        images = [polygon.copy().mirror((0, 0), (0, 1)) for polygon in shapes]
        difference = gdstk.boolean(shapes, images, "xor", precision=1e-4)
        assert sum(polygon.area() for polygon in difference) < 1e-6, f"layer {layer}"


def test_matched_nets_have_equal_drawn_length(drawn):
    _, ledger = drawn
    for first, second in slicer.MATCHED:
        assert ledger.length[first] > 5.0
        assert ledger.length[first] == pytest.approx(ledger.length[second], abs=1e-6), (first, second)


def test_ports_are_labelled_on_metal_in_the_top_cell(drawn):
    cell, _ = drawn
    labels = {label.text for label in cell.labels}
    assert labels == PORTS
    assert {label.layer for label in cell.labels} <= {8, 10, 30}


def test_inputs_leave_at_the_bottom_and_outputs_at_the_top(drawn):
    cell, _ = drawn
    (_, bottom), (_, top) = cell.bounding_box()
    where = {label.text: label.origin[1] for label in cell.labels}
    for net in ("inp", "inn", "thp", "thn", "clk"):
        assert where[net] - bottom < 1.0
    for net in ("q", "qb"):
        assert top - where[net] < 1.0


def test_helpers_refuse_garbled_input(drawn):
    cell = gdstk.Cell("scratch")
    ledger = slicer.Ledger()
    channel = slicer.Channel(0.0, ["fn", "fp"])
    rail = slicer.Rail("vss", -2.0, -1.4)
    device = stand_in("one", 1, 1.0)
    with pytest.raises(ValueError):
        channel.tap(cell, "on", 0.0)
    with pytest.raises(ValueError):
        rail.tap(cell, "vdd", 0.0)
    with pytest.raises(ValueError):
        slicer.finger(cell, device, 0.0, 2.0, [("fn", slicer.DOWN)], ("clk", slicer.DOWN), channel, rail, ledger)
    with pytest.raises(ValueError):
        slicer.finger(cell, device, 0.0, 2.0, [("fn", 0), ("fp", slicer.DOWN)], ("clk", slicer.UP), channel, rail, ledger)
    with pytest.raises(ValueError):
        # both stripes leave the way the gate does, so its contact has no room
        slicer.finger(cell, device, 0.0, 2.0, [("fn", slicer.DOWN), ("fp", slicer.DOWN)], ("fn", slicer.DOWN), channel, rail, ledger)
    ledger.place("xm1", device, 0.0, 0.0)
    with pytest.raises(ValueError):
        ledger.place("xm1", device, 1.0, 0.0)
    unused = slicer.Channel(0.0, ["fn", "fp", "on"])
    unused.tap(cell, "fn", 0.0)
    unused.tap(cell, "fp", 1.0)
    with pytest.raises(ValueError):
        unused.draw(cell, ledger)


def test_matched_wire_runs_to_its_mates_track():
    cell = gdstk.Cell("scratch")
    channel = slicer.Channel(1.0, ["fn", "fp", "clk"])
    assert channel.tap(cell, "fn", 0.0, reach=slicer.UP) == pytest.approx(1.6)
    assert channel.tap(cell, "fp", 1.0, reach=slicer.DOWN) == pytest.approx(1.0)
    assert channel.tap(cell, "clk", 2.0, reach=slicer.DOWN) == pytest.approx(2.2)
    assert channel.tap(cell, "fp", 3.0) == pytest.approx(1.6)


def test_on_and_op_swap_tracks_at_the_axis():
    cell = gdstk.Cell("scratch")
    channel = slicer.Twist(1.0, 0.9)
    assert channel.tap(cell, "on", -2.0) == pytest.approx(1.0)
    assert channel.tap(cell, "on", 2.0) == pytest.approx(1.9)
    assert channel.tap(cell, "op", -2.0) == pytest.approx(1.9)
    assert channel.tap(cell, "op", 2.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        channel.tap(cell, "fn", 2.0)
