"""Known answers of the statistical eye."""

import numpy as np
import pytest
from scipy import special

from model import stateye

UI = 500e-12
FLAT = np.zeros(64)
QUIET = {"h2": 32, "h3": 32, "h4": 32, "dc": 32}


def pulse_of(cursors, width=0.2e-9):
    """Sum of narrow triangles, one per listed cursor lag, so the cursors are exact at the instant."""
    time = np.arange(-3e-9, 15e-9, 1e-12)
    volts = np.zeros_like(time)
    for lag, value in cursors.items():
        volts += value * np.clip(1 - np.abs(time - lag * UI) / width, 0, None)
    return stateye.Pulse(time, volts, UI)


def detector(cursors, threshold=0.0, taps=FLAT, dc=FLAT, transfer=None, width=0.2e-9):
    return stateye.Detector(pulse_of(cursors, width), 0.0, taps, dc, threshold, transfer)


def q_inverse(rate):
    return -special.ndtri(rate)


def test_single_cursor_with_noise_only():
    eye = stateye.statistical_eye(detector({0: 0.1}), QUIET, jitter_rms=0)
    assert q_inverse(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert eye.height == pytest.approx(2 * (0.1 - 7.034e-3), abs=40e-6)
    assert eye.ones == pytest.approx(-eye.zeros, abs=40e-6)


def test_noise_scales_the_margin():
    eye = stateye.statistical_eye(detector({0: 0.1}), QUIET, noise_rms=2e-3, jitter_rms=0)
    assert eye.height == pytest.approx(2 * (0.1 - 2 * 7.034e-3), abs=40e-6)


def test_two_level_isi_from_h1():
    # each contour is the inner level, met by half the symbols: Q(x) = 2e-12
    eye = stateye.statistical_eye(detector({0: 0.1, 1: 0.03}), QUIET, jitter_rms=0)
    assert eye.height == pytest.approx(2 * (0.07 - q_inverse(2e-12) * 1e-3), abs=40e-6)


def test_taps_cancel_their_cursors_and_leave_the_residual():
    taps = np.linspace(0.05, -0.05, 64)
    cursors = {0: 0.1, 2: 0.03, 3: -0.02, 4: 0.01}
    codes = {"h2": int(np.argmin(np.abs(taps + 0.03))), "h3": int(np.argmin(np.abs(taps - 0.02))),
             "h4": int(np.argmin(np.abs(taps + 0.01))), "dc": 32}
    left = sum(abs(cursors[lag] + taps[codes[f"h{lag}"]]) for lag in (2, 3, 4))
    eye = stateye.statistical_eye(detector(cursors, taps=taps), codes, jitter_rms=0)
    assert eye.height == pytest.approx(2 * (0.1 - left - q_inverse(8e-12) * 1e-3), abs=60e-6)
    # the wrong sign on every tap doubles the ISI instead
    flipped = {tap: 63 - code if tap != "dc" else code for tap, code in codes.items()}
    worse = stateye.statistical_eye(detector(cursors, taps=taps), flipped, jitter_rms=0)
    assert worse.height < eye.height - 0.08


def test_offset_closes_the_eye_on_either_side():
    centred = stateye.statistical_eye(detector({0: 0.1}), QUIET, jitter_rms=0).height
    for threshold in (0.01, -0.01):
        eye = stateye.statistical_eye(detector({0: 0.1}, threshold=threshold), QUIET, jitter_rms=0)
        assert eye.height == pytest.approx(centred - 0.02, abs=40e-6)
    # the DC tap trims it back
    dc = np.full(64, 0.0)
    dc[40] = 0.01
    trimmed = stateye.statistical_eye(detector({0: 0.1}, threshold=0.01, dc=dc), dict(QUIET, dc=40), jitter_rms=0)
    assert trimmed.height == pytest.approx(centred, abs=40e-6)


def test_zero_jitter_is_the_limit_of_small_jitter():
    wide = detector({0: 0.1, 1: 0.02, -1: 0.01}, width=0.5e-9)
    still = stateye.statistical_eye(wide, QUIET, jitter_rms=0)
    tiny = stateye.statistical_eye(wide, QUIET, jitter_rms=1e-15)
    assert tiny.height == pytest.approx(still.height, abs=20e-6)


def test_jitter_on_a_slope_adds_to_the_noise():
    # sampled 100 ps ahead of a 0.3 ns triangle's peak: 66.7 mV, rising 1/3 mV a ps over +-64 ps
    time = np.arange(-3e-9, 15e-9, 1e-12)
    pulse = stateye.Pulse(time, 0.1 * np.clip(1 - np.abs(time - 100e-12) / 0.3e-9, 0, None), UI)
    sloped = stateye.Detector(pulse, 0.0, FLAT, FLAT, 0.0)
    still = stateye.statistical_eye(sloped, QUIET, jitter_rms=0)
    shaken = stateye.statistical_eye(sloped, QUIET)
    main = 0.1 * 2 / 3
    assert still.height == pytest.approx(2 * (main - 7.034e-3), abs=40e-6)
    assert shaken.height == pytest.approx(2 * (main - 7.034 * np.hypot(1e-3, 8e-3 / 3)), abs=0.2e-3)


def test_compression_applies_to_the_front_end_only():
    squeeze = lambda volts: 0.5 * np.asarray(volts)
    eye = stateye.statistical_eye(detector({0: 0.1}, transfer=squeeze), QUIET, jitter_rms=0)
    assert eye.height == pytest.approx(2 * (0.05 - 7.034e-3), abs=40e-6)


def test_bathtub_is_lowest_at_the_instant_and_rises_either_side():
    wide = detector({0: 0.1}, width=0.5e-9)
    phases = np.array([-300e-12, -150e-12, 0.0, 150e-12, 300e-12])
    rates = stateye.bathtub(wide, QUIET, phases)
    assert rates[2] < 1e-30
    assert rates[0] == pytest.approx(rates[4], rel=1e-6)
    assert rates[1] < rates[0] and rates[3] < rates[4]
    assert 0.2 < rates[0] <= 0.5


def test_worst_eye_in_both_orders():
    assert stateye.worst({"a": 0.031, "b": 0.024}) == ("b", pytest.approx(0.024))
    assert stateye.worst({"b": 0.024, "a": 0.031}) == ("b", pytest.approx(0.024))
    assert stateye.worst({"a": 0.021, "b": 0.034}) == ("a", pytest.approx(0.021))
    with pytest.raises(ValueError):
        stateye.worst({})
    with pytest.raises(ValueError):
        stateye.worst({"a": float("nan"), "b": 0.03})


def test_garbled_input_fails():
    good = detector({0: 0.1})
    with pytest.raises(ValueError):
        stateye.Detector(good.pulse, 0.0, np.zeros(63), FLAT, 0.0)
    with pytest.raises(ValueError):
        stateye.Detector(good.pulse, 0.0, np.full(64, np.nan), FLAT, 0.0)
    with pytest.raises(ValueError):
        stateye.Detector(good.pulse, float("nan"), FLAT, FLAT, 0.0)
    with pytest.raises(ValueError):
        stateye.statistical_eye(good, dict(QUIET, h3=64))
    with pytest.raises(ValueError):
        stateye.statistical_eye(good, {"h2": 32, "h3": 32, "h4": 32})
    with pytest.raises(ValueError):
        stateye.statistical_eye(good, QUIET, ber=2.0)
    with pytest.raises(ValueError):
        stateye.statistical_eye(good, QUIET, noise_rms=0.0)
    with pytest.raises(ValueError):
        stateye.statistical_eye(good, QUIET, jitter_rms=-1e-12)
    with pytest.raises(ValueError):
        stateye.bathtub(good, QUIET, [np.nan])
    # a sampling instant whose cursors run off the pulse
    late = stateye.Detector(good.pulse, 14e-9, FLAT, FLAT, 0.0)
    with pytest.raises(ValueError):
        stateye.statistical_eye(late, QUIET)
