"""Both detectors of the lane as the model sees them at one temperature and supply."""

import functools
from dataclasses import dataclass, replace

import numpy as np

from . import channel, measure, stateye, uisim
from .pulse import detector_pulses, summer_pulse

DETECTORS = ("a", "b")


def scaled_pulse(freq, response, impedance, ratio):
    """Pulse at a summer output through the board channel, scaled to the summer's signal at the sampling instant."""
    pulse = summer_pulse(freq, response, impedance, channel.differential_abcd, measure.UI, measure.DATA_EDGE)
    return stateye.Pulse(pulse.time, ratio * pulse.volts, pulse.ui)


@dataclass
class LaneModel:
    pulses: dict            # detector name: Pulse at its summer output
    instants: dict          # detector name: sampling instant on its pulse
    tap_weights: np.ndarray
    level_thresholds: np.ndarray
    data_threshold: float
    transfer: object        # the summer's static curve at the sampling instant
    dc_weights: np.ndarray  # the DC DAC's own table

    @classmethod
    def from_blocks(cls, front, node, rate=measure.NOMINAL, trace=None):
        """Pulses from the measured front end through the board trace (nominal unless given), and the
        sampling instant that the model picks on A's pulse.

        Both detectors take A's summing-node measurement. B samples later by the measured clock skew.
        """
        board = functools.partial(channel.differential_abcd, trace=trace)
        pulses = dict(zip(DETECTORS, detector_pulses(front, node, board, rate.ui, measure.DATA_EDGE)))
        instant = stateye.pick_phase(pulses["a"], {tap: node.taps for tap in stateye.TAPS})[0]
        instants = {"a": instant, "b": instant + front.clock_delay_b - front.clock_delay_a}
        levels = np.array([node.level_threshold(code) for code in range(stateye.CODE_COUNT)])
        return cls(pulses, instants, np.array(node.taps.weights), levels, node.data_threshold, node.compress_at_instant,
                   np.array(node.dc_taps.weights))

    def moved(self, shift):
        """The same lane with both sampling instants later by `shift`, as a move of the bench clock gives."""
        if not np.isfinite(shift):
            raise ValueError("a move of the sampling instants must be finite")
        return replace(self, instants={name: when + shift for name, when in self.instants.items()})

    def cursors(self, name):
        return self.pulses[name].cursors(self.instants[name])[1]

    def view(self, name):
        return uisim.DetectorView(self.cursors(name), self.tap_weights, self.dc_weights, self.level_thresholds,
                                  self.data_threshold, self.transfer)

    def link(self, seed_name):
        return uisim.Link(self.view("a"), self.view("b"), noise_rms=stateye.NOISE_RMS, seed_name=seed_name)

    def detector(self, name):
        return stateye.Detector(self.pulses[name], self.instants[name], self.tap_weights, self.dc_weights,
                                self.data_threshold, self.transfer)

    def eyes(self, codes):
        """Statistical eye of each detector with its own codes, as name: Eye."""
        return {name: stateye.statistical_eye(self.detector(name), codes[name]) for name in DETECTORS}
