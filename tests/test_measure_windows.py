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
        slots = np.floor((np.asarray(instants) - self.schedule.start - 0.4e-9) / self.schedule.slot).astype(int)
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


def register_code(deck, tap, time):
    """Code at a whole register's inputs at `time`, from the logic's sources."""
    read = lambda bit: np.interp(time, *pwl_steps(deck, f"v{tap}_c{bit}")) > VDD / 2
    return sum(int(read(bit)) << bit for bit in range(6))


def test_taps_deck_steps_the_dc_code_after_h2_and_no_other_deck_steps_it(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    taps = measure.Schedule("taps")
    deck, _ = measure.summing_deck(corner, taps, measure.QUIET_CODES, 0.3, 0.06, 0.9)
    first = taps.slot_start(len(taps.tap_codes))
    times, volts = pwl_steps(deck, "vdc_c5")
    assert volts[0] == VDD and volts[-1] == VDD
    assert np.all(times[volts < VDD / 2] > first - taps.slot) and np.all(times < taps.stop)
    times, volts = pwl_steps(deck, "vdc_c0")
    assert volts[0] == 0 and VDD in volts and volts[-1] == 0
    for kind in ("fine", "transfer", "low_code", "check_code", "high_code", "short"):
        deck, _ = measure.summing_deck(corner, measure.Schedule(kind), dict(measure.QUIET_CODES, dc=27), 0.3, 0.06, 0.9)
        assert "vdc_c5" not in deck
        # 27 is bits 0, 1, 3 and 4
        assert "\nxdc_register vdd vdd vss vdd vdd vss vss vss vdd vss vss vdd " in deck and " held_register\n" in deck


def test_stepped_codes_go_through_whole_registers_on_lda_and_the_others_are_held(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    codes = {"h2": 5, "h3": 60, "h4": 3, "dc": 27, "lev": 9}
    driven = {"taps": {"h2", "dc"}, "short": set(), "fine": set(), "transfer": set(), "low_code": set(),
              "check_code": set(), "high_code": set()}
    for kind, expected in driven.items():
        schedule = measure.Schedule(kind)
        assert schedule.stepped == bool(expected), kind
        deck, vectors = measure.summing_deck(corner, schedule, codes, 0.3, 0.06, 0.9)
        whole = {card.split()[0] for card in measure.cards(deck) if card.endswith(" code_register")}
        assert whole == {f"x{tap}_register" for tap in expected}, kind
        held = {card.split()[0]: card.split() for card in measure.cards(deck) if card.endswith(" held_register")}
        assert set(held) == {f"x{tap}_register" for tap in set(measure.TAP_NAMES) - expected}, kind
        # held registers hang on lda where the deck has a divider, on vss where it has none
        ld = "lda" if expected else "vss"
        assert all(tokens[13] == ld for tokens in held.values()), kind
        assert ("xdivider " in deck) == bool(expected) and ("v(lda)" in vectors) == bool(expected), kind
        assert "vload" not in deck and "held_code" not in deck, kind
        h3 = schedule.held.get("h3", 60)
        assert held["xh3_register"][1:7] == ["vdd" if bit else "vss" for bit in measure.code_bits(h3)], kind
        assert held["xlev_register"][1:7] == ["vdd" if bit else "vss" for bit in measure.code_bits(schedule.level_code)], kind
        if "h2" not in expected:
            h2 = schedule.held.get("h2", 32)
            assert held["xh2_register"][1:7] == ["vdd" if bit else "vss" for bit in measure.code_bits(h2)], kind
        for tap in expected:
            assert f".ic v(x{tap}_register.xf0.s)=" in deck, kind
        assert (".ic v(xdivider.half)=0 " in deck) == bool(expected), kind


def test_stepped_register_takes_each_slots_code_a_period_after_the_last_load(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    taps = measure.Schedule("taps")
    deck, _ = measure.summing_deck(corner, taps, measure.QUIET_CODES, 0.3, 0.06, 0.9)
    half = measure.HALF_RATE
    for slot, code in enumerate(measure.TAP_CODES):
        # lda loads at the slot's start, so the code must stand at the pins through the period before it
        assert register_code(deck, "h2", taps.slot_start(slot) - 0.1e-9) == code, slot
        assert register_code(deck, "h2", taps.slot_start(slot) + 0.2e-9) == code, slot
    after = taps.slot_end(len(measure.TAP_CODES) - 1)
    assert register_code(deck, "h2", after) == 32
    for slot, code in enumerate(measure.DC_CODES):
        assert register_code(deck, "dc", taps.slot_start(len(measure.TAP_CODES) + slot)) == code
    assert register_code(deck, "dc", taps.stop) == measure.QUIET_CODES["dc"]
    assert register_code(deck, "dc", taps.slot_start(0)) == measure.QUIET_CODES["dc"]
    assert "\nrh2_c0 h2_c0_source h2_c0 1000\n" in deck
    # the register starts on code 0, its outputs and storage nodes alike
    assert ".ic v(h2_q0)=0 v(h2_qb0)={vdd}" in deck and ".ic v(xh2_register.xf0.s)=0 v(xh2_register.xf0.sb)={vdd}" in deck
    # h2's sign is high for the last sample of each slot only
    sign = lambda time: np.interp(time, *pwl_steps(deck, "vsign2")) > VDD / 2
    for slot in range(len(measure.TAP_CODES)):
        assert not sign(taps.slot_end(slot) - half) and sign(taps.slot_end(slot) - 0.05e-9)


class LoadRun:
    def __init__(self, edges, stop):
        self.time = np.arange(0.0, stop, 5e-12)
        self.vdd = VDD
        ld = np.zeros_like(self.time)
        for edge in edges:
            ld[(self.time >= edge) & (self.time < edge + 2e-9)] = VDD
        self.wave = {"v(lda)": ld}


def test_short_deck_reads_h2_at_code_0_and_holds_h3_at_63_against_it(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    short = measure.Schedule("short")
    assert short.tap_codes == (0,) and short.held == {"h2": 0, "h3": 63}
    # one slot of two periods, as long as before, then the fine ramp
    assert short.slot == 2 * measure.HALF_RATE and short.first_edge == measure.READ_START - 2 * measure.HALF_RATE
    assert short.fine_start == short.slot_end(0) + 2 * measure.HALF_RATE
    deck, _ = measure.summing_deck(corner, short, measure.QUIET_CODES, 0.3, 0.06, 0.9)
    assert measure.held_register("h2", 0, "vss") in deck and measure.held_register("h3", 63, "vss") in deck
    sign = lambda time: np.interp(time, *pwl_steps(deck, "vsign2")) > VDD / 2
    assert not sign(short.slot_end(0) - measure.HALF_RATE) and sign(short.slot_end(0) - 0.05e-9)
    assert not sign(short.fine_start) and not sign(short.stop)


def test_load_check_wants_an_lda_edge_at_every_slot_start():
    taps = measure.Schedule("taps")
    starts = [taps.slot_start(slot) for slot in range(taps.code_slots + 1)]
    measure.check_loads(LoadRun([start + 0.3e-9 for start in starts], taps.stop), taps)
    # a divider a period late puts every code in the wrong slot
    with pytest.raises(spice.SimulationError):
        measure.check_loads(LoadRun([start + 1.3e-9 for start in starts], taps.stop), taps)
    with pytest.raises(spice.SimulationError):
        measure.check_loads(LoadRun([start + 0.3e-9 for start in starts[:-1]], taps.stop), taps)
    run = LoadRun([], taps.stop)
    del run.wave["v(lda)"]
    with pytest.raises(spice.SimulationError):
        measure.check_loads(run, taps)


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


def test_ramp_decks_settle_at_their_first_level_and_hold_their_codes(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    transfer = measure.Schedule("transfer")
    assert transfer.ramp_shares[0] == 0 and transfer.ramp_shares[-1] == 1 and len(transfer.ramp_shares) == measure.TRANSFER_CYCLES + 1
    assert transfer.level_code == measure.IDLE_LEVEL_CODE and not transfer.held
    expected = {"low_code": (8, 53), "check_code": (32, 32), "high_code": (56, 10)}
    assert tuple(measure.LEVEL_DECKS) == ("low_code", "check_code", "high_code")
    for kind, (code, offset) in expected.items():
        schedule = measure.Schedule(kind)
        assert schedule.level_code == code and schedule.held == {"h3": offset, "h4": offset}
        assert len(schedule.ramp_shares) == measure.LEVEL_CYCLES + 1
        assert schedule.stop <= measure.Schedule("fine").stop
    for schedule, centre, span in ((transfer, 0.0, 0.9), (measure.Schedule("high_code"), -0.2, 0.072)):
        deck, _ = measure.summing_deck(corner, schedule, measure.QUIET_CODES, 0.3, 0.06, span, ramp_centre=centre)
        times, volts = pwl_steps(deck, "vinp")
        cm = measure.common_mode(VDD)
        assert volts[0] == pytest.approx(cm, abs=1e-4)
        assert times[1] == pytest.approx(measure.RAMP_STEP_TIME - measure.DATA_EDGE / 2)
        assert 2 * (volts[2] - cm) == pytest.approx(centre - span, abs=1e-4)
        assert 2 * (volts[-1] - cm) == pytest.approx(centre + span, abs=1e-4)
        assert times[3] > schedule.ramp_start - measure.HALF_RATE
        assert schedule.ramp_start + measure.HALF_RATE - times[2] >= 4e-9
        assert measure.held_register("lev", schedule.level_code, "vss") in deck
        for tap, code in schedule.held.items():
            assert measure.held_register(tap, code, "vss") in deck
        assert ".ic " not in deck


def test_level_line_runs_through_the_bracketing_codes_and_the_check_reads_against_it():
    node = measure.SummingNode(None, 27e-12, -0.001, (8, 56), (0.17, -0.175), 200e-12, 0.95, None, 90e-12, None, 32, -0.0100, 20e-12)
    assert node.level_threshold(8) == pytest.approx(0.17)
    assert node.level_threshold(56) == pytest.approx(-0.175)
    assert node.level_threshold(32) == pytest.approx(-0.0025)
    assert node.level_check_error == pytest.approx(-0.0075)
    assert node.level_code(-0.136) == 51
    assert node.level_code(0.5) == 0 and node.level_code(-0.5) == 63
    flat = measure.SummingNode(None, 27e-12, -0.001, (8, 56), (0.01, 0.01), 200e-12, 0.95, None, 90e-12, None, 32, 0.01, 20e-12)
    with pytest.raises(spice.SimulationError):
        flat.level_code(0.0)


def test_resolution_times_the_first_output_change_after_the_edge():
    time = np.arange(0, 3e-9, 1e-12)
    clock = np.where((time % 1e-9) < 0.5e-9, VDD, 0.0)
    output = np.where(time < 1.15e-9, 0.0, VDD)
    wave = {"v(sumpa)": np.zeros_like(time), "v(sumna)": np.zeros_like(time), "v(cka)": clock, "v(dqa)": output}
    run = measure.Clocked(time, wave, VDD)
    assert run.resolution("v(dqa)", 1e-9) == pytest.approx(150e-12, abs=2e-12)
    assert np.isnan(run.resolution("v(dqa)", 2e-9))
    falling = dict(wave, **{"v(dqa)": VDD - output})
    assert measure.Clocked(time, falling, VDD).resolution("v(dqa)", 1e-9) == pytest.approx(150e-12, abs=2e-12)


class RampRun:
    """Slicer edges 60 ps after the bench's, a summer that steps with the ramp, an error slicer at `threshold`."""

    def __init__(self, schedule, span, threshold):
        self.clock = schedule.ramp_start + np.arange(-3, len(schedule.ramp_shares) + 3) * measure.HALF_RATE + 60e-12
        self.levels = span * (2 * np.asarray(schedule.ramp_shares) - 1)
        self.schedule, self.threshold = schedule, threshold

    half_rate = measure.HALF_RATE
    edge = measure.Clocked.edge

    def level_at(self, instant):
        cycle = int(np.floor((instant - self.schedule.ramp_start) / measure.HALF_RATE + 0.5))
        return self.levels[min(max(cycle, 0), len(self.levels) - 1)]

    def level(self, instants):
        return np.array([self.level_at(instant) for instant in instants])

    def decision(self, node, edge):
        assert node == "v(eqa)"
        return int(self.level_at(edge + 20e-12) > self.threshold)


@pytest.mark.parametrize("kind, threshold", [("transfer", 0.104), ("transfer", -0.052), ("low_code", -0.069),
                                             ("high_code", 0.031)])
def test_ramp_threshold_lands_within_half_a_step_on_every_ramp(kind, threshold):
    schedule = measure.Schedule(kind)
    found = measure.ramp_threshold(RampRun(schedule, 0.3, threshold), schedule, 20e-12)
    assert abs(found - threshold) <= 0.3 / (len(schedule.ramp_shares) - 1) + 1e-9


def test_ramp_threshold_refuses_a_ramp_that_never_crosses_or_starts_past_it():
    for kind, threshold in (("transfer", 0.5), ("transfer", -0.5), ("check_code", -0.5), ("check_code", 0.5)):
        schedule = measure.Schedule(kind)
        with pytest.raises(spice.SimulationError):
            measure.ramp_threshold(RampRun(schedule, 0.3, threshold), schedule, 20e-12)


def test_summing_node_needs_every_deck():
    schedules = {kind: measure.Schedule(kind) for kind in measure.SUMMING_DECKS}
    with pytest.raises(spice.SimulationError, match="high_code"):
        measure.summing_from_waves({kind: None for kind in ("taps", "fine", "transfer", "low_code", "check_code")},
                                   schedules, VDD)


def test_block_comparison_reads_both_level_lines_per_code():
    import importlib.util
    spec = importlib.util.spec_from_file_location("compare_blocks", measure.spice.ROOT / "tools/compare_blocks.py")
    compare = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(compare)
    old = measure.SummingNode(None, 0.0, 0.0, (16, 40), (0.12, -0.06), 0.0, 0.9, None, 90e-12, None, np.nan, np.nan, np.nan)
    new = measure.SummingNode(None, 0.0, 0.0, (8, 56), (0.17, -0.178), 0.0, 0.9, None, 90e-12, None, 32, -0.004, 2e-11)
    lines = compare.level_lines(old, new)
    assert min(lines) == 8 and max(lines) == 56
    assert lines[16] == pytest.approx((0.12, 0.17 - 8 * 0.348 / 48))
    assert lines[50] == pytest.approx((-0.06 - 10 * 0.0075, 0.17 - 42 * 0.348 / 48))
