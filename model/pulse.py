"""Pulse response at the summer outputs: board channel from the model, front end from transistors."""

import numpy as np

from .stateye import Pulse
from . import waves
from .measure import EMF_VOLTS

SOURCE_OHMS_DIFFERENTIAL = 100.0
GRID_STEP = 2e-12
GRID_COUNT = 32768
PULSE_START = 2e-9
HIGHEST_FREQUENCY = 20e9


def interpolate(freq, values, grid):
    """Complex response on a finer grid, zero above the measured band."""
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")
    real = np.interp(grid, freq, values.real, right=0.0)
    imag = np.interp(grid, freq, values.imag, right=0.0)
    return real + 1j * imag


def pad_voltage(abcd, load):
    """Differential pad voltage per volt of source EMF, for a channel ABCD and the front end's impedance."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    source = SOURCE_OHMS_DIFFERENTIAL
    return load / (a * load + b + c * source * load + d * source)


def summer_pulse(front_freq, front_response, front_impedance, channel_abcd, ui, edge):
    """Response at one summer output to one +1 symbol (EMF +0.8 V differential for one UI).

    channel_abcd(freq) gives the differential ABCD of the board channel without the receiver's own pad.
    """
    grid = np.fft.rfftfreq(GRID_COUNT, GRID_STEP)
    band = grid <= HIGHEST_FREQUENCY
    taper = np.where(band, 0.5 * (1 + np.cos(np.pi * grid / HIGHEST_FREQUENCY)), 0.0)
    response = interpolate(front_freq, front_response, grid)
    impedance = interpolate(front_freq, front_impedance, grid)
    impedance[~band] = 1.0
    transfer = np.zeros(len(grid), dtype=complex)
    channel = np.asarray(channel_abcd(np.maximum(grid[band], 1e6)))
    transfer[band] = response[band] * pad_voltage(channel, impedance[band]) * taper[band]
    time, drive = waves.trapezoid(GRID_STEP, GRID_COUNT, ui, edge, EMF_VOLTS, start=PULSE_START)
    volts = np.fft.irfft(np.fft.rfft(drive) * transfer, n=GRID_COUNT)
    return Pulse(time - PULSE_START, volts, ui)


def detector_pulses(front, node, channel_abcd, ui, edge):
    """Pulse responses at both summer outputs at the sampling instant, where the slicers take their charge."""
    pulses = []
    for response in (front.response_a, front.response_b):
        pulse = summer_pulse(front.freq, response, front.impedance, channel_abcd, ui, edge)
        pulses.append(Pulse(pulse.time, node.sampling_ratio * pulse.volts, pulse.ui))
    return pulses
