#!/usr/bin/env python3
"""Merge the parallel transistors of an extracted netlist into one device with m, and drop shorted dummies."""

import argparse
import re
import sys
from pathlib import Path

AREAS = ("as", "ad", "ps", "pd")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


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


def merge(text, models):
    """The netlist with each group of parallel `models` devices as one device, and shorted dummies gone.

    Devices are parallel when they share model, gate, bulk, every other parameter but the
    junction areas and perimeters, and the same pair of source and drain nets in either order.
    The merged device takes m, the group's count (times any m it had), and the mean junction
    areas and perimeters, so that its totals are the group's. A device whose four terminals
    sit on one net carries no current and no charge, and is dropped.
    Returns the text and the counts (devices read, dropped, written).
    """
    lines = logical_lines(text)
    groups, order, out = {}, [], []
    read = dropped = 0
    for line in lines:
        words = line.split()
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
        key = (model, gate, bulk, tuple(sorted((drain, source))), tuple(sorted(pairs.items())))
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "count": 0.0,
                           "areas": dict.fromkeys(AREAS, 0.0), "pairs": pairs}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += count
        for item in AREAS:
            group["areas"][item] += areas[item] * count

    text_lines = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            parameters = " ".join(f"{name}={text}" for name, text in group["pairs"].items())
            areas = " ".join(f"{name}={group['areas'][name] / group['count']:.6g}" for name in AREAS)
            text_lines.append(f"{group['name']} {' '.join(group['nodes'])} {item[0]} {areas} {parameters} m={group['count']:g}")
        else:
            text_lines.append(item)
    return "\n".join(text_lines) + "\n", (read, dropped, len(order))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--models", default="sg13_lv_nmos,sg13_lv_pmos")
    args = parser.parse_args()
    if not args.netlist.exists():
        raise SystemExit(f"{args.netlist} was not written")
    text, (read, dropped, written) = merge(args.netlist.read_text(), {model.lower() for model in args.models.split(",")})
    if read == 0:
        raise SystemExit(f"{args.netlist} holds no {args.models} device")
    args.output.write_text(f"* merged from {args.netlist.name} by tools/merge_parallel.py: {read} devices, "
                           f"{dropped} shorted dummies dropped, {written} written\n" + text)
    print(f"{args.netlist.name}: {read} devices, {dropped} shorted dummies dropped, {written} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
