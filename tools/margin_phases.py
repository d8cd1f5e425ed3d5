#!/usr/bin/env python3
"""Summary of the transistor lane runs with the sampling clocks moved from the model's phase."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

COLUMNS = (
    ("phase_offset_ps", "phase offset (ps)", "{:+.0f}"),
    ("model_log10_ber_a", "model log10 BER A", "{:.1f}"),
    ("model_log10_ber_b", "model log10 BER B", "{:.1f}"),
    ("bits_simulated", "bits simulated", "{:.0f}"),
    ("bits_checked", "bits checked", "{:.0f}"),
    ("bit_errors", "bit errors", "{:.0f}"),
    ("eout_mismatches", "eout mismatches", "{:.0f}"),
    ("eye_a_mv", "transistor eye A (mV)", "{:.1f}"),
    ("eye_b_mv", "transistor eye B (mV)", "{:.1f}"),
    ("model_eye_mv", "model deterministic eye (mV)", "{:.1f}"),
    ("eye_height_mv", "transistor eye (mV)", "{:.1f}"),
)


def figures(text):
    """Every `name = number` line of a bench's output; the last value of a name stands."""
    return spice.printed_figures(text)


def command_log(folder):
    """The one bench output that `signoff sim ... --out FOLDER` leaves at tt."""
    logs = sorted(Path(folder).glob("spec/*/tt/command.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder} holds {len(logs)} bench outputs at tt, not one")
    return logs[0]


def row(found, name):
    missing = [key for key, _, _ in COLUMNS if key not in found]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    return [name] + [form.format(found[key]) for key, _, form in COLUMNS]


def table(rows):
    header = ["run"] + [title for _, title, _ in COLUMNS]
    lines = [header, ["---"] * len(header)] + rows
    return "\n".join("| " + " | ".join(line) + " |" for line in lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="the --out folder of each run")
    args = parser.parse_args()
    rows = []
    for folder in map(Path, args.folders):
        rows.append(row(figures(command_log(folder).read_text()), folder.name))
    print(table(rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"margin phases: {error}", file=sys.stderr)
        sys.exit(1)
