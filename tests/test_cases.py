"""Test inputs in tests/cases/ are what the project's own code writes today."""

from pathlib import Path

import numpy as np
import pytest

from model import channel, spice_channel

CASES = Path(__file__).resolve().parent / "cases"
UI = 500e-12


@pytest.mark.parametrize("name", sorted(channel.VARIANT_LOSS_DB))
def test_channel_case_names_its_generator(name):
    text = (CASES / f"channel_{name}.sp").read_text()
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


@pytest.fixture(scope="module")
def short_fit():
    short = channel.variant("short")
    return spice_channel.subcircuit(short, spice_channel.fit_ladder(short), rx_cap=False)


def test_a_wrong_channel_misses_the_case(tmp_path, short_fit):
    nominal = channel.nominal()
    time, committed = spice_channel.spice_pulse(nominal, UI, tmp_path / "case", netlist=(CASES / "channel_nominal.sp").read_text())
    other_time, shorter = spice_channel.spice_pulse(nominal, UI, tmp_path / "other", netlist=short_fit)
    assert np.max(np.abs(committed - np.interp(time, other_time, shorter))) > 0.005 * committed.max()


def test_short_case_matches_a_fresh_fit(tmp_path, short_fit):
    short = channel.variant("short")
    time, committed = spice_channel.spice_pulse(short, UI, tmp_path / "case", netlist=(CASES / "channel_short.sp").read_text())
    fresh_time, refit = spice_channel.spice_pulse(short, UI, tmp_path / "fresh", netlist=short_fit)
    assert committed.max() > 0.5
    assert np.max(np.abs(committed - np.interp(time, fresh_time, refit))) < 0.005 * committed.max()


def test_long_case_matches_a_fresh_fit(tmp_path):
    long = channel.variant("long")
    fresh = spice_channel.subcircuit(long, spice_channel.fit_ladder(long), rx_cap=False)
    time, committed = spice_channel.spice_pulse(long, UI, tmp_path / "case", netlist=(CASES / "channel_long.sp").read_text())
    fresh_time, refit = spice_channel.spice_pulse(long, UI, tmp_path / "fresh", netlist=fresh)
    assert 0.05 < committed.max() < 0.3
    assert np.max(np.abs(committed - np.interp(time, fresh_time, refit))) < 0.005 * committed.max()


def test_benches_take_the_committed_channel(tmp_path):
    channel.copy_nominal_spice(tmp_path / "lane" / "channel.sp")
    assert (tmp_path / "lane" / "channel.sp").read_text() == (CASES / "channel_nominal.sp").read_text()
    for name in channel.VARIANT_LOSS_DB:
        channel.copy_spice(tmp_path / name / "channel.sp", name)
        text = (tmp_path / name / "channel.sp").read_text()
        assert text == (CASES / f"channel_{name}.sp").read_text()
        assert f"{channel.VARIANT_LOSS_DB[name]:.2f} dB at 1 GHz" in text
    with pytest.raises(ValueError):
        channel.copy_spice(tmp_path / "other" / "channel.sp", "medium")
