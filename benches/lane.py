#!/usr/bin/env python3
"""Lane bench: measure the blocks, set the taps from the model, run PRBS7 through the transistor lane."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import channel, lane, measure, prbs, spice, stateye  # noqa: E402
from model.pulse import detector_pulses  # noqa: E402

DEMUX_LATENCY = 8e-9
QUIET_CODES = {"h2": 32, "h3": 32, "h4": 32, "dc": 32, "lev": 32}


def figure(name, value):
    if not np.isfinite(value):
        raise spice.SimulationError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def train(node, pulse, instant, data_level):
    """Codes of one detector from the model: zero-forced h2..h4, DC trim and the error level."""
    cursors = pulse.cursors(instant)
    chosen = stateye.zero_force(cursors, {tap: node.taps for tap in stateye.TAPS})
    dc_code, dc_weight = node.taps.nearest(node.data_threshold)
    level_code = node.level_code(data_level + dc_weight)
    codes = {"h2": chosen[2][0], "h3": chosen[3][0], "h4": chosen[4][0], "dc": dc_code, "lev": level_code}
    return codes, chosen, dc_weight


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, help="override the run length (whole words)")
    parser.add_argument("--model-only", action="store_true", help="stop before the transistor lane")
    args = parser.parse_args()

    corner = spice.Corner.from_environment()
    folder = corner.folder / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    channel.write_spice(folder / "channel.sp")

    # blocks at this corner
    front = measure.frontend(corner, QUIET_CODES)
    node = measure.summing_node(corner, front, QUIET_CODES)
    figure("clock_delay_ps", front.clock_delay_a * 1e12)
    figure("clock_skew_ps", (front.clock_delay_b - front.clock_delay_a) * 1e12)
    figure("summer_cm_v", front.summer_cm)
    figure("sampling_offset_ps", node.sampling_offset * 1e12)
    figure("slicer_threshold_mv", node.data_threshold * 1e3)
    figure("tap_full_scale_mv", 0.5 * abs(node.taps.weights[-1] - node.taps.weights[0]) * 1e3)

    # model: pulse responses, sampling phase and taps
    pulse_a, pulse_b = detector_pulses(front, node, channel.differential_abcd, measure.UI, measure.DATA_EDGE)
    figure("sampling_ratio", node.sampling_ratio)
    instant, worst_eye, _ = stateye.pick_phase(pulse_a, {tap: node.taps for tap in stateye.TAPS})
    cursor = float(pulse_a.at(instant))
    codes_a, chosen_a, dc_a = train(node, pulse_a, instant, cursor)
    skew = front.clock_delay_b - front.clock_delay_a
    codes_b, chosen_b, dc_b = train(node, pulse_b, instant + skew, float(pulse_b.at(instant + skew)))
    figure("sampling_instant_ps", instant * 1e12)
    figure("cursor_mv", cursor * 1e3)
    figure("model_worst_case_eye_mv", worst_eye * 1e3)
    for tap, code in codes_a.items():
        figure(f"code_a_{tap}", code)
    for tap, code in codes_b.items():
        figure(f"code_b_{tap}", code)

    if args.model_only:
        return 0

    # transistor lane, in parallel runs that take the pattern up one after another
    peak = pulse_a.time[int(np.argmax(pulse_a.volts))]
    count = args.bits or lane.bit_count(peak, DEMUX_LATENCY)
    starts = lane.segment_starts()
    plans = [lane.Plan(lane.segment_bits(start, count), instant, front.clock_delay_a + node.sampling_offset,
                       front.clock_delay_b + node.sampling_offset) for start in starts]

    def simulate(index):
        where = folder / f"segment_{index}"
        where.mkdir(parents=True, exist_ok=True)
        channel.write_spice(where / "channel.sp")
        deck, vectors = lane.lane_deck(corner, plans[index], codes_a, codes_b)
        measure.run_deck(deck, where, "lane", minutes=60)
        return spice.read_wrdata(where / "lane.txt", vectors)

    with ThreadPoolExecutor(max_workers=len(plans)) as pool:
        runs = list(pool.map(simulate, range(len(plans))))
    thresholds = {"a": node.level_threshold(codes_a["lev"]), "b": node.level_threshold(codes_b["lev"])}
    results = [lane.analyse(time, wave, plan, corner.vdd, node.sampling_offset, thresholds)
               for (time, wave), plan in zip(runs, plans)]

    # each detector must meet every PRBS7 position, and its eye is taken over all its bits
    eyes, model_groups = {}, {"a": [], "b": []}
    for name, parity, pulse, chosen, dc in (("a", 0, pulse_a, chosen_a, dc_a), ("b", 1, pulse_b, chosen_b, dc_b)):
        positions = set().union(*(lane.pattern_positions(start, result.checked, parity) for start, result in zip(starts, results)))
        figure(f"pattern_positions_{name}", len(positions))
        if len(positions) < prbs.PERIOD:
            raise spice.SimulationError(f"detector {name.upper()} meets only {len(positions)} of the {prbs.PERIOD} PRBS7 positions")
        groups = []
        for plan, result in zip(plans, results):
            bits = result.checked[result.checked % 2 == parity]
            groups.append((result.samples[name], plan.bits[bits]))
            # deterministic model eye over the same bits, codes and phase
            when = result.instant_a if name == "a" else result.instant_b
            model = stateye.summer_samples(pulse, when, 2 * plan.bits - 1, bits, chosen, offset=dc, transfer=node.compress_at_instant)
            model_groups[name].append((model, plan.bits[bits]))
        eyes[name] = lane.pooled_eye(groups)
    model_eye = min(lane.pooled_eye(model_groups["a"]), lane.pooled_eye(model_groups["b"]))
    eye = min(eyes.values())
    checked_total = sum(result.bits_checked for result in results)
    energy = sum(result.energy_pj_per_bit * result.bits_checked for result in results) / checked_total

    figure("lane_clock_delay_ps", np.mean([result.clock_delay_a for result in results]) * 1e12)
    for index, result in enumerate(results):
        figure(f"word_offset_bits_{index}", result.word_offset_bits)
    figure("segments", len(results))
    figure("bits_simulated", count * len(results))
    figure("eye_a_mv", eyes["a"] * 1e3)
    figure("eye_b_mv", eyes["b"] * 1e3)
    figure("model_eye_mv", model_eye * 1e3)
    figure("eout_mismatches", sum(result.eout_mismatches for result in results))
    figure("bits_checked", checked_total)
    figure("bit_errors", sum(result.bit_errors for result in results))
    figure("eye_height_mv", eye * 1e3)
    figure("energy_pj_per_bit", energy)
    if eye > 0:
        figure("model_error_pct", abs(model_eye - eye) / eye * 100)

    for index, ((time, wave), plan, result) in enumerate(zip(runs, plans, results)):
        np.savez_compressed(folder / f"segment_{index}" / "eye.npz", time=time,
                            summer_a=wave["v(xafe.xdeta.sump)"] - wave["v(xafe.xdeta.sumn)"],
                            summer_b=wave["v(xafe.xdetb.sump)"] - wave["v(xafe.xdetb.sumn)"], instant_a=result.instant_a,
                            instant_b=result.instant_b, source_start=lane.SOURCE_START, ui=measure.UI,
                            checked=result.checked, bits=plan.bits)
    (folder / "summary.json").write_text(json.dumps({"corner": corner.name, "codes_a": codes_a, "codes_b": codes_b,
                                                     "eye_mv": eye * 1e3, "model_eye_mv": model_eye * 1e3}, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
