"""UI-level simulator of the two detectors, for training the logic on the model."""

import hashlib
from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np

from . import prbs

LAGS = np.arange(-2, 25)
CODES = 64
CODE_NAMES = ("h2", "h3", "h4", "dc", "lev")
TAP_LAGS = {"h2": 2, "h3": 3, "h4": 4}
WORD_BITS = 8


def seed_from_name(name):
    """A numpy seed from a readable name, the same on every machine."""
    if not isinstance(name, str) or not name:
        raise ValueError("a seed needs a non-empty name")
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


def _vector(values, length, what):
    values = np.asarray(values, dtype=float)
    if values.shape != (length,) or not np.all(np.isfinite(values)):
        raise ValueError(f"{what} needs {length} finite values")
    return values


@dataclass
class DetectorView:
    """One detector's summing node at its sampling instant, volts differential at the summer output."""

    cursors: np.ndarray
    tap_weights: np.ndarray
    dc_weights: np.ndarray
    level_thresholds: np.ndarray
    data_threshold: float
    transfer: Optional[Callable] = None

    def __post_init__(self):
        self.cursors = _vector(self.cursors, len(LAGS), "cursors h[-2]..h[24]")
        self.tap_weights = _vector(self.tap_weights, CODES, "tap_weights")
        self.dc_weights = _vector(self.dc_weights, CODES, "dc_weights")
        self.level_thresholds = _vector(self.level_thresholds, CODES, "level_thresholds")
        self.data_threshold = float(self.data_threshold)
        if not np.isfinite(self.data_threshold):
            raise ValueError("data_threshold must be finite")
        if self.transfer is not None and not callable(self.transfer):
            raise ValueError("transfer must be callable or None")

    def front(self, symbols):
        """Summer signal from the pattern alone, where each row of symbols holds a[k+2] down to a[k-24]."""
        linear = np.asarray(symbols, dtype=float) @ self.cursors
        return np.asarray(self.transfer(linear), dtype=float) if self.transfer is not None else linear


def check_codes(codes, what):
    if not isinstance(codes, dict) or set(codes) != set(CODE_NAMES):
        raise ValueError(f"{what} must be a dict of {', '.join(CODE_NAMES)}")
    checked = {}
    for name in CODE_NAMES:
        value = codes[name]
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or not 0 <= value < CODES:
            raise ValueError(f"{what} {name} must be an integer 0 to 63, not {value!r}")
        checked[name] = int(value)
    return checked


class Link:
    """PRBS7 through both detectors, 8 bits a group, with A deciding the even bits and B the odd bits."""

    def __init__(self, a, b, noise_rms=1e-3, seed_name="link"):
        for view in (a, b):
            if not isinstance(view, DetectorView):
                raise ValueError("a link needs a DetectorView for each detector")
        if not np.isfinite(noise_rms) or noise_rms < 0:
            raise ValueError("noise_rms must be a finite value of at least 0")
        self.views = [a, b]
        self.noise_rms = float(noise_rms)
        self.seed_name = seed_name
        self.random = np.random.default_rng(seed_from_name(seed_name))
        self.pattern = 2 * prbs.prbs7(prbs.PERIOD) - 1
        self.fronts = {}
        self.decisions = []
        self.errors = []
        self.signs = []
        self.groups = 0

    @property
    def a(self):
        return self.views[0]

    @property
    def b(self):
        return self.views[1]

    def symbol(self, index):
        return self.pattern[index % prbs.PERIOD]

    def front(self, detector, index):
        """Summer signal of one bit from the pattern, which has run since long before bit 0.

        It repeats with the pattern, so one period is kept for each view. A view that is
        changed in place, as a temperature ramp does, is computed again.
        """
        view = self.views[detector]
        key = (view.cursors.tobytes(), id(view.transfer))
        if self.fronts.get(detector, (None,))[0] != key:
            rows = np.array([[self.symbol(bit - lag) for lag in LAGS] for bit in range(prbs.PERIOD)])
            self.fronts[detector] = (key, view.front(rows))
        return self.fronts[detector][1][index % prbs.PERIOD]

    @property
    def sent(self):
        """Bits sent so far, 0 or 1, one for each decision made."""
        return (np.array([self.symbol(index) for index in range(len(self.decisions))], dtype=int) + 1) // 2

    def before_group(self, index):
        """Called by the training harness before each group with the running clk250 count."""

    def group(self, codes_a, codes_b, cal, late=None, signs=(0, 0)):
        """Next 8 bits of data and error decisions as ints, bit 0 earliest.

        The code registers load in the middle of a group, so bits 4 to 7 take the codes in
        late (a pair for A and B) where it is given. signs tags the error bits of each half
        with the sign of the threshold that its dLev codes stand for (0 in CAL), and lands
        in the signs list, one entry a bit.
        """
        early = [check_codes(codes_a, "codes_a"), check_codes(codes_b, "codes_b")]
        later = early if late is None else [check_codes(late[0], "late codes_a"), check_codes(late[1], "late codes_b")]
        if cal not in (0, 1, True, False):
            raise ValueError(f"cal must be 0 or 1, not {cal!r}")
        if len(signs) != 2 or any(sign not in (-1, 0, 1) for sign in signs):
            raise ValueError(f"signs must be two of -1, 0 and 1, not {signs!r}")
        start = WORD_BITS * self.groups
        noise = self.random.normal(0.0, self.noise_rms, WORD_BITS) if self.noise_rms > 0 else np.zeros(WORD_BITS)
        data = error = 0
        for position in range(WORD_BITS):
            index = start + position
            half = position // (WORD_BITS // 2)
            view, code = self.views[position % 2], (early, later)[half][position % 2]
            level = 0.0 if cal else float(self.front(position % 2, index))
            for name, lag in TAP_LAGS.items():
                past = 2 * self.decisions[index - lag] - 1 if index >= lag else self.symbol(index - lag)
                level += view.tap_weights[code[name]] * past
            level += view.dc_weights[code["dc"]] + noise[position]
            decision = int(level > view.data_threshold)
            flag = int(level > view.level_thresholds[code["lev"]])
            self.decisions.append(decision)
            self.errors.append(flag)
            self.signs.append(int(signs[half]))
            data |= decision << position
            error |= flag << position
        self.groups += 1
        return data, error


class SteppedLink(Link):
    """A link whose pulse response at one lag steps by some volts in both detectors at one clk250 cycle."""

    def __init__(self, a, b, cycle, lag, volts, **options):
        super().__init__(a, b, **options)
        if lag not in LAGS or not np.isfinite(volts):
            raise ValueError("a step needs a lag from -2 to 24 and a finite size")
        self.step = (int(cycle), int(lag), float(volts))

    def before_group(self, index):
        cycle, lag, volts = self.step
        if index == cycle:
            for view in self.views:
                view.cursors = view.cursors.copy()
                view.cursors[list(LAGS).index(lag)] += volts


def measured_view(node, pulse, instant, offset=0.0, transfer=True):
    """A detector as measured, from the pulse at its instant and the node's tap tables and thresholds.

    offset moves the data slicer's threshold, as a slicer offset would.
    """
    lags, values = pulse.cursors(instant)
    if not np.array_equal(lags, LAGS):
        raise ValueError("the pulse's cursors must run from h[-2] to h[24]")
    weights = np.asarray(node.taps.weights, dtype=float)
    dc_weights = np.asarray(node.dc_taps.weights, dtype=float)
    levels = np.array([node.level_threshold(code) for code in range(CODES)])
    return DetectorView(values, weights, dc_weights, levels, node.data_threshold + offset,
                        node.compress_at_instant if transfer else None)
