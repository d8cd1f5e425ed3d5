"""Test inputs in tests/cases/ are what the project's own code writes today."""

from pathlib import Path

import numpy as np

from model import channel, spice_channel

CASES = Path(__file__).resolve().parent / "cases"
UI = 500e-12


def test_channel_case_names_its_generator():
    text = (CASES / "channel_nominal.sp").read_text()
    assert "written by model/spice_channel.py" in text
    assert ".subckt channel txp txn rxp rxn" in text


# The ladder comes from a least-squares fit whose path follows the machine's floating-point
# kernels, so a fit made on another host differs in its digits (20% in single elements)
# while its response stays the same. The case is therefore held to a fresh fit by its pulse.
def test_channel_case_matches_a_fresh_fit(tmp_path):
    trace = channel.nominal()
    fresh = spice_channel.subcircuit(trace, spice_channel.fit_ladder(trace), rx_cap=False)
    time, committed = spice_channel.spice_pulse(trace, UI, tmp_path / "case", netlist=(CASES / "channel_nominal.sp").read_text())
    fresh_time, refit = spice_channel.spice_pulse(trace, UI, tmp_path / "fresh", netlist=fresh)
    cursor = committed.max()
    assert cursor > 0.3
    assert np.max(np.abs(committed - np.interp(time, fresh_time, refit))) < 0.005 * cursor


def test_a_wrong_channel_misses_the_case(tmp_path):
    nominal = channel.nominal()
    short = channel.variant("short")
    other = spice_channel.subcircuit(short, spice_channel.fit_ladder(short), rx_cap=False)
    time, committed = spice_channel.spice_pulse(nominal, UI, tmp_path / "case", netlist=(CASES / "channel_nominal.sp").read_text())
    other_time, shorter = spice_channel.spice_pulse(nominal, UI, tmp_path / "other", netlist=other)
    assert np.max(np.abs(committed - np.interp(time, other_time, shorter))) > 0.005 * committed.max()


def test_benches_take_the_committed_channel(tmp_path):
    channel.copy_nominal_spice(tmp_path / "lane" / "channel.sp")
    assert (tmp_path / "lane" / "channel.sp").read_text() == (CASES / "channel_nominal.sp").read_text()
