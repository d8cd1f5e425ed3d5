"""held_register against code_register: the same ld inverters and switch drivers, terminal for terminal."""

import re
from itertools import permutations
from pathlib import Path

import pytest

from model import measure

ROOT = Path(__file__).resolve().parent.parent
REGISTER = (ROOT / "spice/code_register.sp").read_text()
HELD = (ROOT / "spice/held_register.sp").read_text()
PORTS = ("s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 ld q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vdd vss").split()
KEPT = ("xm13", "xm14", "xm15", "xm16")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text, names):
    """A size such as 0.5u or {3*wn} with the parameters in `names`."""
    text = text.strip("{}'")
    for name, number in names.items():
        text = re.sub(rf"\b{name}\b", repr(number), text)
    text = re.sub(r"(\d+(?:\.\d+)?(?:e-?\d+)?)([fpnum])\b", lambda match: f"({match[1]}*{SCALE[match[2]]})", text)
    if not re.fullmatch(r"[\d.e+\-*/() ]+", text):
        raise ValueError(f"size {text!r} is not a plain expression")
    return round(eval(text), 15)


def device(card, nodes, names):
    """(model, d, g, s, b, w, l) of one transistor card, its nodes renamed through `nodes`."""
    tokens = card.split()
    terminals = [token for token in tokens[1:] if "=" not in token]
    if len(terminals) != 5 or not terminals[-1].startswith("sg13_lv_"):
        raise ValueError(f"not a transistor: {card}")
    sizes = dict(token.split("=", 1) for token in tokens if "=" in token)
    return (terminals[-1], *[nodes.get(node, node) for node in terminals[:4]],
            value(sizes["w"], names), value(sizes["l"], names), sizes.get("ng", "1"))


def expected_devices(text):
    """code_register's ld inverters and each bit's drivers, in held_register's pin names."""
    _, body = measure.subcircuit(measure.cards(text), "code_register")
    flop_ports, flop = measure.subcircuit(measure.cards(text), "code_register_flop")
    header = next(card for card in measure.cards(text) if card.startswith(".subckt code_register_flop"))
    defaults = {key: value(number, {}) for key, number in (token.split("=", 1) for token in header.split() if "=" in token)}
    found = []
    for card in body:
        tokens = card.split()
        if [token for token in tokens if "=" not in token][-1].startswith("sg13_lv_"):
            found.append(device(card, {}, {}))
            continue
        if "code_register_flop" not in tokens:
            continue
        pins = dict(zip(flop_ports, [token for token in tokens[1:] if "=" not in token][:-1]))
        names = dict(defaults)
        names.update({key: value(number, {}) for key, number in (token.split("=", 1) for token in tokens if "=" in token)})
        bit = pins["q"].removeprefix("q")
        rename = dict(pins, s=f"s{bit}", sb=f"sb{bit}")
        for inner in flop:
            if inner.split()[0] in KEPT:
                found.append(device(inner, rename, names))
    return sorted(found)


def held_devices(text):
    ports, body = measure.subcircuit(measure.cards(text), "held_register")
    assert ports == list(PORTS)
    return sorted(device(card, {}, {}) for card in body)


def matches(held, expected):
    """Equal once held_register's internal nets are renamed to code_register's (lb, lp)."""
    inner = lambda devices: sorted({node for entry in devices for node in entry[1:5]} - set(PORTS))
    theirs, ours = inner(expected), inner(held)
    if len(theirs) != len(ours):
        return False
    for order in permutations(theirs):
        rename = dict(zip(ours, order))
        renamed = sorted((entry[0], *[rename.get(node, node) for node in entry[1:5]], *entry[5:]) for entry in held)
        if renamed == expected:
            return True
    return False


def test_held_register_is_code_registers_own_drivers():
    expected = expected_devices(REGISTER)
    assert len(expected) == 4 + 6 * 4
    assert matches(held_devices(HELD), expected)


@pytest.mark.parametrize("old, new", [
    ("xm14_5 q5 sb5 vdd vdd sg13_lv_pmos w=6u", "xm14_5 q5 sb5 vdd vdd sg13_lv_pmos w=3u"),   # size
    ("xm13_0 q0 sb0 vss vss sg13_lv_nmos", "xm13_0 q0 s0 vss vss sg13_lv_nmos"),              # s for sb
    ("xm16_2 qb2 s2 vdd vdd", "xm16_2 q2 s2 vdd vdd"),                                       # q for qb
    ("xmi1 lb ld vss vss", "xmi1 lb lp vss vss"),                                            # ld
    ("xmi3 lp lb vss vss sg13_lv_nmos", "xmi3 lp lb vss vss sg13_lv_pmos"),                  # model
    ("xm15_4 qb4 s4 vss vss", "xm15_4 qb4 s4 vdd vss"),                                      # rail
])
def test_a_garbled_held_register_fails(old, new):
    assert old in HELD
    assert not matches(held_devices(HELD.replace(old, new, 1)), expected_devices(REGISTER))


def test_a_changed_code_register_fails_the_held_copy():
    changed = REGISTER.replace("xf5 c5 lp lb q5 qb5 vdd vss code_register_flop wn=2u", "xf5 c5 lp lb q5 qb5 vdd vss code_register_flop wn=1u")
    assert changed != REGISTER
    assert not matches(held_devices(HELD), expected_devices(changed))


def test_a_held_register_missing_a_device_fails():
    garbled = "\n".join(line for line in HELD.splitlines() if not line.startswith("xm16_3 "))
    assert not matches(held_devices(garbled), expected_devices(REGISTER))


def test_held_register_instance_ties_each_storage_node_to_its_code():
    card = measure.held_register("h2", 25, "ld").split()
    # 25 is bits 0, 3 and 4; sb is the complement
    assert card[1:7] == ["vdd", "vss", "vss", "vdd", "vdd", "vss"]
    assert card[7:13] == ["vss", "vdd", "vdd", "vss", "vss", "vdd"]
    assert card[13] == "ld" and card[14] == "h2_q0" and card[25] == "h2_qb5" and card[-3:] == ["vdd", "vss", "held_register"]
    assert len(card) == len(PORTS) + 2
