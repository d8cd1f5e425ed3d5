"""Known-answer tests of the block measurements' readers and schedules."""

import numpy as np
import pytest

from model import measure, spice
from model.spice import Corner

VDD = 1.2


def one_pole(freq, gain, pole, delay=0.0):
    return gain / (1 + 1j * freq / pole) * np.exp(-2j * np.pi * freq * delay)


def test_step_delay_of_a_pole_and_a_pure_delay():
    freq = measure.FRONT_STEP * np.arange(400)
    # 50% of a single pole's step comes ln 2 time constants after the step
    tau = 60e-12
    found = measure.step_delay(freq, one_pole(freq, 0.3, 1 / (2 * np.pi * tau)), edge=0.0)
    assert found == pytest.approx(tau * np.log(2), abs=1e-12)
    # a pure delay adds to it, whatever the gain's sign or size, and an edge centred on the step moves it little
    assert measure.step_delay(freq, one_pole(freq, -0.6, 1 / (2 * np.pi * tau), 40e-12)) == pytest.approx(found + 40e-12, abs=2e-12)
    with pytest.raises(spice.SimulationError):
        measure.step_delay(freq, np.zeros(len(freq), dtype=complex))


def small_signal_sweep(gain=0.4, impedance=100.0, pole=3e9, delay=50e-12):
    freq = np.logspace(3, np.log10(25e9), 149)
    response = one_pole(freq, gain, pole, delay)
    values = {"response_a_re": response.real, "response_a_im": response.imag,
              "response_b_re": 0.5 * response.real, "response_b_im": 0.5 * response.imag,
              "impedance_re": np.full(len(freq), impedance), "impedance_im": np.zeros(len(freq))}
    return freq, values


def clock_run(delay_a=95e-12, delay_b=130e-12):
    time = np.arange(0, measure.clocks_stop(), 1e-12)
    edges = measure.clock_edges(measure.CLOCK_START, measure.clocks_stop())

    def clocked(shift, delay):
        high = np.zeros_like(time, dtype=bool)
        for rise, fall in zip(edges[0::2], edges[1::2]):
            high |= (time >= rise + shift + delay) & (time < fall + shift + delay)
        return np.where(high, VDD, 0.0)

    return time, {"v(ckp_source)": clocked(0.0, 0.0), "v(ckn_source)": clocked(0.5e-9, 0.0),
                  "v(xafe.cka)": clocked(0.0, delay_a), "v(xafe.ckb)": clocked(0.5e-9, delay_b)}


def test_front_end_from_the_small_signal_sweep_and_a_short_clocked_run():
    front = measure.frontend_from_small_signal(small_signal_sweep(), 0.84, *clock_run(), VDD)
    assert front.freq[0] == 0 and np.diff(front.freq) == pytest.approx(measure.FRONT_STEP)
    assert front.freq[-1] > 20e9
    # magnitude and phase are carried onto the grid
    at = np.searchsorted(front.freq, 2e9)
    assert front.response_a[at] == pytest.approx(one_pole(front.freq[at], 0.4, 3e9, 50e-12), rel=2e-3)
    assert front.response_b[at] == pytest.approx(0.5 * front.response_a[at])
    assert front.response_a[0] == pytest.approx(0.4) and np.abs(front.impedance) == pytest.approx(100.0)
    assert measure.input_gain(front) == pytest.approx(0.4 * 100 / 200)
    assert front.clock_delay_a == pytest.approx(95e-12, abs=2e-12)
    assert front.clock_delay_b == pytest.approx(130e-12, abs=2e-12)
    assert front.summer_cm == 0.84
    assert front.summer_delay == pytest.approx(measure.step_delay(front.freq, one_pole(front.freq, 0.4, 3e9, 50e-12)), abs=0.5e-12)
    assert front.summer_delay == pytest.approx(50e-12 + np.log(2) / (2 * np.pi * 3e9), abs=5e-12)
    # the clocked run covers three rising edges of each clock
    assert len(measure.clock_edges(measure.CLOCK_START, measure.clocks_stop())) == 2 * measure.CLOCK_EDGES


def test_summer_delay_runs_from_the_source_through_the_pads_own_pole():
    clocks = clock_run()
    flat = measure.frontend_from_small_signal(small_signal_sweep(), 0.84, *clocks, VDD)
    freq, values = small_signal_sweep()
    # 100 ohm across 0.4 pF at the pads puts a pole of 20 ps behind the two 50 ohm sources
    pads = 100 / (1 + 2j * np.pi * freq * 100 * 0.4e-12)
    loaded = dict(values, impedance_re=pads.real, impedance_im=pads.imag)
    slower = measure.frontend_from_small_signal((freq, loaded), 0.84, *clocks, VDD)
    assert 10e-12 < slower.summer_delay - flat.summer_delay < 30e-12


def test_front_end_refuses_a_swapped_summer_a_short_or_a_missing_band():
    clocks = clock_run()
    with pytest.raises(spice.SimulationError):
        measure.frontend_from_small_signal(small_signal_sweep(gain=-0.4), 0.84, *clocks, VDD)
    with pytest.raises(spice.SimulationError):
        measure.frontend_from_small_signal(small_signal_sweep(impedance=0.5), 0.84, *clocks, VDD)
    freq, values = small_signal_sweep()
    upper = freq > 1e6
    with pytest.raises(spice.SimulationError):
        measure.frontend_from_small_signal((freq[upper], {name: value[upper] for name, value in values.items()}),
                                           0.84, *clocks, VDD)
    time, waves = clocks
    with pytest.raises(spice.SimulationError):
        measure.frontend_from_small_signal(small_signal_sweep(), 0.84, time, dict(waves, **{"v(xafe.cka)": np.zeros(len(time))}), VDD)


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


def test_h2_table_must_fall_with_its_code():
    codes = np.arange(64)
    falling = 0.085 - 0.0027 * codes
    assert measure.falling(falling) == pytest.approx(falling)
    # the sign pair crossed: every weight changes sign, and the bench prints the fall it found
    with pytest.raises(measure.TableReversed, match="reversed") as reversed_table:
        measure.falling(-falling)
    assert reversed_table.value.fall == pytest.approx(-0.0027 * 63)
    with pytest.raises(spice.SimulationError):
        measure.falling(np.zeros(64))


def pwl_steps(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def tie_code(deck, tap, time):
    """Code of a tied register at `time`, from its code_tie's value and the alter lines of the stopped transient."""
    tie = next(card for card in measure.cards(deck) if card.startswith(f"x{tap}_tie "))
    code = int(tie.split("value=")[1])
    pending = now = None
    for line in deck.splitlines():
        if line.startswith("stop when time > "):
            pending = float(line.split()[-1])
        elif line.startswith(("tran ", "resume")):
            now = pending
        elif line.startswith(f"alter r.x{tap}_tie.") and now is not None and now < time:
            node, value = line.split(".")[2], float(line.split("=")[1])
            bit = int(node[-1])
            high = {"xhigh_s": value == 1, "xlow_s": value != 1, "xhigh_sb": value != 1, "xlow_sb": value == 1}[node[:-1]]
            code = code | (1 << bit) if high else code & ~(1 << bit)
    return code


def test_taps_deck_steps_the_dc_code_after_h2_and_no_other_deck_steps_it(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    taps = measure.Schedule("taps")
    deck, _ = measure.summing_deck(corner, taps, dict(measure.QUIET_CODES, dc=27), 0.3, 0.06, 0.9)
    first = len(taps.tap_codes)
    for slot in range(first):
        assert tie_code(deck, "dc", taps.slot_end(slot)) == 27, slot
    assert [tie_code(deck, "dc", taps.slot_end(first + slot)) for slot in range(2)] == list(measure.DC_CODES)
    for kind in ("fine", "transfer", "levels", "short"):
        deck, _ = measure.summing_deck(corner, measure.Schedule(kind), dict(measure.QUIET_CODES, dc=27), 0.3, 0.06, 0.9)
        assert "xdc_tie" not in deck
        # 27 is bits 0, 1, 3 and 4
        assert "\nxdc_register vdd vdd vss vdd vdd vss vss vss vdd vss vss vdd " in deck and " held_register\n" in deck


def test_stepped_codes_go_through_tied_registers_and_the_others_are_held(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    codes = {"h2": 5, "h3": 60, "h4": 3, "dc": 27, "lev": 9}
    driven = {"taps": {"h2", "dc"}, "short": set(), "fine": set(), "transfer": set(),
              "levels": {"h3", "h4", "lev"}}
    for kind, expected in driven.items():
        schedule = measure.Schedule(kind)
        assert schedule.stepped == bool(expected) and set(schedule.stepped_taps) == expected, kind
        deck, vectors = measure.summing_deck(corner, schedule, codes, 0.3, 0.06, 0.9)
        found = measure.cards(deck)
        assert not [card for card in found if card.endswith(" code_register")], kind
        held = {card.split()[0]: card.split() for card in found if card.endswith(" held_register")}
        assert set(held) == {f"x{tap}_register" for tap in measure.TAP_NAMES}, kind
        # no deck has a divider, so every register's ld sits on vss
        assert all(tokens[13] == "vss" for tokens in held.values()), kind
        assert "xdivider" not in deck and "lda" not in deck and ".ic " not in deck, kind
        assert "vload" not in deck and "held_code" not in deck, kind
        ties = {card.split()[0]: card.split() for card in found if " code_tie " in card}
        assert set(ties) == {f"x{tap}_tie" for tap in expected}, kind
        assert ("benches/code_tie.sp" in deck) == bool(expected), kind
        for tap in expected:
            stored = [f"{tap}_s{bit}" for bit in range(6)] + [f"{tap}_sb{bit}" for bit in range(6)]
            assert held[f"x{tap}_register"][1:13] == stored and ties[f"x{tap}_tie"][1:13] == stored, kind
            first = schedule.slot_codes[0].get(tap, codes[tap])
            assert ties[f"x{tap}_tie"][13:] == ["vdd", "vss", "code_tie", f"value={first}"], kind
            assert [name for name in vectors if name.startswith(f"v({tap}_q")] == [f"v({tap}_q{bit})" for bit in range(6)]
        if "h3" not in expected:
            h3 = schedule.held.get("h3", 60)
            assert held["xh3_register"][1:7] == ["vdd" if bit else "vss" for bit in measure.code_bits(h3)], kind
            assert held["xlev_register"][1:7] == ["vdd" if bit else "vss" for bit in measure.code_bits(schedule.level_code)], kind
        if "h2" not in expected:
            h2 = schedule.held.get("h2", 32)
            assert held["xh2_register"][1:7] == ["vdd" if bit else "vss" for bit in measure.code_bits(h2)], kind
        assert ("stop when time" in deck) == bool(expected) and ("\nresume\n" in deck) == bool(expected), kind


def test_tied_register_takes_each_slots_code_after_the_read_before_it(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    taps = measure.Schedule("taps")
    deck, _ = measure.summing_deck(corner, taps, measure.QUIET_CODES, 0.3, 0.06, 0.9)
    half = measure.HALF_RATE
    assert taps.slot == 2 * half and taps.stop == pytest.approx(measure.READ_START + 21 * half)
    for slot, code in enumerate(measure.TAP_CODES):
        # the code moves 0.35 ns after the edge that reads the slot before, and holds through both reads
        change = taps.slot_start(slot) + measure.CODE_CHANGE
        assert tie_code(deck, "h2", change + 1e-12) == code, slot
        assert tie_code(deck, "h2", taps.slot_end(slot) + 0.3e-9) == code, slot
        if slot:
            assert tie_code(deck, "h2", change - 1e-12) == measure.TAP_CODES[slot - 1], slot
    assert tie_code(deck, "h2", taps.stop) == 32
    # every stop lies inside the transient, later than the one before
    stops = [float(line.split()[-1]) for line in deck.splitlines() if line.startswith("stop when time > ")]
    assert len(stops) == taps.code_slots - 1 and np.all(np.diff(stops) > 0) and stops[-1] < taps.stop
    assert deck.count("\nresume\n") == len(stops) and deck.count("\ndelete all\n") == len(stops)
    # h2's sign is high for the last sample of each slot only
    sign = lambda time: np.interp(time, *pwl_steps(deck, "vsign2")) > VDD / 2
    for slot in range(len(measure.TAP_CODES)):
        assert not sign(taps.slot_end(slot) - half) and sign(taps.slot_end(slot) - 0.05e-9)


def test_tie_alters_move_only_the_changed_bits():
    assert measure.tie_alters("h2", 5, 4) == ["alter r.xh2_tie.xhigh_s0.r1 = 1e12", "alter r.xh2_tie.xlow_s0.r1 = 1",
                                              "alter r.xh2_tie.xhigh_sb0.r1 = 1", "alter r.xh2_tie.xlow_sb0.r1 = 1e12"]
    assert len(measure.tie_alters("lev", 0, 63)) == 24 and measure.tie_alters("dc", 17, 17) == []
    assert measure.stopped_transient("tran 10p 9n 0 20p", []) == "tran 10p 9n 0 20p\n"


class GateRun(measure.Clocked):
    """Slicer edges 85 ps after each bench edge, and switch gates that take each code `lag` after its
    change, with `stuck` gates held low."""

    def __init__(self, schedule, lag=20e-12, stuck=(), vdd=VDD):
        half = schedule.rate.half_rate
        time = np.arange(0.0, schedule.stop, 2e-12)
        clock = np.where(((time - schedule.first_edge - 85e-12) % half) < half / 2, vdd, 0.0)
        wave = {"v(sumpa)": np.zeros_like(time), "v(sumna)": np.zeros_like(time), "v(cka)": clock}
        held = dict(measure.QUIET_CODES, **schedule.slot_codes[0])
        codes = {tap: np.full(len(time), held[tap]) for tap in schedule.stepped_taps}
        for when, tap, _, code in schedule.code_changes(held):
            codes[tap][time >= when + lag] = code
        for tap in schedule.stepped_taps:
            for bit in range(6):
                wave[f"v({tap}_q{bit})"] = vdd * ((codes[tap] >> bit) & 1).astype(float)
                if f"{tap}_q{bit}" in stuck:
                    wave[f"v({tap}_q{bit})"][:] = 0.0
        super().__init__(time, wave, vdd, schedule.rate)


@pytest.mark.parametrize("kind", ["taps", "levels"])
def test_code_check_reads_every_slots_code_at_its_slicer_edges(kind):
    schedule = measure.Schedule(kind)
    measure.check_codes(GateRun(schedule), schedule)
    # a stop that came a period late leaves the code before at the slot's first read
    with pytest.raises(spice.SimulationError, match="holds code"):
        measure.check_codes(GateRun(schedule, lag=measure.HALF_RATE), schedule)
    # an alter that missed one bit
    tap = schedule.stepped_taps[-1]
    with pytest.raises(spice.SimulationError, match="holds code"):
        measure.check_codes(GateRun(schedule, stuck=(f"{tap}_q5",)), schedule)
    run = GateRun(schedule)
    del run.wave[f"v({tap}_q3)"]
    with pytest.raises(spice.SimulationError, match="recorded no switch gates"):
        measure.check_codes(run, schedule)


def test_code_check_refuses_gates_between_the_rails():
    taps = measure.Schedule("taps")
    run = GateRun(taps)
    edge = run.edge(taps.read_edges(3)[0])
    run.wave["v(h2_q2)"][np.abs(run.time - edge) < 10e-12] = VDD / 2
    with pytest.raises(spice.SimulationError, match="between the rails"):
        measure.check_codes(run, taps)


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
    # a spectrum on a coarser grid of its own is compared on the old grid, and is zero past its band
    grid = np.array([0.0, 1e9, 2e9, 3e9])
    assert compare.on_grid(np.array([0.0, 2e9]), np.array([1.0, 3.0j]), grid) == pytest.approx([1.0, 0.5 + 1.5j, 3.0j, 0.0])
    assert compare.on_grid(grid, np.arange(4.0), grid) == pytest.approx(np.arange(4.0))


def test_transfer_deck_sweeps_operating_points_with_the_clocks_held_low(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    transfer = measure.Schedule("transfer")
    assert transfer.ramp_levels[0] == -measure.TRANSFER_VOLTS and transfer.ramp_levels[-1] == measure.TRANSFER_VOLTS
    assert len(transfer.ramp_levels) == measure.TRANSFER_CYCLES + 1
    assert transfer.level_code == measure.IDLE_LEVEL_CODE and not transfer.held and not transfer.stepped
    deck, vectors = measure.summing_deck(corner, transfer, measure.QUIET_CODES, 0.3, 0.06, 3.0)
    cm = measure.common_mode(VDD)
    sweep = [line.split() for line in deck.splitlines() if line.startswith("dc ")]
    assert len(sweep) == 1 and sweep[0][1] == "vinp"
    start, stop, step = map(float, sweep[0][2:])
    # 31 points of 0.2 V differential, -3 to +3 V of EMF
    assert 2 * (start - cm) == pytest.approx(-0.9, abs=1e-6) and 2 * step == pytest.approx(0.06, abs=1e-6)
    assert int((stop - start) / step) + 1 == len(transfer.ramp_levels)
    assert "vinmirror rx_mirror 0 dc " in deck and "einn rxn_source rx_mirror rxp_source 0 -1" in deck
    # both clocks held low, no transient and no code moved
    for clock in ("vckp", "vckn"):
        assert next(line for line in deck.splitlines() if line.startswith(clock + " ")).endswith("pwl(0.00000e+00 0.0000)")
    assert "tran " not in deck and "alter " not in deck
    held = {card.split()[0]: card.split() for card in measure.cards(deck) if card.endswith(" held_register")}
    assert held["xlev_register"][1:7] == ["vdd" if bit else "vss" for bit in measure.code_bits(16)]
    assert vectors == ["v(rxp_source)", "v(rxn_source)", "v(sumpa)", "v(sumna)"]
    with pytest.raises(ValueError):
        measure.sweep_line("in", [0.0, 0.1, 0.3], cm)


def test_swept_levels_need_every_point_of_the_ramp():
    emf = np.linspace(-1, 1, 31)
    wave = {"v(rxp_source)": 0.8 + emf / 2, "v(rxn_source)": 0.8 - emf / 2, "v(sumpa)": 0.8 + 0.05 * emf, "v(sumna)": 0.8 - 0.05 * emf}
    assert measure.swept_levels(wave, 31) == pytest.approx(0.1 * emf)
    with pytest.raises(spice.SimulationError):
        measure.swept_levels(wave, 30)
    with pytest.raises(spice.SimulationError):
        measure.swept_levels({name: value[::-1] for name, value in wave.items()}, 31)


def test_levels_deck_moves_each_code_ahead_of_its_settling_cycle_and_holds_it_through_the_ramp(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    levels = measure.Schedule("levels")
    assert levels.level_codes == (32, 24, 16, 8, 40, 48, 56)
    assert measure.LEVEL_CODES == (8, 16, 24, 32, 40, 48, 56)
    assert [len(reads) for reads in levels.level_reads] == [5, 4, 4, 5, 5, 6, 5]
    # a settling cycle and four to six reads a code, one after the other
    assert levels.stepped and levels.stop == pytest.approx(measure.READ_START + 41.5 * measure.HALF_RATE)
    deck, _ = measure.summing_deck(corner, levels, measure.QUIET_CODES, 0.3, 0.06, 2.0)
    times, volts = pwl_steps(deck, "vinp")
    cm = measure.common_mode(VDD)
    input_at = lambda time: 2 * (np.interp(time, times, volts) - cm) / 2.0
    half = measure.HALF_RATE
    for slot, ((code, offset, centre, count), reads) in enumerate(zip(measure.LEVEL_PLACES, levels.level_reads)):
        # the code moves after the last read of the code before and holds through its own reads
        settle = levels.ramp_start + (reads[0] - 1) * half
        assert levels.slot_start(slot) == pytest.approx(settle - half)
        assert levels.slot_end(slot) == pytest.approx(levels.ramp_start + reads[-1] * half)
        for tap, wanted in (("lev", code), ("h3", offset), ("h4", offset)):
            assert tie_code(deck, tap, settle - half + measure.CODE_CHANGE + 1e-12) == wanted, slot
            assert tie_code(deck, tap, levels.slot_end(slot) + 0.3e-9) == wanted, slot
            if slot:
                before = measure.LEVEL_PLACES[slot - 1][0 if tap == "lev" else 1]
                assert tie_code(deck, tap, settle - half + measure.CODE_CHANGE - 1e-12) == before, slot
        seen = [input_at(levels.ramp_start + read * half) for read in reads]
        assert len(seen) == count
        assert np.diff(seen) == pytest.approx([measure.LEVEL_STEP] * (count - 1), abs=1e-6)
        assert np.mean(seen) == pytest.approx(centre, abs=1e-6)
        # the settling cycle carries the step below the ramp
        assert input_at(settle) == pytest.approx(seen[0] - measure.LEVEL_STEP, abs=1e-6)
    assert levels.stop > levels.ramp_start + levels.level_reads[-1][-1] * half + 0.8 * half + 0.2e-9
    with pytest.raises(ValueError):
        measure.Schedule("levels", places=())


def test_one_code_levels_deck_steps_nothing(tmp_path):
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    single = measure.Schedule("levels", places=((11, 50, 0.04, 5),))
    assert single.level_codes == (11,) and single.held == {"h3": 50, "h4": 50} and not single.stepped
    deck, _ = measure.summing_deck(corner, single, measure.QUIET_CODES, 0.3, 0.06, 2.0)
    held = {card.split()[0]: card.split() for card in measure.cards(deck) if card.endswith(" held_register")}
    assert held["xlev_register"][1:7] == ["vdd" if bit else "vss" for bit in measure.code_bits(11)]
    assert held["xh3_register"][1:7] == ["vdd" if bit else "vss" for bit in measure.code_bits(50)]
    assert "code_tie" not in deck and "alter " not in deck and "xdivider " not in deck


def cubic(code):
    return 0.002 - 0.0072 * (code - 32) + 2e-6 * (code - 32) ** 3


def node_with_levels(codes, thresholds):
    return measure.SummingNode(None, 27e-12, -0.001, tuple(codes), tuple(thresholds), 200e-12, 0.95, None, 90e-12, None, 20e-12)


def test_thresholds_are_interpolated_piecewise_between_the_measured_codes():
    codes = measure.LEVEL_CODES
    node = node_with_levels(codes, [cubic(code) for code in codes])
    for code in codes:
        assert node.level_threshold(code) == pytest.approx(cubic(code), abs=1e-12)
    # between the codes the chord of the cubic, not the cubic and not the line through 8 and 56
    for low, high in zip(codes[:-1], codes[1:]):
        for code in range(low + 1, high):
            share = (code - low) / (high - low)
            chord = cubic(low) + share * (cubic(high) - cubic(low))
            assert node.level_threshold(code) == pytest.approx(chord, abs=1e-12)
    assert node.level_threshold(12) - cubic(12) == pytest.approx(-2e-6 * 3 * 20 * 16, rel=0.2)
    line = cubic(8) + (11 - 8) * (cubic(56) - cubic(8)) / 48
    assert abs(node.level_threshold(11) - line) > 0.003
    # beyond the ends along the end segments
    assert node.level_threshold(0) == pytest.approx(cubic(8) - 8 * (cubic(16) - cubic(8)) / 8)
    assert node.level_threshold(63) == pytest.approx(cubic(56) + 7 * (cubic(56) - cubic(48)) / 8)
    every = node.level_threshold(np.arange(64))
    assert every.shape == (64,) and np.all(np.diff(every) < 0)


def test_level_code_is_the_nearest_interpolated_threshold_in_both_orders():
    codes = measure.LEVEL_CODES
    node = node_with_levels(codes, [cubic(code) for code in codes])
    for code in (0, 9, 11, 31, 50, 63):
        assert node.level_code(node.level_threshold(code) + 0.0001) == code
        assert node.level_code(node.level_threshold(code) - 0.0001) == code
    assert node.level_code(0.5) == 0 and node.level_code(-0.5) == 63
    rising = node_with_levels(codes, [-cubic(code) for code in codes])
    assert rising.level_code(-cubic(40)) == 40 and rising.level_code(0.5) == 63


@pytest.mark.parametrize("codes, thresholds", [
    ((8, 16, 24), (0.17, 0.11)),                        # a threshold missing
    ((8,), (0.17,)),                                     # one code only
    ((8, 16, 24), (0.17, np.nan, 0.05)),                 # a deck that read nothing
    ((8, 24, 16), (0.17, 0.05, 0.11)),                   # codes out of order
    ((8, 16, 24), (0.17, 0.11, 0.115)),                  # the threshold turns back
    ((8, 16, 24), (0.17, 0.17, 0.11)),                   # flat between two codes
])
def test_missing_or_garbled_thresholds_fail(codes, thresholds):
    node = node_with_levels(codes, thresholds)
    with pytest.raises(spice.SimulationError):
        node.level_threshold(12)
    with pytest.raises(spice.SimulationError):
        node.level_code(0.1)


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
    """Slicer edges 60 ps after the bench's, a summer that steps with the ramp, an error slicer whose
    threshold at each cycle is `threshold(cycle)`."""

    def __init__(self, schedule, scale, threshold):
        self.clock = schedule.ramp_start + np.arange(-3, len(schedule.ramp_levels) + 3) * measure.HALF_RATE + 60e-12
        self.levels = scale * np.asarray(schedule.ramp_levels)
        self.schedule, self.threshold = schedule, threshold

    half_rate = measure.HALF_RATE
    edge = measure.Clocked.edge

    def cycle(self, instant):
        cycle = int(np.floor((instant - self.schedule.ramp_start) / measure.HALF_RATE + 0.5))
        return min(max(cycle, 0), len(self.levels) - 1)

    def level(self, instants):
        return np.array([self.levels[self.cycle(instant)] for instant in instants])

    def decision(self, node, edge):
        assert node == "v(eqa)"
        cycle = self.cycle(edge + 20e-12)
        return int(self.levels[cycle] > self.threshold(cycle))

    def decisions(self, node, edges):
        return np.array([self.decision(node, edge) for edge in edges])


@pytest.mark.parametrize("threshold", [0.104, -0.052])
def test_ramp_threshold_lands_within_half_a_step(threshold):
    schedule = measure.Schedule("transfer")
    run = RampRun(schedule, 1.0, lambda cycle: threshold)
    edges = [run.edge(schedule.ramp_start + cycle * measure.HALF_RATE) for cycle in range(1, len(schedule.ramp_levels))]
    found = measure.crossing_level(run, "v(eqa)", edges, 20e-12, "transfer")
    assert abs(found - threshold) <= measure.TRANSFER_VOLTS / measure.TRANSFER_CYCLES + 1e-9


def segment_thresholds(schedule, thresholds):
    """Each cycle's threshold: that of the code whose settling cycle or ramp it belongs to."""
    owner = {read: index for index, reads in enumerate(schedule.level_reads) for read in [reads[0] - 1] + list(reads)}
    return lambda cycle: thresholds[owner.get(cycle, 0)]


def test_levels_deck_reads_each_code_within_half_a_step_in_its_own_order():
    schedule = measure.Schedule("levels")
    for shares in ((0.5, -0.8, 0.1, 0.7, -0.3, 0.6, -0.6), (-0.6, 0.6, -0.3, 0.7, 0.1, -0.8, 0.5)):
        wanted = [centre + share * measure.LEVEL_STEP * (reads - 1) / 2
                  for (_, _, centre, reads), share in zip(measure.LEVEL_PLACES, shares)]
        found = measure.level_thresholds(RampRun(schedule, 1.0, segment_thresholds(schedule, wanted)), schedule, 20e-12)
        assert len(found) == 7
        for value, expected in zip(found, wanted):
            assert abs(value - expected) <= measure.LEVEL_STEP / 2 + 1e-9


@pytest.mark.parametrize("shift", [0.0095, -0.0095])
def test_levels_deck_refuses_a_threshold_outside_its_ramp(shift):
    schedule = measure.Schedule("levels")
    wanted = [place[2] for place in measure.LEVEL_PLACES]
    wanted[[place[0] for place in measure.LEVEL_PLACES].index(40)] += shift
    with pytest.raises(spice.SimulationError, match="dLev code 40"):
        measure.level_thresholds(RampRun(schedule, 1.0, segment_thresholds(schedule, wanted)), schedule, 20e-12)


def test_summing_node_needs_every_deck():
    schedules = {kind: measure.Schedule(kind) for kind in measure.SUMMING_DECKS}
    with pytest.raises(spice.SimulationError, match="levels"):
        measure.summing_from_waves({kind: None for kind in ("taps", "fine", "transfer")}, schedules, VDD)


def test_block_comparison_reads_both_level_lines_per_code():
    import importlib.util
    spec = importlib.util.spec_from_file_location("compare_blocks", measure.spice.ROOT / "tools/compare_blocks.py")
    compare = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(compare)
    old = measure.SummingNode(None, 0.0, 0.0, (16, 40), (0.12, -0.06), 0.0, 0.9, None, 90e-12, None, np.nan)
    new = measure.SummingNode(None, 0.0, 0.0, (8, 56), (0.17, -0.178), 0.0, 0.9, None, 90e-12, None, 2e-11)
    lines = compare.level_lines(old, new)
    assert min(lines) == 8 and max(lines) == 56
    assert lines[16] == pytest.approx((0.12, 0.17 - 8 * 0.348 / 48))
    assert lines[50] == pytest.approx((-0.06 - 10 * 0.0075, 0.17 - 42 * 0.348 / 48))


def test_larger_threshold_error_keeps_its_sign_in_both_orders():
    assert measure.larger_error({"a": 0.0012, "b": -0.0021}) == -0.0021
    assert measure.larger_error({"b": -0.0021, "a": 0.0012}) == -0.0021
    assert measure.larger_error({"a": -0.0009, "b": 0.0016}) == 0.0016
    assert measure.larger_error({"b": 0.0016, "a": -0.0009}) == 0.0016
    for garbled in ({}, {"a": 0.001, "b": np.nan}, {"a": np.inf}):
        with pytest.raises(spice.SimulationError):
            measure.larger_error(garbled)


def test_trained_codes_are_placed_from_the_interpolation_and_the_tap_tables():
    codes = np.arange(64)
    taps = measure.TapTable(codes, -0.0027 * (codes - 32) - 0.0008)
    dc_taps = measure.TapTable(codes, 0.0025 * (codes - 32) - 0.0007)
    node = measure.SummingNode(taps, 27e-12, -0.001, measure.LEVEL_CODES, tuple(cubic(code) for code in measure.LEVEL_CODES),
                               200e-12, 0.95, None, 90e-12, dc_taps, 20e-12)
    places = measure.trained_places(node, (50, 11, 50))
    assert [place[:2] for place in places] == [(11, 56), (50, 10)]
    for code, offset, centre, reads in places:
        assert reads == measure.TRAINED_LEVEL_READS
        added = -taps.weights[32] - 2 * taps.weights[offset] + dc_taps.weights[32]
        assert centre + added == pytest.approx(node.level_threshold(code))
        assert abs(centre) <= 0.0027
    # past what h3 and h4 reach, the input ramps through the rest
    far = measure.trained_places(node, (0,))[0]
    assert far[1] == 63 and far[2] > 0.01
    schedule = measure.Schedule("levels", places=places)
    assert schedule.level_codes == (11, 50) and [len(reads) for reads in schedule.level_reads] == [7, 7]
    assert schedule.stop == pytest.approx(measure.READ_START + 16.5 * measure.HALF_RATE) and schedule.stepped
    assert schedule.slot_codes == ({"lev": 11, "h3": 56, "h4": 56}, {"lev": 50, "h3": 10, "h4": 10})


class SlicerRamp:
    """A slicer ramp of known levels and decisions, -1 where the slicer had not resolved."""

    def __init__(self, bits, levels):
        self.bits, self.levels = np.asarray(bits), np.asarray(levels, dtype=float)

    def decisions(self, node, edges):
        return self.bits[np.asarray(edges, dtype=int)]

    def level(self, instants):
        return self.levels[np.asarray(instants, dtype=int)]


def test_a_ramp_read_on_the_threshold_gives_its_own_level():
    levels = [-0.012, -0.008, -0.004, -0.0005, 0.0035, 0.0075]
    edges = np.arange(6)
    assert measure.crossing_level(SlicerRamp([0, 0, 0, 1, 1, 1], levels), "v(dqa)", edges, 0, "ramp") == pytest.approx(-0.00225)
    assert measure.crossing_level(SlicerRamp([0, 0, 0, -1, 1, 1], levels), "v(dqa)", edges, 0, "ramp") == pytest.approx(-0.0005)
    # an undecided read away from the change, or two of them, is no crossing
    for bits in ([0, -1, 0, 1, 1, 1], [0, 0, -1, -1, 1, 1], [-1, 0, 0, 1, 1, 1], [0, 0, 1, -1, 1, 1]):
        with pytest.raises(spice.SimulationError):
            measure.crossing_level(SlicerRamp(bits, levels), "v(dqa)", edges, 0, "ramp")
