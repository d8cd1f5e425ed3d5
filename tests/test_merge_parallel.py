"""Parallel devices of an extracted netlist merged into one, and shorted dummies dropped."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_parallel", ROOT / "tools/merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

NETLIST = """* block
.subckt block a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=0.5p ps=2u w=2u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=1.5p ps=6u w=2u l=1u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=1u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X4 a b g vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0 m=2
X5 a b g vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
C0 a vss 2e-15
.ends block
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameter(line, name):
    return next(float(merge_parallel.value(item.split("=")[1])) for item in line.split() if item.startswith(f"{name}="))


def test_parallel_devices_merge_with_their_totals_and_dummies_go():
    text, (read, dropped, written) = merge_parallel.merge(NETLIST, MODELS)
    assert (read, dropped, written) == (6, 1, 3)
    found = devices(text)
    assert set(found) == {"X0", "X3", "X4"}
    # X0 and X1 swap source and drain, and merge with the mean of their junctions
    assert parameter(found["X0"], "m") == 2
    assert parameter(found["X0"], "as") == pytest.approx(1e-12) and parameter(found["X0"], "pd") == pytest.approx(6e-6)
    # another width stays apart; a device with m counts m times
    assert parameter(found["X3"], "m") == 1 and parameter(found["X3"], "w") == pytest.approx(4e-6)
    assert parameter(found["X4"], "m") == 3
    assert "C0 a vss 2e-15" in text and ".subckt block a b g vss" in text and text.rstrip().endswith(".ends block")


def test_a_gate_on_another_net_is_not_parallel():
    netlist = NETLIST.replace("X1 b g a vss", "X1 b a g vss")
    _, (read, dropped, written) = merge_parallel.merge(netlist, MODELS)
    assert (read, dropped, written) == (6, 1, 4)


def test_garbled_lines_are_refused():
    with pytest.raises(ValueError):
        merge_parallel.merge(NETLIST.replace("as=0.5p", "as=half"), MODELS)
    with pytest.raises(ValueError):
        merge_parallel.merge(NETLIST.replace("X0 a g b vss sg13_lv_nmos", "X0 a g vss sg13_lv_nmos"), MODELS)
    with pytest.raises(ValueError):
        merge_parallel.merge("+ orphan\n" + NETLIST, MODELS)
