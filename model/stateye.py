"""Pulse responses at the summer outputs, sampling phase, zero-forcing taps and eyes."""

from dataclasses import dataclass

import numpy as np
from scipy import special

TAPS = (2, 3, 4)
PRE_CURSORS = 2
POST_CURSORS = 24


@dataclass
class Pulse:
    """Response at one summer output to a single +1 symbol, differential volts against seconds."""

    time: np.ndarray
    volts: np.ndarray
    ui: float

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.volts = np.asarray(self.volts, dtype=float)
        if self.time.ndim != 1 or self.time.shape != self.volts.shape or len(self.time) < 16:
            raise ValueError("a pulse needs matching time and voltage vectors of at least 16 points")
        if not (np.all(np.isfinite(self.time)) and np.all(np.isfinite(self.volts))):
            raise ValueError("pulse response holds a non-finite value")
        if np.any(np.diff(self.time) <= 0):
            raise ValueError("pulse time must rise strictly")
        if not self.ui > 0:
            raise ValueError("unit interval must be positive")

    def at(self, instants):
        instants = np.asarray(instants, dtype=float)
        if np.any(instants < self.time[0]) or np.any(instants > self.time[-1]):
            raise ValueError("a cursor falls outside the pulse response")
        return np.interp(instants, self.time, self.volts)

    def cursors(self, instant, pre=PRE_CURSORS, post=POST_CURSORS):
        """Samples h[-pre] .. h[post] one UI apart, h[0] at the instant."""
        offsets = np.arange(-pre, post + 1)
        return offsets, self.at(instant + offsets * self.ui)


@dataclass
class TapTable:
    """Weight that a tap adds at the summer output for a decision of 1, per code, in volts."""

    codes: np.ndarray
    weights: np.ndarray

    def __post_init__(self):
        self.codes = np.asarray(self.codes, dtype=int)
        self.weights = np.asarray(self.weights, dtype=float)
        if self.codes.ndim != 1 or self.codes.shape != self.weights.shape or len(self.codes) < 2:
            raise ValueError("a tap table needs one weight per code")
        if not np.all(np.isfinite(self.weights)):
            raise ValueError("tap table holds a non-finite weight")

    def nearest(self, target):
        """Code whose weight comes closest to the target weight."""
        index = int(np.argmin(np.abs(self.weights - target)))
        return int(self.codes[index]), float(self.weights[index])


def zero_force(cursors, tables):
    """Codes that cancel h2..h4: each tap's weight is chosen nearest to minus its cursor."""
    offsets, values = cursors
    chosen = {}
    for tap in TAPS:
        target = -values[list(offsets).index(tap)]
        chosen[tap] = tables[tap].nearest(target)
    return chosen


def residual_isi(cursors, chosen):
    """Sum of the absolute ISI left at the summer output once the taps are applied."""
    offsets, values = cursors
    left = 0.0
    for offset, value in zip(offsets, values):
        if offset == 0:
            continue
        if offset in chosen:
            value = value + chosen[offset][1]
        left += abs(value)
    return left


def peak_distortion_eye(pulse, instant, tables):
    cursors = pulse.cursors(instant)
    chosen = zero_force(cursors, tables)
    main = cursors[1][list(cursors[0]).index(0)]
    return 2 * (main - residual_isi(cursors, chosen)), chosen


def pick_phase(pulse, tables, step=1e-12, before=0.6, after=0.4):
    """Sampling instant that maximises the worst-case eye with quantised zero-forcing taps.

    The search runs over the main lobe, from `before` UI ahead of the pulse peak to `after` UI past it.
    """
    peak = pulse.time[int(np.argmax(pulse.volts))]
    lowest = max(peak - before * pulse.ui, pulse.time[0] + PRE_CURSORS * pulse.ui)
    highest = min(peak + after * pulse.ui, pulse.time[-1] - POST_CURSORS * pulse.ui)
    if highest <= lowest:
        raise ValueError("pulse response is too short for the cursor span")
    best = None
    for instant in np.arange(lowest, highest, step):
        eye, chosen = peak_distortion_eye(pulse, instant, tables)
        if best is None or eye > best[1]:
            best = (instant, eye, chosen)
    return best


def summer_samples(pulse, instant, symbols, indices, chosen, offset=0.0, transfer=None):
    """Summer output at the sampling instant of each listed bit, decisions taken as correct.

    symbols are +1/-1 for every bit sent; bit k is sampled at instant + k UI of its own pulse.
    y[k] = transfer(sum_j h[j] a[k-j]) + sum_i w_i a[k-i] + offset, where transfer is the
    front end's static large-signal curve (none: linear) and w_i the tap weights.
    """
    offsets, values = pulse.cursors(instant)
    symbols = np.asarray(symbols, dtype=float)
    samples = np.empty(len(indices))
    for position, k in enumerate(indices):
        front = 0.0
        for lag, value in zip(offsets, values):
            if 0 <= k - lag < len(symbols):
                front += value * symbols[k - lag]
        total = offset + (float(transfer(front)) if transfer is not None else front)
        for tap, (_, weight) in chosen.items():
            if 0 <= k - tap < len(symbols):
                total += weight * symbols[k - tap]
        samples[position] = total
    return samples


def inner_eye(samples, bits):
    """Lowest sample of a one less the highest sample of a zero."""
    samples, bits = np.asarray(samples, dtype=float), np.asarray(bits, dtype=int)
    if samples.shape != bits.shape:
        raise ValueError("one bit is needed for every sample")
    ones, zeros = samples[bits == 1], samples[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("an eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


# statistical eye

BER_TARGET = 1e-12
NOISE_RMS = 1e-3
JITTER_RMS = 8e-12
JITTER_SIGMAS = 8
JITTER_POINTS = 65
NOISE_SIGMAS = 12
GRID_STEP = 20e-6
CODE_COUNT = 64


@dataclass
class Detector:
    """What the statistical eye needs of one detector: its pulse at the summer and its measured DACs.

    tap_weights and dc_weights are what a DAC adds at the summer for a decision of 1 (sign high),
    per code; transfer is the front end's static curve at the sampling instant, or None when linear.
    """

    pulse: Pulse
    instant: float
    tap_weights: np.ndarray
    dc_weights: np.ndarray
    data_threshold: float
    transfer: object = None

    def __post_init__(self):
        for name in ("tap_weights", "dc_weights"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (CODE_COUNT,) or not np.all(np.isfinite(values)):
                raise ValueError(f"{name} needs {CODE_COUNT} finite weights")
            setattr(self, name, values)
        if not (np.isfinite(self.instant) and np.isfinite(self.data_threshold)):
            raise ValueError("sampling instant and data threshold must be finite")


@dataclass
class Eye:
    height: float       # twice the smaller margin of the two contours about the data threshold
    ones: float         # ones' lower contour, above the threshold
    zeros: float        # zeros' upper contour, above the threshold (negative in an open eye)
    ber: float


def check_codes(codes):
    for tap in ("h2", "h3", "h4", "dc"):
        code = codes.get(tap)
        if not isinstance(code, (int, np.integer)) or not 0 <= code < CODE_COUNT:
            raise ValueError(f"code {tap} = {code!r} is not an integer from 0 to 63")


def jitter_grid(jitter_rms, points=JITTER_POINTS, sigmas=JITTER_SIGMAS):
    """Phase offsets and their Gaussian weights; no jitter gives the one offset zero."""
    if not jitter_rms >= 0:
        raise ValueError("jitter must not be negative")
    if jitter_rms == 0:
        return np.zeros(1), np.ones(1)
    offsets = np.linspace(-sigmas, sigmas, points) * jitter_rms
    weights = np.exp(-0.5 * (offsets / jitter_rms) ** 2)
    return offsets, weights / weights.sum()


def two_level_sum(values, step):
    """Distribution of sum(c a) over independent a = +1/-1, on a grid centred on zero."""
    span = float(np.sum(np.abs(values))) + 4 * step
    half = int(np.ceil(span / step))
    pdf = np.zeros(2 * half + 1)
    pdf[half] = 1.0
    for value in values:
        bins = value / step
        low = int(np.floor(bins))
        share = bins - low
        moved = np.zeros_like(pdf)
        for shift, weight in ((low, 1 - share), (low + 1, share)):
            if weight:
                moved += 0.5 * weight * (np.roll(pdf, shift) + np.roll(pdf, -shift))
        pdf = moved
    return (np.arange(len(pdf)) - half) * step, pdf


def summer_distribution(detector, offset, codes, step=GRID_STEP):
    """Summer voltage less the data threshold, for a +1 and a -1 cursor, at one phase offset.

    The taps' decisions are taken as correct, so each of h2..h4 meets its own symbol together with its
    DAC. Every other cursor (pre-cursors, h1, h5 on) is a free +1/-1 symbol.
    Returns a list per cursor sign of (values, probabilities).
    """
    lags, values = detector.pulse.cursors(detector.instant + offset)
    lags = list(lags)
    main = values[lags.index(0)]
    fed_back = np.array([values[lags.index(tap)] for tap in TAPS])
    weights = np.array([detector.tap_weights[codes[f"h{tap}"]] for tap in TAPS])
    rest = np.array([value for lag, value in zip(lags, values) if lag != 0 and lag not in TAPS])
    spread, pdf = two_level_sum(rest, step)
    keep = pdf > 0
    spread, pdf = spread[keep], pdf[keep]
    constant = detector.dc_weights[codes["dc"]] - detector.data_threshold
    transfer = detector.transfer or (lambda volts: volts)
    combos = np.array(np.meshgrid(*[[1.0, -1.0]] * len(TAPS), indexing="ij")).reshape(len(TAPS), -1).T
    result = []
    for sign in (1.0, -1.0):
        parts, chances = [], []
        for symbols in combos:
            front = spread + sign * main + fed_back @ symbols
            parts.append(np.asarray(transfer(front), dtype=float) + weights @ symbols + constant)
            chances.append(pdf / len(combos))
        result.append((np.concatenate(parts), np.concatenate(chances)))
    return result


def gaussian_kernel(noise_rms, step):
    half = int(np.ceil(NOISE_SIGMAS * noise_rms / step))
    edges = (np.arange(-half, half + 2) - 0.5) * step / noise_rms
    return np.diff(special.ndtr(edges))


def statistical_eye(detector, codes, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, ber=BER_TARGET, step=GRID_STEP):
    """Eye height at the target error rate, from the ISI, noise and sampling-jitter distributions."""
    check_codes(codes)
    if not 0 < ber < 0.5:
        raise ValueError("the target error rate must lie between 0 and 0.5")
    if not noise_rms > 0:
        raise ValueError("noise must be positive")
    offsets, chances = jitter_grid(jitter_rms)
    spreads = [summer_distribution(detector, offset, codes, step) for offset in offsets]
    values = np.concatenate([part[0] for spread in spreads for part in spread])
    low, high = values.min() - (NOISE_SIGMAS + 2) * noise_rms, values.max() + (NOISE_SIGMAS + 2) * noise_rms
    grid = np.arange(np.floor(low / step), np.ceil(high / step) + 1) * step
    kernel = gaussian_kernel(noise_rms, step)
    contours = []
    for sign_index in range(2):
        pdf = np.zeros(len(grid))
        for spread, chance in zip(spreads, chances):
            where, probability = spread[sign_index]
            position = (where - grid[0]) / step
            index = np.floor(position).astype(int)
            share = position - index
            pdf += chance * np.bincount(index, probability * (1 - share), len(grid))
            pdf += chance * np.bincount(index + 1, probability * share, len(grid))[: len(grid)]
        pdf = np.convolve(pdf, kernel, mode="same")
        if sign_index == 0:
            contours.append(crossing_level(grid, np.cumsum(pdf), ber))
        else:
            contours.append(crossing_level(grid[::-1], np.cumsum(pdf[::-1]), ber))
    ones, zeros = contours
    return Eye(2 * min(ones, -zeros), ones, zeros, ber)


def crossing_level(levels, cumulative, ber):
    """Level at which a cumulative probability, running along `levels`, first reaches the target."""
    above = np.nonzero(cumulative >= ber)[0]
    if not len(above) or above[0] == 0:
        raise ValueError("the target error rate lies outside the distribution's grid")
    index = above[0]
    low, high = np.log(max(cumulative[index - 1], 1e-300)), np.log(cumulative[index])
    share = (np.log(ber) - low) / (high - low) if high > low else 1.0
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


def error_rate(detector, codes, instant, noise_rms=NOISE_RMS, step=GRID_STEP):
    """Error rate at the data threshold at one sampling instant, noise included, no jitter."""
    moved = Detector(detector.pulse, instant, detector.tap_weights, detector.dc_weights, detector.data_threshold,
                     detector.transfer)
    ones, zeros = summer_distribution(moved, 0.0, codes, step)
    wrong_one = np.sum(ones[1] * special.ndtr(-ones[0] / noise_rms))
    wrong_zero = np.sum(zeros[1] * special.ndtr(zeros[0] / noise_rms))
    return 0.5 * (wrong_one + wrong_zero)


def bathtub(detector, codes, phases, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, step=GRID_STEP):
    """Error rate against the sampling phase (offsets from the detector's instant), jitter included.

    Noisy rates are worked out once on the jitter grid's spacing and then averaged with its weights.
    """
    check_codes(codes)
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or not len(phases) or not np.all(np.isfinite(phases)):
        raise ValueError("phases must be a list of finite offsets")
    offsets, chances = jitter_grid(jitter_rms)
    spacing = offsets[1] - offsets[0] if len(offsets) > 1 else 1e-12
    lattice = np.arange(phases.min() + offsets[0], phases.max() + offsets[-1] + 1.5 * spacing, spacing)
    rates = np.array([error_rate(detector, codes, detector.instant + phase, noise_rms, step) for phase in lattice])
    return np.array([np.sum(chances * np.interp(phase + offsets, lattice, rates)) for phase in phases])


def worst(eyes):
    """Name and height of the smallest of several eyes, given as name: height."""
    if not eyes:
        raise ValueError("no eye to choose from")
    heights = {name: float(height) for name, height in eyes.items()}
    if not all(np.isfinite(height) for height in heights.values()):
        raise ValueError("an eye height is not finite")
    name = min(heights, key=heights.get)
    return name, heights[name]


# margin scan over sampling phase and decision threshold

SCAN_STEP = 100e-6
LOG10_FLOOR = -30.0


@dataclass
class MarginScan:
    """log10 of the error rate over phase offsets from the detector's instant and threshold offsets.

    A threshold offset moves the decision level from the trained one (data threshold less the DC
    weight), referred to the summer output. Rates under 1e-30 read as the floor.
    """

    phases: np.ndarray
    thresholds: np.ndarray
    log10_ber: np.ndarray

    def __post_init__(self):
        self.phases = np.asarray(self.phases, dtype=float)
        self.thresholds = np.asarray(self.thresholds, dtype=float)
        self.log10_ber = np.asarray(self.log10_ber, dtype=float)
        for name in ("phases", "thresholds"):
            axis = getattr(self, name)
            if axis.ndim != 1 or len(axis) < 3 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise ValueError(f"scan {name} must be at least 3 finite values rising")
        if self.log10_ber.shape != (len(self.phases), len(self.thresholds)):
            raise ValueError("scan grid does not match its axes")
        if not np.all(np.isfinite(self.log10_ber)) or np.any(self.log10_ber > 0):
            raise ValueError("scan grid holds a non-finite value or a rate above 1")

    def phase_cut(self, threshold=0.0):
        """log10 error rate against phase at one threshold offset."""
        if not self.thresholds[0] <= threshold <= self.thresholds[-1]:
            raise ValueError("threshold lies outside the scan")
        return np.array([np.interp(threshold, self.thresholds, row) for row in self.log10_ber])

    def threshold_cut(self, phase=0.0):
        """log10 error rate against threshold at one phase offset."""
        if not self.phases[0] <= phase <= self.phases[-1]:
            raise ValueError("phase lies outside the scan")
        return np.array([np.interp(phase, self.phases, column) for column in self.log10_ber.T])


def rate_on_thresholds(detector, offset, codes, thresholds, noise_rms, step):
    """Error rate at each threshold offset at one phase offset, noise included, no jitter."""
    spread = summer_distribution(detector, offset, codes, step)
    values = np.concatenate([part[0] for part in spread])
    reach = (NOISE_SIGMAS + 2) * noise_rms
    low = min(values.min(), thresholds[0]) - reach
    high = max(values.max(), thresholds[-1]) + reach
    grid = np.arange(np.floor(low / step), np.ceil(high / step) + 1) * step
    kernel = gaussian_kernel(noise_rms, step)
    tails = []
    for where, probability in spread:
        position = (where - grid[0]) / step
        index = np.floor(position).astype(int)
        share = position - index
        pdf = np.bincount(index, probability * (1 - share), len(grid))
        pdf += np.bincount(index + 1, probability * share, len(grid))[: len(grid)]
        tails.append(np.convolve(pdf, kernel, mode="same"))
    # A one is wrong below the threshold and a zero above it. Each tail is summed from its far end
    # and read at its bins' outer edges, half a step from their centres.
    below = np.cumsum(tails[0])
    above = np.cumsum(tails[1][::-1])[::-1]
    logs = [np.interp(thresholds, grid + shift, np.log(np.maximum(tail, 1e-300)))
            for tail, shift in ((below, step / 2), (above, -step / 2))]
    return 0.5 * (np.exp(logs[0]) + np.exp(logs[1]))


def margin_scan(detector, codes, phases, thresholds, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, step=SCAN_STEP):
    """Statistical error rate over phase offsets and threshold offsets, with Gaussian noise and jitter.

    As in the bathtub, noisy rates are worked out on the jitter grid's spacing and averaged with its
    weights. The voltage grid is five times coarser than the eye's, which moves the edges of a whole
    UI's scan by well under a picosecond and keeps it to about a CPU second per detector.
    """
    check_codes(codes)
    if not noise_rms > 0:
        raise ValueError("noise must be positive")
    phases, thresholds = np.asarray(phases, dtype=float), np.asarray(thresholds, dtype=float)
    for name, axis in (("phases", phases), ("thresholds", thresholds)):
        if axis.ndim != 1 or len(axis) < 3 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise ValueError(f"{name} must be at least 3 finite values rising")
    offsets, chances = jitter_grid(jitter_rms)
    if len(offsets) == 1:
        lattice = phases
    else:
        spacing = offsets[1] - offsets[0]
        lattice = np.arange(phases[0] + offsets[0], phases[-1] + offsets[-1] + 1.5 * spacing, spacing)
    rates = np.array([rate_on_thresholds(detector, phase, codes, thresholds, noise_rms, step) for phase in lattice])
    if len(offsets) > 1:
        rates = np.array([[np.sum(chances * np.interp(phase + offsets, lattice, column)) for column in rates.T]
                          for phase in phases])
    rates = np.clip(rates, 10 ** LOG10_FLOOR, 1.0)
    return MarginScan(phases, thresholds, np.log10(rates))


@dataclass
class Opening:
    low: float
    high: float
    low_clipped: bool = False     # still open at the scan's first point, so low is that point
    high_clipped: bool = False    # still open at its last point

    @property
    def width(self):
        return self.high - self.low

    @property
    def centre(self):
        return 0.5 * (self.low + self.high)


def opening(axis, log10_ber, ber=BER_TARGET, reference=0.0):
    """Interval of the axis where the error rate stays at or below the target, edges interpolated in log10.

    The interval taken is the one that holds the reference, or else the widest. A closed eye gives a
    width of zero at the lowest rate. An interval that runs off an end of the axis is read at that end
    and flagged, so its width is a lower bound.
    """
    axis, log10_ber = np.asarray(axis, dtype=float), np.asarray(log10_ber, dtype=float)
    if axis.ndim != 1 or axis.shape != log10_ber.shape or len(axis) < 3:
        raise ValueError("an opening needs one rate for every point of at least 3")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(log10_ber))) or np.any(np.diff(axis) <= 0):
        raise ValueError("an opening needs finite rates on a rising axis")
    target = np.log10(ber)
    good = log10_ber <= target
    if not good.any():
        lowest = float(axis[np.argmin(log10_ber)])
        return Opening(lowest, lowest)
    edges = np.flatnonzero(np.diff(np.concatenate([[0], good.astype(int), [0]])))
    runs = list(zip(edges[::2], edges[1::2] - 1))
    holding = [run for run in runs if axis[run[0]] <= reference <= axis[run[1]]]
    first, last = holding[0] if holding else max(runs, key=lambda run: axis[run[1]] - axis[run[0]])

    def crossing(inside, outside):
        if not 0 <= outside < len(axis):
            return float(axis[inside])
        share = (target - log10_ber[inside]) / (log10_ber[outside] - log10_ber[inside])
        return float(axis[inside] + share * (axis[outside] - axis[inside]))

    return Opening(crossing(first, first - 1), crossing(last, last + 1), bool(first == 0), bool(last == len(axis) - 1))


def margins(scans, ber=BER_TARGET):
    """Openings of each detector's scan, at the trained threshold across phase and at its phase across threshold.

    Returns name: (phase Opening, threshold Opening).
    """
    if not scans:
        raise ValueError("no scan to read")
    return {name: (opening(scan.phases, scan.phase_cut(0.0), ber), opening(scan.thresholds, scan.threshold_cut(0.0), ber))
            for name, scan in scans.items()}


@dataclass
class Margins:
    phase_detector: str
    phase: Opening          # the smaller phase opening of the detectors
    threshold_detector: str
    threshold: Opening      # the smaller threshold opening
    shared: Opening         # phase offsets at which every detector stays open


def worse_margins(found):
    """The smaller openings of several detectors, as margins() gives them, and the phase interval they share."""
    if not found:
        raise ValueError("no detector's margins to choose from")
    phase_detector, _ = worst({name: phase.width for name, (phase, _) in found.items()})
    threshold_detector, _ = worst({name: threshold.width for name, (_, threshold) in found.items()})
    phases = [phase for phase, _ in found.values()]
    low, high = max(phase.low for phase in phases), min(phase.high for phase in phases)
    if high > low:
        shared = Opening(low, high, all(phase.low_clipped for phase in phases), all(phase.high_clipped for phase in phases))
    else:
        shared = Opening(0.5 * (low + high), 0.5 * (low + high))
    return Margins(phase_detector, found[phase_detector][0], threshold_detector, found[threshold_detector][1], shared)
