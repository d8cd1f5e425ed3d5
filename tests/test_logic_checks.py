"""Known answers of what the logic bench reads from a run and from the model, and of the harness itself."""

import numpy as np
import pytest

from model import logic_checks, training, uisim
from model.stateye import TapTable

LSB = 1.6e-3
TABLE = TapTable(np.arange(64), (32 - np.arange(64)) * LSB)


def view(transfer=None, threshold=0.0, **lags):
    cursors = np.zeros(len(uisim.LAGS))
    for name, value in lags.items():
        cursors[list(uisim.LAGS).index(int(name[1:]))] = value
    return uisim.DetectorView(cursors, TABLE.weights, TABLE.weights, np.linspace(0.25, -0.25, 64), threshold,
                              transfer)


def test_zero_forced_codes_cancel_the_cursors_and_the_offset():
    codes, chosen = logic_checks.zero_forced(view(h0=0.1, h2=16 * LSB, h3=-8 * LSB, h4=0.0, threshold=8 * LSB), TABLE)
    assert codes == {"h2": 48, "h3": 24, "h4": 32, "dc": 24}
    assert chosen[2][1] == pytest.approx(-16 * LSB)


def test_data_level_is_the_cursor_once_the_taps_cancel():
    detector = view(h0=0.1, h2=0.02)
    chosen = logic_checks.zero_forced(detector, TABLE)[1]
    assert logic_checks.data_level(detector, chosen, 0.0) == pytest.approx(0.1, abs=LSB)
    halved = view(transfer=lambda volts: 0.5 * volts, h0=0.1)
    assert logic_checks.data_level(halved, {}, 0.0) == pytest.approx(0.05)
    # an uncancelled h2 spreads the ones, but the medians stay a cursor apart
    assert logic_checks.data_level(view(h0=0.1, h2=0.02), {}, 0.0) == pytest.approx(0.1, abs=0.021)


def test_level_step_and_zero_code():
    thresholds = np.linspace(0.25, -0.25, 64)
    assert logic_checks.level_step(thresholds) == pytest.approx(-0.5 / 63)
    with pytest.raises(ValueError):
        logic_checks.level_step(thresholds[::-1])
    assert logic_checks.zero_code(thresholds, 0.0) in (31, 32)
    assert logic_checks.zero_code(thresholds, 0.1) == 19
    assert logic_checks.zero_code(thresholds[::-1], 0.1) == 44


def trace_of(words, latency=1):
    """A trace as the harness records it, with word made from dout as the demux makes it,
    `latency` cycles after the falling-edge capture."""
    cycles = np.arange(words)
    data = (cycles * 37 + 5) % 256
    word, clock = np.zeros(words, dtype=int), np.zeros(words, dtype=int)
    for n in range(1, words):
        clock[n] = 1 - clock[n - 1]
        word[n] = word[n - 1]
        if clock[n - 1] == 1 and n >= 2 + latency:
            word[n] = data[n - 2 - latency] | data[n - 1 - latency] << 8
    return {"cycle": cycles, "word": word, "word_clk": clock, "dout": data}


def test_word_check_counts_early_changes_and_wrong_order():
    trace = trace_of(40)
    assert logic_checks.word_errors(trace) == 0
    assert logic_checks.word_errors(trace_of(40, latency=0)) > 0
    assert logic_checks.word_errors(trace_of(40, latency=2)) > 0
    early = dict(trace, word=trace["word"].copy())
    rising = np.nonzero((trace["word_clk"][:-1] == 0) & (trace["word_clk"][1:] == 1))[0][3] + 1
    early["word"][rising] ^= 1
    assert logic_checks.word_errors(early) == 1
    swapped = dict(trace, word=((trace["word"] >> 8) | (trace["word"] & 255) << 8))
    assert logic_checks.word_errors(swapped) > 0


def test_word_check_refuses_a_garbled_trace():
    trace = trace_of(40)
    with pytest.raises(ValueError):
        logic_checks.word_errors(dict(trace, cycle=trace["cycle"] * 2))
    assert logic_checks.word_errors(dict(trace, word=np.zeros(40, dtype=int))) > 0
    with pytest.raises(ValueError):
        logic_checks.word_errors(dict(trace, word_clk=np.zeros(40, dtype=int)))
    with pytest.raises(KeyError):
        logic_checks.word_errors({"cycle": trace["cycle"]})


def test_codes_pack_and_unpack():
    codes = {"h2": 1, "h3": 2, "h4": 63, "dc": 0, "lev": 40}
    assert training.unpack_codes(training.pack_codes(codes)) == codes
    assert training.unpack_codes(1) == {"h2": 1, "h3": 0, "h4": 0, "dc": 0, "lev": 0}
    with pytest.raises(ValueError):
        training.unpack_codes(1 << 30)


def quiet_link():
    return uisim.Link(view(h0=0.1), view(h0=0.1), noise_rms=1e-3, seed_name="harness test")


def test_harness_runs_the_logic_from_reset():
    result = training.train(quiet_link(), 64, name="pytest")
    assert result.words == 64
    assert result.state == "CAL" and not result.trained and not result.failed
    assert np.all(result.trace["cal"] == 1)
    assert training.unpack_codes(result.trace["codes_a"][0]) == {"h2": 32, "h3": 32, "h4": 32, "dc": 32, "lev": 32}
    assert len(result.link.decisions) == 8 * 64
    assert np.array_equal(result.trace["lev_b"], result.trace["codes_b"] >> 24)
    assert result.counters[("a", "m")] == 256


def test_harness_refuses_bad_requests(monkeypatch):
    with pytest.raises(ValueError):
        training.train(quiet_link(), 0)
    with pytest.raises(ValueError):
        training.train(quiet_link(), 10, writes=[(20, 0, 1)])
    with pytest.raises(ValueError):
        training.train(quiet_link(), 10, stop="locked")
    monkeypatch.setattr(training, "SOURCES", training.SOURCES + ("missing_module",))
    with pytest.raises(training.HarnessError):
        training.train(quiet_link(), 10)
