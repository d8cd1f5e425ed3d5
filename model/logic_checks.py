"""What the logic bench reads from a training run and from the model."""

import numpy as np

from . import prbs, stateye
from .training import unpack_codes

TAPS = ("h2", "h3", "h4")


def zero_forced(view, taps):
    """Codes that cancel h2..h4 of a detector view, and the DC code that cancels its slicer offset."""
    cursors = (np.arange(-2, 25), view.cursors)
    chosen = stateye.zero_force(cursors, {tap: taps for tap in stateye.TAPS})
    codes = {f"h{tap}": chosen[tap][0] for tap in stateye.TAPS}
    codes["dc"] = int(np.argmin(np.abs(view.dc_weights - view.data_threshold)))
    return codes, chosen


def data_level(view, chosen, dc_weight):
    """Half the distance between the median one and the median zero at the summer, over two PRBS7 periods."""
    bits = prbs.prbs7(4 * prbs.PERIOD)
    symbols = 2 * bits - 1
    indices = np.arange(prbs.PERIOD, 3 * prbs.PERIOD)
    lags = np.arange(-2, 25)
    samples = np.empty(len(indices))
    for position, k in enumerate(indices):
        front = float(np.dot(view.cursors, symbols[k - lags]))
        total = float(view.transfer(front)) if view.transfer is not None else front
        total += dc_weight + sum(weight * symbols[k - tap] for tap, (_, weight) in chosen.items())
        samples[position] = total
    ones, zeros = samples[bits[indices] == 1], samples[bits[indices] == 0]
    if not len(ones) or not len(zeros):
        raise ValueError("the pattern needs ones and zeros")
    return 0.5 * (np.median(ones) - np.median(zeros))


def level_step(thresholds):
    """Mean change of the error threshold per dLev code, which must fall as the code rises."""
    thresholds = np.asarray(thresholds, dtype=float)
    step = (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)
    if not step < 0:
        raise ValueError("the error threshold must fall as the dLev code rises")
    return step


def zero_code(thresholds, volts):
    """dLev code whose error threshold comes nearest to a voltage."""
    return int(np.argmin(np.abs(np.asarray(thresholds) - volts)))


def state_codes(trace, cycle, detector):
    """Codes of one detector in the traced word of a clk250 cycle."""
    index = int(np.searchsorted(trace["cycle"], cycle))
    if index >= len(trace["cycle"]) or trace["cycle"][index] != cycle:
        raise ValueError(f"cycle {cycle} is not in the trace")
    return unpack_codes(trace[f"codes_{detector}"][index])


def last_in_state(trace, state):
    """Index of the last traced word in a state, or None."""
    found = np.nonzero(np.asarray(trace["state"]) == state)[0]
    return int(found[-1]) if len(found) else None


def word_errors(trace):
    """Words that change other than as word_clk falls, or do not hold the two data words before them.

    Each traced row is read just after a rising clk250 edge, and dout is what the logic
    captured on the falling edge of that cycle. The capture is retimed on the next rising
    edge, so the word made on the edge after cycle n - 1 holds dout of cycle n - 3 in its
    low byte and of cycle n - 2 in its high byte.
    """
    cycles = np.asarray(trace["cycle"])
    if len(cycles) < 5 or np.any(np.diff(cycles) != 1):
        raise ValueError("the word check needs a trace of every cycle")
    word, clock, data = (np.asarray(trace[name], dtype=int) for name in ("word", "word_clk", "dout"))
    errors = changes = 0
    for n in range(3, len(cycles)):
        falling = clock[n - 1] == 1 and clock[n] == 0
        if word[n] != word[n - 1] and not falling:
            errors += 1
        if falling:
            changes += 1
            if word[n] != (data[n - 3] | data[n - 2] << 8):
                errors += 1
    if changes == 0:
        raise ValueError("word never changed")
    return errors
