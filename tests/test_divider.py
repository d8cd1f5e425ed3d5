"""The divider's load clocks: gated clocks whose enables move only while their clock is low."""

from pathlib import Path

import pytest

from model import measure

ROOT = Path(__file__).resolve().parent.parent
DIVIDER = (ROOT / "spice/divider.sp").read_text()
RAILS = {"vdd", "vss"}
CLOCKS = {"cka", "ckab", "ckb", "ckbb"}


def netlist(text):
    """Transistors as (drain, gate, source) and the clock pin of every latch output."""
    _, body = measure.subcircuit(measure.cards(text), "divider")
    transistors, latches = [], {}
    for card in body:
        words = [word for word in card.split() if "=" not in word]
        if words[-1] == "dlatch":
            _, clock, _, q, qb = words[1:6]
            latches[q] = latches[qb] = clock
        elif words[-1].startswith("sg13_lv_"):
            transistors.append(tuple(words[1:4]))
    return transistors, latches


def inputs(net, transistors):
    """Gate nets of the devices that join net to a rail, through series stacks."""
    found, seen, todo = set(), set(), [net]
    while todo:
        node = todo.pop()
        if node in seen:
            continue
        seen.add(node)
        for drain, gate, source in transistors:
            if node in (drain, source):
                found.add(gate)
                other = source if node == drain else drain
                if other not in RAILS:
                    todo.append(other)
    return found


def enables(text, load, clock):
    """Clock pins of the latches that enable the gate passing clock to load."""
    transistors, latches = netlist(text)
    drivers = inputs(load, transistors)
    if len(drivers) != 1:
        raise ValueError(f"{load} is not driven by one inverter: {sorted(drivers)}")
    gate_inputs = inputs(drivers.pop(), transistors)
    if clock not in gate_inputs:
        raise ValueError(f"{load} is not gated from {clock}: {sorted(gate_inputs)}")

    found, seen, todo = {}, set(), list(gate_inputs - {clock})
    while todo:
        net = todo.pop()
        if net in seen:
            continue
        seen.add(net)
        if net in latches:
            found[net] = latches[net]
            continue
        more = inputs(net, transistors)
        if not more or more & CLOCKS:
            raise ValueError(f"enable net {net} of {load} is not static logic of latch outputs")
        todo.extend(more)
    if not found:
        raise ValueError(f"{load} has no latch in its enable")
    return found


@pytest.mark.parametrize("load, clock, low", [("lda", "cka", "ckab"), ("ldb", "ckb", "ckbb")])
def test_load_enables_come_from_latches_open_while_the_clock_is_low(load, clock, low):
    found = enables(DIVIDER, load, clock)
    assert set(found.values()) == {low}, found


# A gate whose enable latch is open while cka is high, and the former retimed load
SAME_PHASE = """.subckt divider cka ckab lda vdd vss
xbad next cka ckab enable enableb vdd vss dlatch
xn1 gate cka stack vss sg13_lv_nmos w=3u l=0.13u
xn2 stack enable vss vss sg13_lv_nmos w=3u l=0.13u
xp1 gate cka vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 gate enable vdd vdd sg13_lv_pmos w=2u l=0.13u
xp3 lda gate vdd vdd sg13_lv_pmos w=8u l=0.13u
xn3 lda gate vss vss sg13_lv_nmos w=4u l=0.13u
.ends
"""
RETIMED = """.subckt divider cka ckab lda vdd vss
xslave next cka ckab load loadb vdd vss dlatch
xp1 drive load vdd vdd sg13_lv_pmos w=3u l=0.13u
xn1 drive load vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2 lda drive vdd vdd sg13_lv_pmos w=8u l=0.13u
xn2 lda drive vss vss sg13_lv_nmos w=4u l=0.13u
.ends
"""


def test_an_enable_open_while_the_clock_is_high_is_seen():
    assert enables(SAME_PHASE, "lda", "cka") == {"enable": "cka"}


def test_a_retimed_load_or_a_missing_load_fails():
    with pytest.raises(ValueError, match="not gated from cka"):
        enables(RETIMED, "lda", "cka")
    with pytest.raises(ValueError, match="not driven by one inverter"):
        enables(RETIMED, "ldc", "cka")
