#!/usr/bin/env python3
"""Merge the parallel transistors of an extracted netlist into one device with m, and drop shorted dummies.

Every net keeps the junction area and perimeter that Magic gave it: the merge checks the
totals of each net in what it writes against those of the netlist it read, and writes
nothing and exits non-zero when any net differs, save the net of the dropped dummies.
"""

import argparse
import re
import sys
from pathlib import Path

AREAS = ("as", "ad", "ps", "pd")
# a device listed drain-for-source against its group gives its drain junction to the group's source
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# the totals of a net must agree to this fraction of the larger (a written figure keeps 9 digits)
TOLERANCE = 1e-6


def value(text):
    found = NUMBER.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise ValueError(f"not a number: {text}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("a continuation line with nothing to continue")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def transistor(line):
    """Name, drain, gate, source, bulk, model and parameters of an X line of a four-terminal kit device."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if len(nodes) != 5:
        raise ValueError(f"not a four-terminal device: {line}")
    pairs = {}
    for item in parameters:
        name, _, text = item.partition("=")
        pairs[name.lower()] = text
    return words[0], nodes[:4], nodes[4], pairs


def devices(text, models):
    """Each `models` device of the netlist as (subcircuit, name, (drain, gate, source, bulk), model, parameters)."""
    subcircuit = ""
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line with no name: {line}")
            subcircuit = words[1]
            continue
        if words[0].lower() == ".ends":
            subcircuit = ""
            continue
        if words[0][0] not in "xX" or not models & {word.lower() for word in words}:
            continue
        name, nodes, model, pairs = transistor(line)
        if model.lower() not in models:
            raise ValueError(f"not a four-terminal device: {line}")
        yield subcircuit, name, tuple(nodes), model, pairs


def shorted(nodes):
    return len(set(nodes)) == 1


def junction_totals(text, models):
    """Junction area (m2) and perimeter (m) on each (subcircuit, net), drains and sources of every device times its m."""
    totals = {}
    for subcircuit, _, (drain, _, source, _), _, pairs in devices(text, models):
        count = value(pairs.get("m", "1"))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            entry = totals.setdefault((subcircuit, net), [0.0, 0.0])
            entry[0] += value(pairs.get(area, "0")) * count
            entry[1] += value(pairs.get(perimeter, "0")) * count
    return totals


def dummy_totals(text, models):
    """Junction area and perimeter that the shorted dummies carry, on each (subcircuit, net)."""
    totals = {}
    for subcircuit, _, nodes, _, pairs in devices(text, models):
        if not shorted(nodes):
            continue
        count = value(pairs.get("m", "1"))
        entry = totals.setdefault((subcircuit, nodes[0]), [0.0, 0.0])
        entry[0] += (value(pairs.get("ad", "0")) + value(pairs.get("as", "0"))) * count
        entry[1] += (value(pairs.get("pd", "0")) + value(pairs.get("ps", "0"))) * count
    return totals


def compare(original, merged, models):
    """The nets whose junction totals in `merged` differ from those in `original`, as lines of text.

    A net that carries shorted dummies in `original` must keep its totals less the dummies'
    own, since the merge drops them; every other net must keep its totals exactly.
    """
    before = junction_totals(original, models)
    after = junction_totals(merged, models)
    dummies = dummy_totals(original, models)
    faults = []
    for key in sorted(set(before) | set(after)):
        want = list(before.get(key, [0.0, 0.0]))
        if key in dummies:
            want = [want[0] - dummies[key][0], want[1] - dummies[key][1]]
        got = after.get(key, [0.0, 0.0])
        for index, (what, unit, scale) in enumerate((("area", "um2", 1e12), ("perimeter", "um", 1e6))):
            if abs(got[index] - want[index]) > TOLERANCE * max(abs(got[index]), abs(want[index]), 1e-30):
                subcircuit, net = key
                faults.append(f"{subcircuit}.{net}: junction {what} {got[index] * scale:.6g} {unit} after the merge "
                              f"against {want[index] * scale:.6g} {unit} in the extraction"
                              + (" less its dummies" if key in dummies else ""))
    return faults


def merge(text, models):
    """The netlist with each group of parallel `models` devices as one device, and shorted dummies gone.

    Devices are parallel when they share model, gate, bulk, every other parameter but the
    junction areas and perimeters, and the same pair of source and drain nets in either order.
    A device listed with drain and source the other way round from the group's first device
    has its ad and as, and pd and ps, swapped before they are added, so that each junction
    stays on its own net. The merged device takes m, the group's count (times any m it had),
    and the mean junction areas and perimeters, so that its totals are the group's on each
    net. A device whose four terminals sit on one net carries no current and no charge, and
    is dropped.
    Returns the text and the counts (devices read, dropped, written).
    """
    lines = logical_lines(text)
    groups, order, out = {}, [], []
    read = dropped = 0
    subcircuit = ""
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            subcircuit = words[1] if words[0].lower() == ".subckt" and len(words) > 1 else ""
        if not words or words[0][0] not in "xX" or not models & {word.lower() for word in words}:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, pairs = transistor(line)
        if model.lower() not in models:
            raise ValueError(f"not a four-terminal device: {line}")
        read += 1
        if drain == gate == source == bulk:
            dropped += 1
            continue
        count = value(pairs.pop("m", "1"))
        areas = {key: value(pairs.pop(key, "0")) for key in AREAS}
        key = (model, subcircuit, gate, bulk, tuple(sorted((drain, source))), tuple(sorted(pairs.items())))
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "count": 0.0,
                           "areas": dict.fromkeys(AREAS, 0.0), "pairs": pairs}
            order.append(key)
            out.append(key)
        group = groups[key]
        reversed_ = drain != source and drain == group["nodes"][2]
        group["count"] += count
        for item in AREAS:
            group["areas"][SWAPPED[item] if reversed_ else item] += areas[item] * count

    text_lines = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            parameters = " ".join(f"{name}={text}" for name, text in group["pairs"].items())
            areas = " ".join(f"{name}={group['areas'][name] / group['count']:.9g}" for name in AREAS)
            text_lines.append(f"{group['name']} {' '.join(group['nodes'])} {item[0]} {areas} {parameters} m={group['count']:g}")
        else:
            text_lines.append(item)
    if subcircuit:
        raise ValueError(f"the netlist ends inside .subckt {subcircuit}, with no .ends")
    return "\n".join(text_lines) + "\n", (read, dropped, len(order))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--models", default="sg13_lv_nmos,sg13_lv_pmos")
    args = parser.parse_args(argv)
    models = {model.lower() for model in args.models.split(",")}
    # a stale output must not outlive a failed merge, since both configurations simulate it
    args.output.unlink(missing_ok=True)
    if not args.netlist.exists():
        raise SystemExit(f"merge_parallel: {args.netlist} was not written")
    original = args.netlist.read_text()
    try:
        text, (read, dropped, written) = merge(original, models)
        faults = compare(original, text, models)
    except ValueError as error:
        raise SystemExit(f"merge_parallel: {args.netlist}: {error}")
    if read == 0:
        raise SystemExit(f"merge_parallel: {args.netlist} holds no {args.models} device")
    if faults:
        raise SystemExit(f"merge_parallel: {args.netlist}: the merge moves junction area or perimeter between nets, "
                         f"nothing written:\n  " + "\n  ".join(faults))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* merged from {args.netlist.name} by tools/merge_parallel.py: {read} devices, "
                           f"{dropped} shorted dummies dropped, {written} written; junction totals of every net "
                           f"checked against the extraction\n" + text)
    print(f"{args.netlist.name}: {read} devices, {dropped} shorted dummies dropped, {written} written, "
          f"junction totals of every net as extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
