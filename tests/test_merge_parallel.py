"""Parallel devices of an extracted netlist merged into one, shorted dummies dropped, and every net's junctions kept."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools/merge_parallel.py"
spec = importlib.util.spec_from_file_location("merge_parallel", TOOL)
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# Drain and source junctions differ on every device, and parallel devices are listed both ways
# round, as Magic lists the fingers of one device.
NETLIST = """* block
.subckt block a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=0.5p ps=2u w=2u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=1.5p ps=6u w=2u l=1u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=1u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X4 a b g vss sg13_lv_nmos ad=1p pd=4u as=2p ps=9u w=2u l=1u pre_layout=0 m=2
X5 g b a vss sg13_lv_nmos ad=0.7p pd=3u as=0.2p ps=1u w=2u l=1u pre_layout=0
X6 a g vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.6p ps=3u w=2u l=1u pre_layout=0
X7 vss g a vss sg13_lv_nmos ad=0.9p pd=5u as=0.3p ps=1.5u w=2u l=1u pre_layout=0
C0 a vss 2e-15
.ends block
"""

# Every net's junction area (pm2) and perimeter (um), summed by hand over drains and sources
# times m. vss loses only the dummy X2's 1 pm2 and 4 um.
TOTALS = {
    "a": (1 + 1.5 + 1 + 2 * 1 + 0.2 + 0.4 + 0.3, 4 + 6 + 4 + 2 * 4 + 1 + 2 + 1.5),
    "b": (0.5 + 3 + 1, 2 + 8 + 4),
    "g": (2 * 2 + 0.7, 2 * 9 + 3),
    "vss": (0.6 + 0.9, 3 + 5),
}


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameter(line, name):
    return next(float(merge_parallel.value(item.split("=")[1])) for item in line.split() if item.startswith(f"{name}="))


def totals(text):
    """Junction area (pm2) and perimeter (um) of each net, read straight from the X lines."""
    found = {}
    for line in devices(text).values():
        drain, _, source = line.split()[1:4]
        count = parameter(line, "m") if " m=" in line else 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            entry = found.setdefault(net, [0.0, 0.0])
            entry[0] += parameter(line, area) * count * 1e12
            entry[1] += parameter(line, perimeter) * count * 1e6
    return found


def test_parallel_devices_merge_and_every_net_keeps_its_junctions():
    text, (read, dropped, written) = merge_parallel.merge(NETLIST, MODELS)
    assert (read, dropped, written) == (8, 1, 4)
    found = devices(text)
    assert set(found) == {"X0", "X3", "X4", "X6"}
    # X1 is X0 listed source for drain: its 3 pm2 drain junction joins X0's source on b
    assert parameter(found["X0"], "m") == 2
    assert parameter(found["X0"], "ad") == pytest.approx(1.25e-12) and parameter(found["X0"], "as") == pytest.approx(1.75e-12)
    assert parameter(found["X0"], "pd") == pytest.approx(5e-6) and parameter(found["X0"], "ps") == pytest.approx(5e-6)
    # another width stays apart; a device with m counts m times, and X5 joins X4 the other way round
    assert parameter(found["X3"], "m") == 1 and parameter(found["X3"], "w") == pytest.approx(4e-6)
    assert parameter(found["X4"], "m") == 3
    assert parameter(found["X4"], "ad") == pytest.approx((2 * 1 + 0.2) / 3 * 1e-12)
    assert parameter(found["X4"], "as") == pytest.approx((2 * 2 + 0.7) / 3 * 1e-12)
    # a source on vss, the dummies' net, with X7 listed the other way round
    assert parameter(found["X6"], "m") == 2
    assert parameter(found["X6"], "ad") == pytest.approx(0.35e-12) and parameter(found["X6"], "as") == pytest.approx(0.75e-12)
    merged = totals(text)
    assert set(merged) == set(TOTALS)
    for net, (area, perimeter) in TOTALS.items():
        assert merged[net][0] == pytest.approx(area), net
        assert merged[net][1] == pytest.approx(perimeter), net
    # against the input's own totals, every net but the dummies' is unchanged
    extracted = totals(NETLIST)
    for net in ("a", "b", "g"):
        assert merged[net] == pytest.approx(extracted[net]), net
    assert merged["vss"] == pytest.approx([extracted["vss"][0] - 1, extracted["vss"][1] - 4])
    assert merge_parallel.compare(NETLIST, text, MODELS) == []
    assert "C0 a vss 2e-15" in text and ".subckt block a b g vss" in text and text.rstrip().endswith(".ends block")


def test_a_gate_on_another_net_is_not_parallel():
    netlist = NETLIST.replace("X1 b g a vss", "X1 b a g vss")
    text, (read, dropped, written) = merge_parallel.merge(netlist, MODELS)
    assert (read, dropped, written) == (8, 1, 5)
    assert merge_parallel.compare(netlist, text, MODELS) == []


def test_garbled_lines_are_refused():
    with pytest.raises(ValueError):
        merge_parallel.merge(NETLIST.replace("as=0.5p", "as=half"), MODELS)
    with pytest.raises(ValueError):
        merge_parallel.merge(NETLIST.replace("X0 a g b vss sg13_lv_nmos", "X0 a g vss sg13_lv_nmos"), MODELS)
    with pytest.raises(ValueError):
        merge_parallel.merge("+ orphan\n" + NETLIST, MODELS)


def run(netlist, output):
    return subprocess.run([sys.executable, str(TOOL), str(netlist), str(output)], capture_output=True, text=True)


def test_the_tool_writes_a_checked_merge(tmp_path):
    (tmp_path / "block.spice").write_text(NETLIST)
    result = run(tmp_path / "block.spice", tmp_path / "merged.spice")
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "merged.spice").read_text()
    assert "8 devices, 1 shorted dummies dropped, 4 written" in written
    assert totals(written)["b"] == pytest.approx(TOTALS["b"])


@pytest.mark.parametrize("case", ["missing", "empty", "garbled number", "truncated device", "no devices"])
def test_a_missing_or_garbled_extraction_fails_and_leaves_no_output(tmp_path, case):
    netlist = tmp_path / "block.spice"
    output = tmp_path / "merged.spice"
    output.write_text("* a stale merge from an earlier run\n")
    if case == "empty":
        netlist.write_text("")
    elif case == "garbled number":
        netlist.write_text(NETLIST.replace("as=0.5p", "as=0.5q"))
    elif case == "truncated device":
        netlist.write_text(NETLIST.split("X4 a b g")[0] + "X4 a b\n")
    elif case == "no devices":
        netlist.write_text("* block\n.subckt block a vss\nC0 a vss 1f\n.ends block\n")
    result = run(netlist, output)
    assert result.returncode != 0
    assert "merge_parallel:" in result.stderr
    assert not output.exists()


def test_a_merge_that_moves_junctions_between_nets_fails(tmp_path, monkeypatch, capsys):
    # the fault of review R17: a reversed device's drain area added to the group's drain
    monkeypatch.setattr(merge_parallel, "SWAPPED", {name: name for name in merge_parallel.AREAS})
    text, _ = merge_parallel.merge(NETLIST, MODELS)
    faults = merge_parallel.compare(NETLIST, text, MODELS)
    assert faults and all(fault.startswith(("block.a:", "block.b:", "block.g:", "block.vss:")) for fault in faults)
    assert any(fault.startswith("block.b: junction area") for fault in faults)
    netlist = tmp_path / "block.spice"
    output = tmp_path / "merged.spice"
    netlist.write_text(NETLIST)
    output.write_text("* a stale merge from an earlier run\n")
    with pytest.raises(SystemExit) as failure:
        merge_parallel.main([str(netlist), str(output)])
    assert "moves junction area or perimeter between nets" in str(failure.value.code)
    assert not output.exists()


def test_a_tampered_merge_is_caught_on_any_net_but_the_dummies():
    text, _ = merge_parallel.merge(NETLIST, MODELS)
    line = devices(text)["X3"]
    assert merge_parallel.compare(NETLIST, text.replace(line, line.replace("as=1e-12", "as=1.1e-12")), MODELS) \
        == ["block.b: junction area 4.6 um2 after the merge against 4.5 um2 in the extraction"]
    # the dummies' net must keep its totals less the dummies' own, not more
    line = devices(text)["X6"]
    faults = merge_parallel.compare(NETLIST, text.replace(line, line.replace("as=7.5e-13", "as=1.25e-12")), MODELS)
    assert faults == ["block.vss: junction area 2.5 um2 after the merge against 1.5 um2 in the extraction less its dummies"]
