"""Known answers of how a training run on the model is reported."""

import numpy as np
import pytest

from model import spice, training

STATE = {name: index for index, name in enumerate(training.STATES)}


def run(states, trained_from=None, failed=False, reason="", detector="", track_range=False):
    """A training result whose trace holds one row per cycle in the given states."""
    cycles = np.arange(len(states))
    trained = np.zeros(len(states), dtype=int) if trained_from is None else (cycles >= trained_from).astype(int)
    trace = {"cycle": cycles, "state": np.array([STATE[state] for state in states]), "trained": trained}
    codes = {"h2": 32, "h3": 32, "h4": 32, "dc": 32, "lev": 32}
    return training.Training(codes_a=codes, codes_b=codes, trace=trace, trained=bool(trained[-1]), failed=failed,
                             reason=reason, detector=detector, state=states[-1], words=len(states),
                             track_range=track_range, counters={})


def test_trained_run_reports_its_cycle():
    done = training.outcome(run(["CAL"] * 3 + ["CHECK"] * 4 + ["TRACK"] * 2, trained_from=7))
    assert (done.trained, done.words, done.code, done.reason) == (True, 7, 0, "")


def test_cal_timeout_is_a_failure_with_its_code_and_state():
    done = training.outcome(run(["CAL"] * 5 + ["FAIL"] * 2, failed=True, reason="cal_timeout", detector="a"))
    assert not done.trained
    assert done.code == 1
    assert done.reason == "failed in CAL with cal_timeout"


def test_range_failure_names_its_detector_and_state():
    done = training.outcome(run(["CAL", "COARSE", "FINE", "FAIL"], failed=True, reason="range_h4", detector="b"))
    assert (done.trained, done.code) == (False, 4)
    assert done.reason == "failed in FINE with range_h4 on detector B"
    # a different code for a different rail, so the figure is no constant
    assert training.outcome(run(["COARSE", "FAIL"], failed=True, reason="range_h2", detector="a")).code == 2


def test_unfinished_run_is_not_trained():
    done = training.outcome(run(["CAL", "COARSE", "CHECK", "CHECK"]))
    assert (done.trained, done.code, done.words) == (False, 0, None)
    assert "still in CHECK" in done.reason


def test_trained_too_late_for_the_ramp():
    late, early = run(["CHECK"] * 6 + ["TRACK"] * 4, trained_from=6), run(["CHECK"] * 3 + ["TRACK"] * 7, trained_from=3)
    assert not training.outcome(late, before=5).trained
    assert training.outcome(late, before=7).trained
    assert training.outcome(early, before=5).trained
    assert "not before cycle 5" in training.outcome(late, before=5).reason


def test_garbled_results_raise():
    broken = run(["CAL", "FAIL"], failed=True, reason="cal_timeout")
    del broken.trace["trained"]
    with pytest.raises(ValueError):
        training.outcome(broken)
    with pytest.raises(ValueError):
        training.outcome(run(["CAL", "FAIL"], failed=True, reason="range_h9"))
    odd = run(["CAL", "COARSE"])
    odd.state = "IDLE"
    with pytest.raises(ValueError):
        training.outcome(odd)
    with pytest.raises(ValueError):
        training.outcome(run(["CAL", "TRACK"], trained_from=1), before=0)


def test_bench_reports_both_trainings(capsys, lane_bench):
    good = run(["CAL"] * 3 + ["CHECK"] * 4 + ["TRACK"] * 2, trained_from=7)
    quick = run(["FINE"] * 2 + ["CHECK"] * 3, trained_from=4)
    assert lane_bench.report_training(good, quick)
    figures = spice.printed_figures(capsys.readouterr().out)
    assert (figures["trained"], figures["training_reason"], figures["words_to_train"], figures["words_to_retrain"]) == (1, 0, 7, 4)

    # a failure in either training clears trained and names its reason
    broken = run(["CAL", "COARSE", "FAIL"], failed=True, reason="range_h3", detector="a")
    for first, second, which, code in ((broken, quick, "first", 3), (good, broken, "second", 3),
                                       (good, run(["FINE"] * 5), "second", 0)):
        assert not lane_bench.report_training(first, second)
        captured = capsys.readouterr()
        figures = spice.printed_figures(captured.out)
        assert (figures["trained"], figures["training_reason"]) == (0, code)
        assert f"the {which} training on the model" in captured.err
        assert ("words_to_train" in figures) == (first is good)
    # retrained too late for the ramp
    assert not lane_bench.report_training(good, quick, before=3)
    assert "not before cycle 3" in capsys.readouterr().err
