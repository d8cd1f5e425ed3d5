"""Known answers of the margin scan over sampling phase and decision threshold."""

import numpy as np
import pytest
from scipy import special

from model import spice, stateye
from model.lanemodel import LaneModel

UI = 500e-12
FLAT = np.zeros(64)
QUIET = {"h2": 32, "h3": 32, "h4": 32, "dc": 32}
PHASES = np.arange(-250e-12, 251e-12, 5e-12)
THRESHOLDS = np.arange(-150e-3, 150.5e-3, 1e-3)


def q_inverse(rate):
    return -special.ndtri(rate)


def triangle(height=0.1, rise=200e-12, fall=200e-12, threshold=0.0):
    """A lone cursor rising over `rise` to its peak at zero and falling over `fall`, on no other cursor."""
    time = np.arange(-3e-9, 15e-9, 1e-12)
    volts = height * np.clip(np.where(time < 0, 1 + time / rise, 1 - time / fall), 0, None)
    return stateye.Detector(stateye.Pulse(time, volts, UI), 0.0, FLAT, FLAT, threshold)


def edge(height, slope_time, rate=1e-12, noise=1e-3):
    """Phase from the peak at which a cursor falling linearly to zero over slope_time has Q(v / noise) = rate."""
    return slope_time * (1 - q_inverse(rate) * noise / height)


def test_phase_opening_of_a_lone_cursor():
    scan = stateye.margin_scan(triangle(), QUIET, PHASES, THRESHOLDS, jitter_rms=0)
    phase, _ = stateye.margins({"a": scan})["a"]
    # 200 ps * (1 - 7.034 mV / 100 mV) either side of the peak
    assert edge(0.1, 200e-12) == pytest.approx(185.93e-12, abs=0.01e-12)
    assert phase.low == pytest.approx(-edge(0.1, 200e-12), abs=1e-12)
    assert phase.high == pytest.approx(edge(0.1, 200e-12), abs=1e-12)
    # twice the noise narrows it by 7 percent of the slope
    noisy = stateye.margin_scan(triangle(), QUIET, PHASES, THRESHOLDS, noise_rms=2e-3, jitter_rms=0)
    assert stateye.margins({"a": noisy})["a"][0].width == pytest.approx(2 * edge(0.1, 200e-12, noise=2e-3), abs=2e-12)


def test_uneven_slopes_put_the_best_phase_on_the_slow_side():
    scan = stateye.margin_scan(triangle(rise=80e-12, fall=200e-12), QUIET, PHASES, THRESHOLDS, jitter_rms=0)
    phase, _ = stateye.margins({"a": scan})["a"]
    assert phase.low == pytest.approx(-edge(0.1, 80e-12), abs=1e-12)
    assert phase.high == pytest.approx(edge(0.1, 200e-12), abs=1e-12)
    assert phase.centre == pytest.approx(0.5 * (edge(0.1, 200e-12) - edge(0.1, 80e-12)), abs=1e-12)
    assert phase.centre > 50e-12


def test_threshold_opening_and_its_centre():
    # at the peak a one is wrong with Q((h0 - t) / noise) and a zero with Q((h0 + t) / noise), halved
    half = 0.1 - q_inverse(2e-12) * 1e-3
    scan = stateye.margin_scan(triangle(), QUIET, PHASES, THRESHOLDS, jitter_rms=0)
    _, threshold = stateye.margins({"a": scan})["a"]
    assert threshold.low == pytest.approx(-half, abs=0.1e-3)
    assert threshold.high == pytest.approx(half, abs=0.1e-3)
    # a slicer threshold 10 mV high leaves the eye's centre 10 mV below the trained decision level
    raised = stateye.margin_scan(triangle(threshold=0.01), QUIET, PHASES, THRESHOLDS, jitter_rms=0)
    _, threshold = stateye.margins({"a": raised})["a"]
    assert threshold.centre == pytest.approx(-0.01, abs=0.1e-3)
    assert threshold.width == pytest.approx(2 * half, abs=0.2e-3)


def test_grid_follows_the_rate_at_a_known_point():
    scan = stateye.margin_scan(triangle(), QUIET, PHASES, THRESHOLDS, jitter_rms=0)
    # 150 ps from the peak the cursor is 25 mV; 20 mV above the decision level a zero is 45 mV off
    # and a one 5 mV, so the ones' tail sets the rate
    row = list(np.round(PHASES * 1e12)).index(150)
    column = list(np.round(THRESHOLDS * 1e3)).index(20)
    expected = 0.5 * (special.ndtr(-5.0) + special.ndtr(-45.0))
    assert scan.log10_ber[row, column] == pytest.approx(np.log10(expected), abs=0.02)


def test_scan_at_the_trained_threshold_is_the_bathtub():
    wide = triangle(rise=300e-12, fall=300e-12)
    phases = PHASES
    scan = stateye.margin_scan(wide, QUIET, phases, THRESHOLDS)
    tub = np.log10(np.maximum(stateye.bathtub(wide, QUIET, phases), 1e-30))
    from_scan = stateye.opening(phases, scan.phase_cut(0.0))
    from_tub = stateye.opening(phases, tub)
    assert from_scan.low == pytest.approx(from_tub.low, abs=0.5e-12)
    assert from_scan.high == pytest.approx(from_tub.high, abs=0.5e-12)
    # jitter narrows the opening against the same pulse without it
    still = stateye.opening(phases, stateye.margin_scan(wide, QUIET, phases, THRESHOLDS, jitter_rms=0).phase_cut(0.0))
    assert from_scan.width < still.width - 40e-12


def synthetic(half_phase, half_threshold, centre=0.0, phases=PHASES):
    """A grid whose 1e-12 contour is an ellipse of the given half widths about (centre, 0)."""
    phase, threshold = np.meshgrid(phases, THRESHOLDS, indexing="ij")
    spread = ((phase - centre) / half_phase) ** 2 + (threshold / half_threshold) ** 2
    return stateye.MarginScan(phases, THRESHOLDS, np.minimum(-20 + 8 * spread, 0))


def test_worse_detector_in_both_orders():
    narrow = synthetic(100e-12, 90e-3, centre=10e-12)
    wide = synthetic(140e-12, 70e-3, centre=-20e-12)
    for order in (("a", "b"), ("b", "a")):
        scans = {order[0]: narrow, order[1]: wide}
        worse = stateye.worse_margins(stateye.margins(scans))
        assert worse.phase_detector == order[0]
        assert worse.phase.width == pytest.approx(200e-12, abs=0.5e-12)
        assert worse.threshold_detector == order[1]
        # read at the trained phase, 20 ps off the wide one's centre
        assert worse.threshold.width == pytest.approx(140e-3 * np.sqrt(1 - (20 / 140) ** 2), abs=0.5e-3)
        # the narrow one's late edge and the wide one's early edge
        assert worse.shared.low == pytest.approx(-90e-12, abs=0.5e-12)
        assert worse.shared.high == pytest.approx(110e-12, abs=0.5e-12)


def test_closed_eye_has_no_opening():
    scan = stateye.margin_scan(triangle(height=0.005), QUIET, PHASES, THRESHOLDS, jitter_rms=0)
    phase, threshold = stateye.margins({"a": scan})["a"]
    assert phase.width == 0 and threshold.width == 0
    assert phase.low == pytest.approx(0, abs=5e-12)


def test_garbled_input_fails():
    good = triangle()
    with pytest.raises(ValueError):
        stateye.margin_scan(good, QUIET, [], THRESHOLDS)
    with pytest.raises(ValueError):
        stateye.margin_scan(good, QUIET, PHASES, np.array([0.0, np.nan, 0.01]))
    with pytest.raises(ValueError):
        stateye.margin_scan(good, QUIET, PHASES[::-1], THRESHOLDS)
    with pytest.raises(ValueError):
        stateye.margin_scan(good, dict(QUIET, dc=64), PHASES, THRESHOLDS)
    grid = np.full((len(PHASES), len(THRESHOLDS)), -20.0)
    with pytest.raises(ValueError):
        stateye.MarginScan(PHASES, THRESHOLDS, grid[:, :-1])
    grid[3, 4] = np.nan
    with pytest.raises(ValueError):
        stateye.MarginScan(PHASES, THRESHOLDS, grid)
    with pytest.raises(ValueError):
        stateye.margins({})
    with pytest.raises(ValueError):
        stateye.worse_margins({})
    with pytest.raises(ValueError):
        stateye.opening(PHASES, np.full(len(PHASES) - 1, -20.0))
    with pytest.raises(ValueError):
        stateye.opening(PHASES, np.full(len(PHASES), np.nan))


def test_opening_past_either_end_is_read_there_and_flagged():
    # the rate crosses 1e-12 at +100 ps, and the other edge lies past the scan's start
    falling = np.where(np.round(PHASES * 1e12) < 100, -20.0, -4.0)
    for axis, rates, clipped in ((PHASES, falling, "low"), (-PHASES[::-1], falling[::-1], "high")):
        found = stateye.opening(axis, rates)
        assert (found.low_clipped, found.high_clipped) == (clipped == "low", clipped == "high")
        edge = found.low if clipped == "low" else found.high
        inner = found.high if clipped == "low" else found.low
        assert abs(edge) == pytest.approx(250e-12)
        # log10 runs from -20 to -4 between 95 and 100 ps, so -12 falls half way
        assert abs(inner) == pytest.approx(97.5e-12, abs=0.01e-12)
    both = stateye.opening(PHASES, np.full(len(PHASES), -20.0))
    assert (both.low, both.high, both.low_clipped, both.high_clipped) == (PHASES[0], PHASES[-1], True, True)
    # the shared interval is clipped only where every detector's is
    one = stateye.Opening(-250e-12, 90e-12, True, False)
    other = stateye.Opening(-200e-12, 250e-12, False, True)
    open_both = stateye.Opening(-250e-12, 250e-12, True, True)
    for found in ({"a": (one, one), "b": (other, other)}, {"a": (other, other), "b": (one, one)}):
        shared = stateye.worse_margins(found).shared
        assert (shared.low, shared.high, shared.low_clipped, shared.high_clipped) == (-200e-12, 90e-12, False, False)
    shared = stateye.worse_margins({"a": (one, one), "b": (open_both, open_both)}).shared
    assert (shared.low_clipped, shared.high_clipped) == (True, False)


def two_triangles(fall_a, fall_b, rise=200e-12, instant=0.0):
    """A lane model with a lone cursor on each detector, both sampled at the same instant."""
    pulses = {"a": triangle(rise=rise, fall=fall_a).pulse, "b": triangle(rise=rise, fall=fall_b).pulse}
    return LaneModel(pulses, {"a": instant, "b": instant}, FLAT, FLAT, 0.0, None, FLAT)


def test_bench_scans_a_ui_either_side_and_prints_the_worse_detector(capsys, lane_bench):
    for falls, worse in (((200e-12, 150e-12), "b"), ((150e-12, 200e-12), "a")):
        scans = lane_bench.margin_scans(two_triangles(*falls), {"a": QUIET, "b": QUIET})
        phases, thresholds = scans["a"].phases, scans["a"].thresholds
        assert phases[0] == pytest.approx(-UI) and phases[-1] == pytest.approx(UI) and 0.0 in phases
        # 1.2 times the larger cursor, up to the next 10 mV
        assert thresholds[0] == pytest.approx(-0.12) and thresholds[-1] == pytest.approx(0.12) and 0.0 in thresholds
        lane_bench.report_margins(scans)
        printed = spice.printed_figures(capsys.readouterr().out)
        narrower = stateye.margins(scans)[worse][0].width * 1e12
        assert printed["margin_phase_ps"] == pytest.approx(narrower, rel=1e-5)
        assert printed["margin_phase_ps"] < max(printed["margin_phase_a_ps"], printed["margin_phase_b_ps"]) - 10
        assert (printed["margin_early_open"], printed["margin_late_open"], printed["margin_threshold_open"]) == (0, 0, 0)


def test_eye_open_past_the_scan_is_printed_at_its_end_and_flagged(capsys, lane_bench):
    phases = np.arange(-100, 101) * 5e-12
    wide = synthetic(600e-12, 80e-3, centre=150e-12, phases=phases)
    narrow = synthetic(300e-12, 80e-3, centre=-50e-12, phases=phases)
    beyond = synthetic(800e-12, 80e-3, phases=phases)
    # the late edge at +750 ps lies past the scan, so it reads +500 ps
    for order in (("a", "b"), ("b", "a")):
        lane_bench.report_margins({order[0]: wide, order[1]: beyond})
        captured = capsys.readouterr()
        printed = spice.printed_figures(captured.out)
        assert printed["margin_early_ps"] == pytest.approx(-450, abs=0.5)
        assert printed["margin_late_ps"] == pytest.approx(500, abs=1e-6)
        assert printed["margin_centre_ps"] == pytest.approx(25, abs=0.5)
        assert printed["margin_phase_ps"] == pytest.approx(950, abs=0.5)
        assert printed[f"margin_phase_{order[1]}_ps"] == pytest.approx(1000, abs=1e-6)
        assert (printed["margin_early_open"], printed["margin_late_open"], printed["margin_threshold_open"]) == (1, 1, 0)
        assert "late end of the margin scan still lies inside the opening of detector A and B" in captured.err
        assert "early end of the margin scan still lies inside the opening of detector " + order[1].upper() in captured.err
    # inside the scan on both sides, nothing is flagged
    lane_bench.report_margins({"a": wide, "b": narrow})
    captured = capsys.readouterr()
    printed = spice.printed_figures(captured.out)
    assert (printed["margin_early_ps"], printed["margin_late_ps"]) == (pytest.approx(-350, abs=0.5), pytest.approx(250, abs=0.5))
    assert printed["margin_late_open"] == 1 and printed["margin_early_open"] == 0
    assert "detector A" in captured.err and "detector B" not in captured.err


def test_centred_lane_samples_at_the_middle_of_the_shared_opening(capsys, lane_bench):
    # the fast rise puts the pulse's instant near the early edge
    lane_model = two_triangles(200e-12, 150e-12, rise=80e-12, instant=-10e-12)
    scans = lane_bench.margin_scans(lane_model, {"a": QUIET, "b": QUIET})
    moved, move = lane_bench.centred(lane_model, scans)
    assert move == pytest.approx(stateye.worse_margins(stateye.margins(scans)).shared.centre, rel=1e-9)
    # jitter eats a little more of the steep edge, so the centre lies within a few ps of the jitter-free one
    expected = 0.5 * (edge(0.1, 150e-12) - edge(0.1, 80e-12)) + 10e-12
    assert move == pytest.approx(expected, abs=3e-12)
    assert moved.instants == {name: pytest.approx(-10e-12 + move) for name in ("a", "b")}
    assert lane_model.instants == {"a": -10e-12, "b": -10e-12}
    worse = lane_bench.report_margins(lane_bench.margin_scans(moved, {"a": QUIET, "b": QUIET}))
    assert worse.shared.centre == pytest.approx(0.0, abs=0.5e-12)
    # a closed eye has no centre, so the instant stays
    closed = two_triangles(200e-12, 200e-12)
    closed.pulses = {name: stateye.Pulse(pulse.time, 0.05 * pulse.volts, UI) for name, pulse in closed.pulses.items()}
    same, move = lane_bench.centred(closed, lane_bench.margin_scans(closed, {"a": QUIET, "b": QUIET}))
    assert move == 0.0 and same.instants == closed.instants
    assert "share no phase opening" in capsys.readouterr().err
