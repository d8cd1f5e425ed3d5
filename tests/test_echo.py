"""Known answers of the over-range channel: the nominal trace with an echo 2 UI after the cursor."""

import numpy as np
import pytest

from model import channel
from model.pulse import pad_voltage

UI = 500e-12
FREQ = np.array([1e7, 3e8, 1e9, 2e9])


def test_echo_multiplies_the_transfer_and_keeps_the_impedances():
    gain, delay = 0.7, 2 * UI
    plain = channel.differential_abcd(FREQ)
    echoed = channel.echo_abcd(FREQ, gain, delay)
    load = np.full(FREQ.shape, 100.0 + 0j)
    ratio = pad_voltage(echoed, load) / pad_voltage(plain, load)
    assert np.allclose(ratio, 1 + gain * np.exp(-2j * np.pi * FREQ * delay))
    impedance = lambda abcd: (abcd[:, 0, 0] * load + abcd[:, 0, 1]) / (abcd[:, 1, 0] * load + abcd[:, 1, 1])
    assert np.allclose(impedance(echoed), impedance(plain))
    assert np.allclose(channel.echo_abcd(FREQ, 0.0, delay), plain)


def test_echo_arrives_two_ui_after_the_symbol():
    gain = 0.6
    time, volts = channel.pulse_from_transfer(lambda freq: 1 + gain * np.exp(-2j * np.pi * freq * 2 * UI), UI)
    middle = lambda start: volts[np.argmin(np.abs(time - (start + UI / 2 + channel.EDGE / 2)))]
    assert middle(0.0) == pytest.approx(1.0, rel=0.01)
    assert middle(UI) == pytest.approx(0.0, abs=0.01)
    assert middle(2 * UI) == pytest.approx(gain, rel=0.01)


def test_overrange_gain_lifts_h2_to_the_ratio():
    gain = channel.overrange_gain(0.1, 0.01, 0.08, ratio=1.7)
    assert gain == pytest.approx(1.26)
    assert 0.01 + gain * 0.1 == pytest.approx(1.7 * 0.08)
    # a negative h2 needs a larger echo
    assert channel.overrange_gain(0.1, -0.01, 0.08, ratio=1.7) == pytest.approx(1.46)
    assert channel.OVERRANGE_RATIO >= 1.5


def test_garbled_echo_requests_fail():
    with pytest.raises(ValueError):
        channel.overrange_gain(0.0, 0.01, 0.08)
    with pytest.raises(ValueError):
        channel.overrange_gain(0.1, 0.2, 0.08)
    with pytest.raises(ValueError):
        channel.echo_abcd(FREQ, 0.5, 0.0)
    with pytest.raises(ValueError):
        channel.echo_abcd(FREQ, float("nan"), 2 * UI)
    with pytest.raises(ValueError):
        channel.echo_abcd(np.array([1e9]), -1.0, 1e-9)
