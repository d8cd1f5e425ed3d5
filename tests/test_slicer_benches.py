"""The resolve and kickback decks' measurements, run on sources with known waveforms."""

import re
from pathlib import Path

import pytest

from model import spice

ROOT = Path(__file__).resolve().parent.parent


def control(name):
    """The deck's control block, with $ROOT filled in as signoff does."""
    text = (ROOT / f"benches/{name}.sp").read_text()
    block = re.search(r"(?ms)^\.control$.*?^\.endc$", text)[0]
    return block.replace("$ROOT", str(ROOT))


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {volts:.9g}" for time, volts in points) + ")"


def figures(log):
    return spice.printed_figures("\n".join(line for line in log.splitlines() if re.match(r"^[a-z_]+ = \S+$", line)))


def clock(rises, stop):
    """Clock rising at each time (ns) with 40 ps edges, high for 0.5 ns; VDD/2 is crossed 20 ps after."""
    points = [(0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + 0.04, 1.2), (rise + 0.5, 1.2), (rise + 0.54, 0)]
    return pwl([point for point in points if point[0] <= stop])


# resolve: edges at 0.5, 1.5 and 2.5 ns; the latch nodes part 100 ps after the second
# crossing and 130 ps after the third, q crosses VDD/2 200 and 250 ps after them


def resolve_deck(q_follows=True, parts=True):
    on = [(0, 1.2), (1.52, 1.2), (1.72, 0), (2.0, 0), (2.04, 1.2), (2.52, 1.2), (2.78, 0), (3.45, 0)]
    if not parts:
        on = [(0, 1.2), (3.45, 1.2)]
    q = [(0, 0), (1.62, 0), (1.82, 1.2), (2.67, 1.2), (2.87, 0), (3.45, 0)] if q_follows else [(0, 0), (3.45, 0)]
    return "\n".join([
        "* resolve measurement on known waveforms",
        ".csparam supply=1.2",
        f"vck ck 0 {clock([0.5, 1.5, 2.5], 3.45)}",
        ".subckt latch ground",
        f"von on ground {pwl(on)}",
        "vop op ground 1.2",
        ".ends",
        "xdut 0 latch",
        f"vq q 0 {pwl(q)}",
        "rq q 0 1k",
        control("resolve"),
        ".end",
    ])


def test_resolve_times_the_slower_decision_from_the_clock_pin(tmp_path):
    found = figures(spice.run(resolve_deck(), tmp_path, "resolve"))
    assert found["resolve_rise_ps"] == pytest.approx(100, abs=1)
    assert found["resolve_fall_ps"] == pytest.approx(130, abs=1)
    assert found["resolve_ps"] == pytest.approx(130, abs=1)
    assert found["decisions_right"] == 1
    assert found["clock_to_q_ps"] == pytest.approx(250, abs=1)


def test_resolve_gives_no_clock_to_q_when_q_stays(tmp_path):
    found = figures(spice.run(resolve_deck(q_follows=False), tmp_path, "stuck"))
    assert found["decisions_right"] == 0
    assert found["resolve_ps"] == pytest.approx(130, abs=1)
    assert "clock_to_q_ps" not in found


def test_resolve_fails_when_the_latch_never_parts(tmp_path):
    with pytest.raises(spice.SimulationError):
        log = spice.run(resolve_deck(parts=False), tmp_path, "flat")
        assert "resolve_ps" in figures(log)


# kickback: edges at 2, 3, 5 and 6 ns. Around the first edge the summer is +30 mV and its
# difference moves -2 mV in the aperture, +3 mV later in the period and leaves +0.5 mV at
# the next edge; around the third it is -30 mV, moves +1.5 mV and leaves -0.8 mV. The
# common mode dips 30 and 20 mV.

FIRST = [(0, 0), (2.0, 0), (2.06, -2.0e-3), (2.3, 0), (2.5, 3.0e-3), (2.7, 0.5e-3), (3.1, 0.5e-3), (3.6, 0)]
SECOND = [(3.6, 0), (5.0, 0), (5.06, 1.5e-3), (5.5, -0.8e-3), (6.1, -0.8e-3)]
DIP = [(0, 0), (2.0, 0), (2.06, -0.03), (2.5, 0), (5.0, 0), (5.06, -0.02), (5.5, 0), (6.1, 0)]


def wave(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def kickback_deck(data_follows=True):
    times = sorted({time for time, _ in FIRST + SECOND + DIP} | {3.64})
    shift = FIRST + SECOND[1:]
    quiet = [(0, 0.03), (3.6, 0.03), (3.64, -0.03), (6.1, -0.03)]
    summer = [(time, wave(quiet, time) + wave(shift, time)) for time in times]
    middle = [(time, 0.84 + wave(DIP, time)) for time in times]
    sump = [(time, common + difference / 2) for (time, difference), (_, common) in zip(summer, middle)]
    sumn = [(time, common - difference / 2) for (time, difference), (_, common) in zip(summer, middle)]
    on = [(0, 1.2), (2.02, 1.2), (2.22, 0), (2.5, 0), (2.54, 1.2), (5.02, 1.2), (5.22, 0), (5.5, 0), (5.54, 1.2)]
    decided = [(0, 1.2), (3.6, 1.2), (3.64, 0), (6.1, 0)] if data_follows else [(0, 1.2), (6.1, 1.2)]
    return "\n".join([
        "* kickback measurement on known waveforms",
        ".csparam supply=1.2",
        f"vck ck 0 {clock([2.0, 3.0, 5.0, 6.0], 6.1)}",
        f"vsump sump 0 {pwl(sump)}",
        f"vsumn sumn 0 {pwl(sumn)}",
        ".subckt latch ground",
        f"von on ground {pwl(on)}",
        "vop op ground 1.2",
        ".ends",
        "xdata 0 latch",
        f"vdq dq 0 {pwl(decided)}",
        f"veq eq 0 {pwl([(0, 1.2), (3.6, 1.2), (3.64, 0), (6.1, 0)])}",
        "rdq dq 0 1k",
        "req eq 0 1k",
        control("kickback"),
        ".end",
    ])


def test_kickback_reads_the_residue_at_the_next_edge_and_the_peaks(tmp_path):
    found = figures(spice.run(kickback_deck(), tmp_path, "kickback"))
    assert found["decisions_right"] == 1
    assert found["summer_mv"] == pytest.approx(30, abs=0.01)
    assert found["kick_left_first_mv"] == pytest.approx(0.5, abs=0.01)
    assert found["kick_left_second_mv"] == pytest.approx(-0.8, abs=0.01)
    assert found["kick_left_mv"] == pytest.approx(0.8, abs=0.01)
    assert found["kick_aperture_mv"] == pytest.approx(2.0, abs=0.05)
    assert found["kick_peak_mv"] == pytest.approx(3.0, abs=0.05)
    assert found["kick_cm_peak_mv"] == pytest.approx(30, abs=0.5)


def test_kickback_residue_reads_far_over_when_a_decision_is_wrong(tmp_path):
    found = figures(spice.run(kickback_deck(data_follows=False), tmp_path, "wrong"))
    assert found["decisions_right"] == 0
    assert found["kick_left_mv"] == 999


def test_kickback_fails_without_the_summing_node(tmp_path):
    deck = "\n".join(line for line in kickback_deck().splitlines() if not line.startswith("vsumn"))
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "missing")
