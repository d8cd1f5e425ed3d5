"""Temperature ramp and supply step while the logic keeps adapting, from short decks at the range's ends."""

from dataclasses import dataclass, replace

import numpy as np

from . import uisim
from .lanemodel import DETECTORS, LaneModel, scaled_pulse

COLD, HOT = -40.0, 125.0
NOMINAL_VDD = 1.2
SUPPLY_STEP = 0.06
RAMP_START = 8192
MOVE_GROUPS = 2048
RAMP_GROUPS = 4096
HOLD_GROUPS = 1024
UPDATE_GROUPS = 16
EYE_EVERY = 256
STEP_EYE_EVERY = 16
STEP_EYE_GROUPS = 256


def supplies(vdd):
    """Supplies before and after the 5% step: 1.20 to 1.14 V, or from 1.26 V at a corner above nominal."""
    high = max(round(vdd, 3), NOMINAL_VDD)
    return high, round(high - SUPPLY_STEP, 3)


def ramp_points(temp, vdd):
    """Temperatures and supplies of the short decks: both ends at both supplies, and the corner's own."""
    high, low = supplies(vdd)
    points = [(COLD, high), (HOT, high), (COLD, low), (HOT, low)]
    own = (float(temp), round(vdd, 3))
    if own not in points:
        if own[1] not in (high, low):
            raise ValueError(f"the corner's supply {vdd} V is neither end of the step")
        points.append(own)
    return points


def interpolation_weights(points, temp, vdd):
    """Weight of each point: piecewise linear in temperature at each supply, then linear in supply."""
    levels = sorted({round(point[1], 3) for point in points})
    if len(levels) != 2:
        raise ValueError("the points need exactly two supplies")
    low, high = levels
    upper = float(np.clip((vdd - low) / (high - low), 0.0, 1.0))
    weights = np.zeros(len(points))
    for level, share in ((low, 1 - upper), (high, upper)):
        members = sorted((point[0], index) for index, point in enumerate(points) if round(point[1], 3) == level)
        if len(members) < 2:
            raise ValueError(f"the supply {level} V needs points at two temperatures at least")
        temps = np.array([member[0] for member in members])
        where = float(np.clip(temp, temps[0], temps[-1]))
        right = int(np.clip(np.searchsorted(temps, where, side="right"), 1, len(temps) - 1))
        fraction = (where - temps[right - 1]) / (temps[right] - temps[right - 1])
        weights[members[right - 1][1]] += share * (1 - fraction)
        weights[members[right][1]] += share * fraction
    return weights


@dataclass
class Offset:
    """What the short deck at one point changes against the short deck at the corner's own point."""

    pulse: dict             # detector name: change of its pulse, the same for both on their own time axes
    delay: float            # later sampling: clock path plus the slicer's sampling offset
    tap_scale: float        # every DAC weight about the middle of the tap table
    threshold: float


class RampModel:
    """The corner's full measurement, moved by what each point's short deck sees against the short deck
    at the corner's own point.

    Both detectors move by detector A's short measurement, and the summer's static curve and
    sampling dip stay as the corner measured them.
    """

    def __init__(self, base, points, own, sampling_ratio):
        self.base = base
        self.points = [(point.temp, point.vdd) for point in points]
        reference = scaled_pulse(own.freq, own.response, own.impedance, sampling_ratio)
        self.offsets = []
        for point in points:
            moved = scaled_pulse(point.freq, point.response, point.impedance, sampling_ratio)
            change = moved.volts - reference.volts
            pulse = {name: np.interp(base.pulses[name].time, moved.time, change, left=0.0, right=0.0) for name in DETECTORS}
            scale = point.tap_weight / own.tap_weight
            if not 0.5 < scale < 2:
                raise ValueError(f"tap weight at {point.temp} C, {point.vdd} V is {scale:.2f} of the corner's")
            self.offsets.append(Offset(pulse, point.clock_delay + point.sampling_offset - own.clock_delay - own.sampling_offset,
                                       scale, point.data_threshold - own.data_threshold))

    def offset(self, temp, vdd):
        weights = interpolation_weights(self.points, temp, vdd)
        mix = lambda field: sum(weight * getattr(offset, field) for weight, offset in zip(weights, self.offsets))
        pulse = {name: sum(weight * offset.pulse[name] for weight, offset in zip(weights, self.offsets)) for name in DETECTORS}
        return Offset(pulse, mix("delay"), mix("tap_scale"), mix("threshold"))

    def at(self, temp, vdd):
        """The lane at another temperature and supply, with the bench clock where the corner had it."""
        base, moved = self.base, self.offset(temp, vdd)
        middle = 0.5 * (base.tap_weights[0] + base.tap_weights[-1])
        dc_middle = 0.5 * (base.dc_weights[0] + base.dc_weights[-1])
        threshold = base.data_threshold + moved.threshold
        return LaneModel(
            {name: replace(base.pulses[name], volts=base.pulses[name].volts + moved.pulse[name]) for name in DETECTORS},
            {name: base.instants[name] + moved.delay for name in DETECTORS},
            middle + moved.tap_scale * (base.tap_weights - middle),
            threshold + moved.tap_scale * (base.level_thresholds - base.data_threshold),
            threshold, base.transfer, dc_middle + moved.tap_scale * (base.dc_weights - dc_middle))


class Profile:
    """Temperature and supply against the clk250 count: the corner until `start`, then the ramp.

    From the corner the link moves to the cold end at the higher supply, ramps to the hot end,
    steps down to the lower supply at once, holds, and ramps back to the cold end.
    """

    def __init__(self, temp, vdd, start):
        high, low = supplies(vdd)
        self.start = int(start)
        self.waypoints = [(float(temp), float(vdd)), (COLD, high), (HOT, high), (HOT, low), (HOT, low), (COLD, low)]
        self.legs = [MOVE_GROUPS, RAMP_GROUPS, 1, HOLD_GROUPS, RAMP_GROUPS]
        self.step = self.start + MOVE_GROUPS + RAMP_GROUPS
        self.groups = self.start + sum(self.legs)

    def at(self, index):
        elapsed = index - self.start
        if elapsed <= 0:
            return self.waypoints[0]
        for leg, length in enumerate(self.legs):
            if elapsed <= length:
                share = elapsed / length
                (first_temp, first_vdd), (last_temp, last_vdd) = self.waypoints[leg], self.waypoints[leg + 1]
                return first_temp + share * (last_temp - first_temp), first_vdd + share * (last_vdd - first_vdd)
            elapsed -= length
        return self.waypoints[-1]


class RampLink(uisim.Link):
    """The harness's link, whose detectors follow the profile. Views move every UPDATE_GROUPS groups."""

    def __init__(self, model, profile, noise_rms, seed_name):
        self.model, self.profile = model, profile
        self.condition = profile.at(0)
        lane = model.at(*self.condition)
        super().__init__(lane.view("a"), lane.view("b"), noise_rms=noise_rms, seed_name=seed_name)

    def before_group(self, index):
        condition = self.profile.at(index - index % UPDATE_GROUPS)
        if condition != self.condition:
            lane = self.model.at(*condition)
            self.views = [lane.view("a"), lane.view("b")]
            self.condition = condition


def eye_cycles(profile):
    """Clk250 counts at which the ramp's eye is worked out: the last group before the ramp, then every
    EYE_EVERY groups, and every STEP_EYE_EVERY groups just after the supply step."""
    cycles = {profile.start - 1, profile.groups - 1}
    cycles.update(range(profile.start, profile.groups, EYE_EVERY))
    cycles.update(range(profile.step, min(profile.step + STEP_EYE_GROUPS, profile.groups), STEP_EYE_EVERY))
    return sorted(cycles)


def least_eye(eyes_a, eyes_b):
    """Least eye of either detector over the ramp."""
    eyes = np.concatenate([np.asarray(eyes_a, dtype=float), np.asarray(eyes_b, dtype=float)])
    if not len(eyes) or not np.all(np.isfinite(eyes)):
        raise ValueError("the ramp gave no eye, or one that is not finite")
    return float(eyes.min())
