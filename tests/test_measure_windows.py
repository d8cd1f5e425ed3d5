"""Known-answer tests of the shortened front-end record and the DC DAC read."""

import numpy as np
import pytest

from model import measure, spice
from model.spice import Corner

VDD = 1.2


def settling_step(time, step_time, span, tau):
    after = np.clip(time - step_time, 0, None)
    return np.where(time > step_time, span * (1 - np.exp(-after / tau)), 0.0)


def test_held_record_keeps_the_last_value_past_its_end():
    time = np.arange(8e-9, 14e-9, 10e-12)
    values = settling_step(time, 9e-9, 0.2, 0.3e-9)
    grid = measure.held(time, values, 8e-9)
    assert len(grid) == measure.STEP_COUNT
    assert grid[-1] == pytest.approx(values[-1])
    assert grid[500] == pytest.approx(np.interp(9e-9, time, values))


def test_held_record_refuses_a_late_start():
    time = np.arange(8.5e-9, 14e-9, 10e-12)
    with pytest.raises(spice.SimulationError):
        measure.held(time, np.zeros_like(time), 8e-9)


def test_settled_check_passes_a_fast_step_and_fails_a_slow_one():
    time = np.arange(8e-9, 14e-9, 10e-12)
    measure.settled_check(time, settling_step(time, 9e-9, -0.2, 0.3e-9), 9e-9)
    with pytest.raises(spice.SimulationError):
        measure.settled_check(time, settling_step(time, 9e-9, 0.2, 3e-9), 9e-9)
    with pytest.raises(spice.SimulationError):
        measure.settled_check(time, np.zeros_like(time), 9e-9)


def test_dc_weights_take_the_measured_span_and_sign():
    h2 = np.linspace(-0.09, 0.09, 64)
    assert measure.dc_weights(h2, 0.12)[-1] == pytest.approx(0.06)
    assert measure.dc_weights(h2, 0.18)[0] == pytest.approx(-0.09)
    swapped = measure.dc_weights(h2, -0.18)
    assert swapped[0] == pytest.approx(0.09) and swapped[-1] == pytest.approx(-0.09)


def test_dc_weights_refuse_a_dead_or_garbled_span():
    h2 = np.linspace(-0.09, 0.09, 64)
    for span in (0.0, 0.01, 1.0, np.nan):
        with pytest.raises(spice.SimulationError):
            measure.dc_weights(h2, span)
    with pytest.raises(spice.SimulationError):
        measure.dc_weights(np.zeros(64), 0.18)


class SlotRun:
    """Slicer edges 80 ps after each bench edge and a summer level that steps once per code slot."""

    def __init__(self, schedule, levels):
        self.schedule, self.levels = schedule, levels

    def edge(self, bench_edge):
        return bench_edge + 80e-12

    def level(self, instants):
        slots = np.floor((np.asarray(instants) - self.schedule.start - 0.4e-9) / (2 * measure.HALF_RATE)).astype(int)
        return np.array([self.levels.get(slot, 0.0) for slot in slots])


def test_dc_span_reads_the_two_dc_slots_in_order():
    taps = measure.Schedule("taps")
    first = len(taps.tap_codes)
    assert measure.dc_span(SlotRun(taps, {first: -0.07, first + 1: 0.11}), taps, 20e-12) == pytest.approx(0.18)
    assert measure.dc_span(SlotRun(taps, {first: 0.11, first + 1: -0.07}), taps, 20e-12) == pytest.approx(-0.18)
    with pytest.raises(ValueError):
        measure.dc_span(SlotRun(taps, {}), measure.Schedule("short"), 20e-12)


def pwl_steps(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_taps_deck_steps_the_dc_code_after_h2_and_before_the_sweep(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    taps = measure.Schedule("taps")
    deck, _ = measure.summing_deck(corner, taps, measure.QUIET_CODES, 0.3, 0.06, 0.9)
    first = taps.start + len(taps.tap_codes) * 2 * measure.HALF_RATE
    times, volts = pwl_steps(deck, "vdc_5")
    assert volts[0] == VDD and volts[-1] == VDD
    assert np.all(times[volts < VDD / 2] > first - 1e-9) and np.all(times < taps.phase_start)
    times, volts = pwl_steps(deck, "vdc_0")
    assert volts[0] == 0 and VDD in volts and volts[-1] == 0
    for kind in ("fine", "rising", "falling", "short"):
        deck, _ = measure.summing_deck(corner, measure.Schedule(kind), dict(measure.QUIET_CODES, dc=27), 0.3, 0.06, 0.9)
        assert "vdc_5" not in deck and "xdc_register" not in deck
        assert "\nxdc_code dc_q0 dc_q1 dc_q2 dc_q3 dc_q4 dc_q5 dc_qb0 " in deck and " held_code value=27\n" in deck


def test_only_the_stepped_codes_go_through_registers(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    codes = {"h2": 5, "h3": 60, "h4": 3, "dc": 27, "lev": 9}
    registers = {"taps": {"h2", "dc"}, "short": {"h2"}, "fine": set(), "rising": set(), "falling": set()}
    for kind, expected in registers.items():
        schedule = measure.Schedule(kind)
        deck, _ = measure.summing_deck(corner, schedule, codes, 0.3, 0.06, 0.9)
        found = {tap for tap in measure.TAP_NAMES if f"\nx{tap}_register " in deck}
        assert found == expected, kind
        held = {tap for tap in measure.TAP_NAMES if f"\nx{tap}_code " in deck}
        assert held == set(measure.TAP_NAMES) - expected, kind
        assert f"xh3_code h3_q0" in deck and "held_code value=60\n" in deck
        assert f" held_code value={schedule.level_code}\n" in deck
        assert ("vload ld_source" in deck) == bool(expected), kind
        if "h2" not in expected:
            assert "xh2_code h2_q0 h2_q1 h2_q2 h2_q3 h2_q4 h2_q5 h2_qb0 h2_qb1 h2_qb2 h2_qb3 h2_qb4 h2_qb5 vss held_code value=32\n" in deck
        started = {line.split("(")[1].split("_q")[0] for line in deck.split() if line.startswith("v(") and "_q" in line}
        assert started == expected, kind


def test_block_comparison_reads_the_largest_change_in_band():
    import importlib.util
    spec = importlib.util.spec_from_file_location("compare_blocks", measure.spice.ROOT / "tools/compare_blocks.py")
    compare = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(compare)
    freq = np.array([0.0, 10e9, 30e9])
    assert compare.change([1.0, 2.0, 4.0], [1.0, 2.1, 9.0], freq) == pytest.approx(0.05)
    assert compare.change([1.0, 2.0, 4.0], [1.0, 2.1, 9.0]) == pytest.approx(1.25)
    assert compare.change(-0.002, -0.001) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        compare.change([1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        compare.change([1.0, 2.0], [1.0, np.nan])


def test_threshold_decks_are_no_longer_than_the_taps_deck_and_settle_at_their_first_level(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    taps = measure.Schedule("taps")
    for kind in ("fine", "rising", "falling"):
        assert measure.Schedule(kind).stop <= taps.stop, kind
    rising, falling = measure.Schedule("rising"), measure.Schedule("falling")
    assert rising.ramp_shares[0] == 0 and rising.ramp_shares[-1] == 1 and len(rising.ramp_shares) == 41
    assert falling.ramp_shares[1] == pytest.approx(0.625) and falling.ramp_shares[-1] == 0
    assert len(falling.ramp_shares) == 27
    for schedule, code in ((rising, 16), (falling, 40)):
        deck, _ = measure.summing_deck(corner, schedule, measure.QUIET_CODES, 0.3, 0.06, 0.9)
        times, volts = pwl_steps(deck, "vinp")
        cm = measure.common_mode(VDD)
        assert volts[0] == pytest.approx(cm, abs=1e-4)
        assert times[1] == pytest.approx(measure.RAMP_STEP_TIME - measure.DATA_EDGE / 2)
        assert 2 * (volts[2] - cm) == pytest.approx(0.9 * (2 * schedule.ramp_shares[0] - 1), abs=1e-4)
        assert times[3] > schedule.ramp_start - measure.HALF_RATE
        assert schedule.ramp_start + measure.HALF_RATE - times[2] >= 4e-9
        assert f"\nxlev_code lev_q0 lev_q1 lev_q2 lev_q3 lev_q4 lev_q5 lev_qb0 lev_qb1 lev_qb2 lev_qb3 lev_qb4 lev_qb5 vss held_code value={code}\n" in deck
        assert ".ic " not in deck


class RampRun:
    """Slicer edges 60 ps after the bench's, a summer that steps with the ramp, an error slicer at `threshold`."""

    def __init__(self, schedule, span, threshold):
        self.clock = schedule.ramp_start + np.arange(-3, len(schedule.ramp_shares) + 3) * measure.HALF_RATE + 60e-12
        self.levels = span * (2 * np.asarray(schedule.ramp_shares) - 1)
        self.schedule, self.threshold = schedule, threshold

    edge = measure.Clocked.edge

    def level_at(self, instant):
        cycle = int(np.floor((instant - self.schedule.ramp_start) / measure.HALF_RATE + 0.5))
        return self.levels[min(max(cycle, 0), len(self.levels) - 1)]

    def level(self, instants):
        return np.array([self.level_at(instant) for instant in instants])

    def decision(self, node, edge):
        assert node == "v(eqa)"
        return int(self.level_at(edge + 20e-12) > self.threshold)


@pytest.mark.parametrize("kind, threshold", [("rising", 0.104), ("rising", -0.052), ("falling", -0.069),
                                             ("falling", 0.031)])
def test_ramp_threshold_lands_within_half_a_step_on_either_ramp(kind, threshold):
    schedule = measure.Schedule(kind)
    found = measure.ramp_threshold(RampRun(schedule, 0.3, threshold), schedule, 20e-12)
    assert abs(found - threshold) <= 0.3 / measure.RAMP_CYCLES + 1e-9


def test_ramp_threshold_refuses_a_ramp_that_never_crosses_or_starts_past_it():
    for kind, threshold in (("rising", 0.5), ("rising", -0.5), ("falling", -0.5), ("falling", 0.5)):
        schedule = measure.Schedule(kind)
        with pytest.raises(spice.SimulationError):
            measure.ramp_threshold(RampRun(schedule, 0.3, threshold), schedule, 20e-12)


def test_summing_node_needs_every_deck():
    schedules = {kind: measure.Schedule(kind) for kind in measure.SUMMING_DECKS}
    with pytest.raises(spice.SimulationError, match="falling"):
        measure.summing_from_waves({kind: None for kind in ("taps", "fine", "rising")}, schedules, VDD)
