"""Known answers of the UI-level simulator."""

import numpy as np
import pytest

from model import prbs, uisim

H0 = 0.1
STEP = 1.6e-3
QUIET = {"h2": 32, "h3": 32, "h4": 32, "dc": 32, "lev": 32}


def cursors(**values):
    """h[-2]..h[24] with the named lags set, e.g. cursors(h0=0.1, h2=0.02)."""
    array = np.zeros(len(uisim.LAGS))
    for name, value in values.items():
        array[list(uisim.LAGS).index(int(name[1:]))] = value
    return array


def view(taps=None, levels=None, threshold=0.0, transfer=None, **lags):
    weights = np.arange(32, -32, -1) * STEP if taps is None else taps
    levels = np.full(64, H0 - 1e-3) if levels is None else levels
    return uisim.DetectorView(cursors(**(lags or {"h0": H0})), weights, weights, levels, threshold, transfer)


def run(link, words, codes=QUIET, cal=0):
    data, errors = [], []
    for _ in range(words):
        word, flags = link.group(codes, codes, cal)
        data += [(word >> bit) & 1 for bit in range(8)]
        errors += [(flags >> bit) & 1 for bit in range(8)]
    return np.array(data), np.array(errors)


def test_single_cursor_gives_the_bits_sent():
    link = uisim.Link(view(), view(), noise_rms=0, seed_name="single cursor")
    data, _ = run(link, 40)
    assert np.array_equal(data, prbs.prbs7(320))
    assert np.array_equal(link.sent, data)


def test_bit_zero_is_earliest_and_detector_a_takes_the_even_bits():
    deaf = view(threshold=2 * H0)
    link = uisim.Link(view(), deaf, noise_rms=0, seed_name="order")
    data, _ = run(link, 16)
    sent = prbs.prbs7(128)
    assert np.array_equal(data[0::2], sent[0::2])
    assert not data[1::2].any()


def test_tap_weight_of_minus_h2_cancels_it():
    table = np.zeros(64)
    table[40] = -0.02
    table[41] = -0.01
    table[42] = 0.02
    link = lambda: uisim.Link(view(taps=table, h0=H0, h2=0.02), view(taps=table, h0=H0, h2=0.02), noise_rms=0,
                              seed_name="h2")
    codes = dict(QUIET, h2=40)
    data, errors = run(link(), 40, codes)
    ones = data == 1
    assert np.array_equal(data, prbs.prbs7(320))
    assert errors[ones].all()

    # half the weight or the wrong sign leaves h2 in, so a one sometimes falls below h0 - 1 mV
    for code in (41, 42):
        data, errors = run(link(), 40, dict(QUIET, h2=code))
        assert not errors[data == 1].all()


def test_taps_follow_decisions_not_the_bits_sent():
    # detector B decides every bit as 0, and A's h3 tap (B's decisions) then always adds +w
    table = np.zeros(64)
    table[50] = 0.5 * H0
    deaf = view(taps=table, threshold=10.0)
    link = uisim.Link(view(taps=table, levels=np.full(64, 1.4 * H0)), deaf, noise_rms=0, seed_name="feedback")
    data, errors = run(link, 40, dict(QUIET, h3=50))
    a_bits = np.arange(0, 320, 2)
    assert not errors[a_bits][data[a_bits] == 1].any()
    assert np.array_equal(data[a_bits], prbs.prbs7(320)[a_bits])


def test_calibration_sees_only_the_dacs():
    link = uisim.Link(view(threshold=0.01), view(threshold=-0.01), noise_rms=0, seed_name="cal")
    dc_up = dict(QUIET, dc=20)      # adds +19 mV
    data, _ = run(link, 8, dc_up, cal=1)
    assert data[0::2].all() and data[1::2].all()
    data, _ = run(link, 8, dict(QUIET, dc=40), cal=1)
    assert not data.any()


def test_transfer_is_applied_to_the_signal():
    link = uisim.Link(view(transfer=lambda volts: 0.5 * volts), view(), noise_rms=0, seed_name="transfer")
    _, errors = run(link, 16)
    assert not errors[0::2].any()
    assert errors[1::2][prbs.prbs7(128)[1::2] == 1].all()


def test_noise_comes_from_the_named_seed():
    first = run(uisim.Link(view(levels=np.full(64, H0)), view(), noise_rms=1e-3, seed_name="noise"), 50)[1]
    again = run(uisim.Link(view(levels=np.full(64, H0)), view(), noise_rms=1e-3, seed_name="noise"), 50)[1]
    other = run(uisim.Link(view(levels=np.full(64, H0)), view(), noise_rms=1e-3, seed_name="other"), 50)[1]
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    # with the threshold on the level, about half of A's ones read high
    ones = prbs.prbs7(400)[0::2] == 1
    assert 0.3 < first[0::2][ones].mean() < 0.7


@pytest.mark.parametrize("codes", [
    {"h2": 32, "h3": 32, "h4": 32, "dc": 32},
    dict(QUIET, lev=64),
    dict(QUIET, h2=-1),
    dict(QUIET, dc=31.5),
    dict(QUIET, h3=True),
    None,
])
def test_garbled_codes_fail(codes):
    link = uisim.Link(view(), view(), seed_name="garbled")
    with pytest.raises(ValueError):
        link.group(codes, QUIET, 0)


def test_garbled_views_fail():
    with pytest.raises(ValueError):
        uisim.DetectorView(np.zeros(26), np.zeros(64), np.zeros(64), np.zeros(64), 0.0)
    with pytest.raises(ValueError):
        uisim.DetectorView(np.zeros(27), np.zeros(63), np.zeros(64), np.zeros(64), 0.0)
    with pytest.raises(ValueError):
        uisim.DetectorView(np.full(27, np.nan), np.zeros(64), np.zeros(64), np.zeros(64), 0.0)
    with pytest.raises(ValueError):
        uisim.DetectorView(np.zeros(27), np.zeros(64), np.zeros(64), np.zeros(64), float("nan"))
    with pytest.raises(ValueError):
        uisim.Link(view(), None)
    with pytest.raises(ValueError):
        uisim.Link(view(), view(), seed_name="")
    with pytest.raises(ValueError):
        uisim.Link(view(), view(), seed_name="cal").group(QUIET, QUIET, 2)


def test_stepped_link_changes_both_detectors_at_its_cycle():
    link = uisim.SteppedLink(view(), view(), cycle=5, lag=0, volts=-2 * H0, noise_rms=0, seed_name="step")
    data = []
    for index in range(8):
        link.before_group(index)
        data.append(link.group(QUIET, QUIET, 0)[0])
    sent = prbs.prbs7(64)
    packed = [int(sum(int(bit) << position for position, bit in enumerate(sent[8 * group:8 * group + 8])))
              for group in range(8)]
    assert data[:5] == packed[:5]
    assert data[5:] == [255 - word for word in packed[5:]]


def test_measured_view_takes_the_node_and_moves_the_data_threshold():
    from types import SimpleNamespace
    from model.stateye import Pulse, TapTable

    time = np.arange(0, 20e-9, 5e-12)
    pulse = Pulse(time, H0 * np.exp(-((time - 5e-9) / 300e-12) ** 2), 500e-12)
    node = SimpleNamespace(taps=TapTable(np.arange(64), np.arange(32, -32, -1) * STEP),
                           dc_taps=TapTable(np.arange(64), np.arange(32, -32, -1) * 1.1 * STEP),
                           level_threshold=lambda code: 0.25 - code * 0.008, data_threshold=0.004,
                           compress_at_instant=lambda volts: volts)
    detector = uisim.measured_view(node, pulse, 5e-9, offset=0.02)
    assert detector.data_threshold == pytest.approx(0.024)
    assert detector.cursors[2] == pytest.approx(H0)
    assert detector.cursors[3] == pytest.approx(H0 * np.exp(-(500 / 300) ** 2))
    assert detector.level_thresholds[10] == pytest.approx(0.17)
    assert detector.tap_weights[0] == pytest.approx(32 * STEP)
    assert detector.dc_weights[0] == pytest.approx(32 * 1.1 * STEP)
    assert uisim.measured_view(node, pulse, 5e-9, transfer=False).transfer is None
