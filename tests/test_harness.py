"""Known answers of the training harness: code latency, sign tags, stale updates and the codes at trained."""

import shutil

import numpy as np
import pytest

from model import cosim, training, uisim

RTL = training.RTL
QUIET = {"h2": 32, "h3": 32, "h4": 32, "dc": 32, "lev": 32}


def flat_view():
    """A detector that sees nothing but noise-free zero, with its error slicer deciding on the dLev code alone."""
    zeros = np.zeros(len(uisim.LAGS))
    levels = np.where(np.arange(64) < 32, 0.1, -0.1)
    return uisim.DetectorView(zeros, np.zeros(64), np.zeros(64), levels, 0.05)


def codes(lev):
    return dict(QUIET, lev=lev)


def test_a_code_reaches_the_second_half_of_a_group_two_cycles_on_and_all_of_it_three_on():
    pipeline = cosim.Pipeline(uisim.Link(flat_view(), flat_view(), noise_rms=0, seed_name="latency"))
    change = 6
    presented = []
    for cycle in range(12):
        lev = 40 if cycle >= change else 10
        presented.append(pipeline.step(codes(lev), codes(lev), 0, 1)[1])
    assert presented[change + 1] == 0
    assert presented[change + 2] == 0xf0
    assert presented[change + 3] == 0xff
    assert presented[change + 4] == 0xff


def test_a_change_of_s_tags_its_words_one_cycle_after_the_code_flops():
    pipeline = cosim.Pipeline(uisim.Link(flat_view(), flat_view(), noise_rms=0, seed_name="signs"))
    flip = 20
    tags = []
    for cycle in range(30):
        pipeline.step(QUIET, QUIET, 1 if cycle < 10 else 0, 0 if cycle >= flip else 1)
        tags.append(pipeline.presented_signs)
    # codes formed in CAL carry no sign, and the last of them is flopped on the edge after cal falls
    assert tags[12] == (0, 0)
    assert tags[13] == (0, 1)
    assert tags[14] == (1, 1)
    # s turns to -1 after edge 20, the flops take it on edge 21, and the words follow
    assert tags[22] == (1, 1)
    assert tags[23] == (1, -1)
    assert tags[24] == (-1, -1)
    signs = np.array(pipeline.link.signs).reshape(-1, 8)
    assert list(signs[21]) == [1] * 4 + [-1] * 4


def test_stale_count_takes_the_sign_in_both_orders():
    count = cosim.StaleCount()
    count.edge([0, 0, 0], (0, 0), 1, 1)
    count.edge([1, 1, 0], (0, 1), 1, 1)
    assert (count.stale, count.updates) == (0, 0)
    count.edge([2, 1, 1], (1, 1), 1, 0)
    assert (count.stale, count.updates) == (0, 2)
    count.edge([3, 2, 1], (1, -1), 1, 0)
    assert (count.stale, count.updates) == (2, 4)
    count.edge([4, 2, 1], (-1, -1), 0, 0)
    assert (count.stale, count.updates) == (2, 5)
    count.edge([5, 2, 1], (-1, -1), 1, 0)
    count.edge([6, 2, 1], (1, 1), 0, 0)
    assert (count.stale, count.updates) == (4, 7)
    count.edge([0, 0, 0], (1, -1), 1, 0, counted=False)
    count.edge([0, 0, 0], (1, -1), 1, 0)
    assert (count.stale, count.updates) == (4, 7)


def test_codes_are_those_of_the_edge_where_trained_rises():
    record = training.CodeRecord()
    for cycle, trained, code in ((0, 0, 10), (1, 0, 11), (2, 1, 12), (3, 1, 13), (4, 0, 14), (5, 1, 15)):
        record.edge(cycle, trained, code, code + 100)
    assert (record.codes, record.cycle) == ((12, 112), 2)
    unfinished = training.CodeRecord()
    for cycle in range(4):
        unfinished.edge(cycle, 0, cycle, cycle)
    assert (unfinished.codes, unfinished.cycle) == ((3, 3), None)


def quiet_view():
    cursors = np.zeros(len(uisim.LAGS))
    cursors[list(uisim.LAGS).index(0)] = 0.1
    weights = (32 - np.arange(64)) * 1.6e-3
    return uisim.DetectorView(cursors, weights, weights, np.linspace(0.25, -0.25, 64), 0.0)


def quiet_link():
    return uisim.Link(quiet_view(), quiet_view(), noise_rms=1e-3, seed_name="harness test")


def stale_updates(monkeypatch, tmp_path, words):
    """Stale updates over a run into COARSE, with the RTL's discard count set to `words` in a copy."""
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    top = copy / "rx_digital.sv"
    text = top.read_text()
    assert "STALE_WORDS = 3'd5;" in text
    top.write_text(text.replace("STALE_WORDS = 3'd5;", f"STALE_WORDS = 3'd{words};"))
    monkeypatch.setattr(training, "RTL", copy)
    result = training.train(quiet_link(), 800, name="pytest")
    assert result.state == "COARSE" and result.level_updates > 1000
    return result.stale_level_updates


def test_discarding_five_words_leaves_no_stale_update(monkeypatch, tmp_path):
    assert stale_updates(monkeypatch, tmp_path, 5) == 0


def test_stale_updates_grow_with_each_word_kept(monkeypatch, tmp_path):
    # Deliberate test bug: the RTL discards fewer words than its pipeline takes.
    one, three = stale_updates(monkeypatch, tmp_path / "one", 4), stale_updates(monkeypatch, tmp_path / "three", 2)
    assert one > 20
    assert 2 * one < three < 4 * one


def test_harness_records_codes_of_the_edge_where_trained_rises():
    writes = [(2, 0x03, 1), (3, 0x04, 1)]
    result = training.train(quiet_link(), 1600, writes=writes, stop="trained", name="pytest")
    assert result.trained and result.trained_at is not None
    row = int(np.searchsorted(result.trace["cycle"], result.trained_at))
    assert result.trace["trained"][row] == 1 and result.trace["trained"][row - 1] == 0
    assert result.codes_a == training.unpack_codes(result.trace["codes_a"][row])
    assert result.codes_b == training.unpack_codes(result.trace["codes_b"][row])


@pytest.mark.parametrize("missing", ["trained_at", "stale_level_updates"])
def test_a_result_without_its_fields_fails(monkeypatch, missing):
    real = training.run_cosim

    def broken(*args, **kwargs):
        result = real(*args, **kwargs)
        del result[missing]
        return result

    monkeypatch.setattr(training, "run_cosim", broken)
    with pytest.raises(KeyError):
        training.train(quiet_link(), 16, name="pytest")


STORED = {"a": {"h2": 400, "h3": 452, "h4": 488, "dc": 515, "m": 272, "z": 500},
          "b": {"h2": 417, "h3": 470, "h4": 503, "dc": 530, "m": 240, "z": 520}}


def test_counter_loads_take_either_form_and_refuse_a_wide_value():
    writes = training.counter_loads(3, STORED)
    assert [cycle for cycle, _, _ in writes] == list(range(3, 15))
    assert [address for _, address, _ in writes] == list(range(0x10, 0x16)) + list(range(0x18, 0x1e))
    assert writes[0][2] == 400 and writes[6][2] == 417 and writes[-1][2] == 520
    read_back = {(detector, name): value for detector, values in STORED.items() for name, value in values.items()}
    assert training.counter_loads(3, read_back) == writes
    with pytest.raises(ValueError):
        training.counter_loads(3, {**STORED, "b": {**STORED["b"], "z": 1024}})
    with pytest.raises(KeyError):
        training.counter_loads(3, {"a": STORED["a"]})


def test_retraining_starts_in_fine_from_the_loaded_codes():
    result = training.retrain(quiet_link(), STORED, 48, stop=None, name="pytest")
    assert result.cpu_seconds > 0
    trace = result.trace
    release = training.STORED_FORCE + 13
    forced = (trace["cycle"] > training.STORED_FORCE) & (trace["cycle"] <= release)
    assert np.all(trace["cal"][forced] == 0)
    assert np.all(trace["state"][forced] == training.STATES.index("CAL"))
    loaded = int(np.searchsorted(trace["cycle"], release))
    for detector in "ab":
        codes = training.unpack_codes(trace[f"codes_{detector}"][loaded])
        stored = STORED[detector]
        assert {tap: codes[tap] for tap in ("h2", "h3", "h4", "dc")} == {tap: stored[tap] >> 4 for tap in ("h2", "h3", "h4", "dc")}
        assert codes["lev"] in ((stored["z"] >> 4) - (stored["m"] >> 4), (stored["z"] >> 4) + (stored["m"] >> 4))
    after = trace["state"][trace["cycle"] > release + 1]
    assert len(after) > 20 and np.all(after == training.STATES.index("FINE"))
