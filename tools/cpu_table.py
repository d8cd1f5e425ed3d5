#!/usr/bin/env python3
"""CPU seconds of a whole run by bench, corner and fault, from the figures each run printed."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^(bench|deck)_cpu_seconds = ([0-9.eE+-]+)\s*$", re.MULTILINE)
LOGS = ("run.log", "command.log")

# the parts of make test that are not sign-off benches, as the Makefile times them
STEPS = {
    "unit": "unit tests",
    "extracted": "summing node and slicer drawn, extracted and merged",
    "summer": "signoff/summer.toml whole (DRC, LVS, extraction, dac bench, layout fault)",
    "slicer": "signoff/slicer.toml whole (DRC, LVS, extraction, its benches, layout fault)",
    "lane": "signoff/lane.toml whole",
}


class TableError(RuntimeError):
    pass


def run_seconds(log):
    """A run's CPU: the bench's whole process tree where it printed that, else ngspice's own."""
    found = dict((kind, float(value)) for kind, value in FIGURE.findall(log.read_text(errors="replace")))
    if "bench" in found:
        return found["bench"]
    if "deck" in found:
        return found["deck"]
    raise TableError(f"{log} printed no CPU seconds")


def bench_seconds(spec):
    """{bench: {corner: seconds}} over every run under a configuration's spec folder."""
    table = defaultdict(lambda: defaultdict(float))
    if not spec.is_dir():
        raise TableError(f"{spec} is missing")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        logs = [log for name in LOGS for log in bench.rglob(name)]
        if not logs:
            raise TableError(f"{bench} holds no run log")
        # a run's folder is its corner, or the corner with a sample or an `at` value after it (tt_sample_3)
        for log in logs:
            corner = log.relative_to(bench).parts[0].split("_")[0]
            table[bench.name][corner] += run_seconds(log)
    return table


def step_seconds(path):
    """User plus system seconds that /usr/bin/time wrote as "%U %S"."""
    fields = path.read_text().split()
    if len(fields) != 2:
        raise TableError(f"{path} is not a line of user and system seconds")
    return float(fields[0]) + float(fields[1])


def rows(run, steps, total=None):
    """Table rows (name, tt, ss, ff, sum) and the seconds that no row owns."""
    out = []
    owned = 0.0
    for config in ("lane", "summer", "slicer"):
        benches = bench_seconds(run / config / "spec")
        for bench, corners in benches.items():
            out.append((f"{config}: {bench}", *(corners.get(corner) for corner in CORNERS), sum(corners.values())))
        faults = run / config / "faults"
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
            # a layout fault is caught by LVS, which runs no bench and prints no CPU of its own
            if not (fault / "run" / "spec").is_dir():
                out.append((f"{config}: fault {fault.name} (no bench; counted with signoff itself)", None, None,
                            None, None))
                continue
            for bench, corners in bench_seconds(fault / "run" / "spec").items():
                out.append((f"{config}: fault {fault.name} ({bench})", *(corners.get(corner) for corner in CORNERS),
                            sum(corners.values())))
        config_rows = [row[-1] for row in out if row[0].startswith(f"{config}:") and row[-1] is not None]
        if config in steps:
            rest = steps[config] - sum(config_rows)
            out.append((f"{config}: signoff itself, builds and checks outside the benches", None, None, None, rest))
    for key in ("unit", "extracted"):
        if key in steps:
            out.append((STEPS[key], None, None, None, steps[key]))
    if total is not None:
        accounted = sum(steps.get(key, 0.0) for key in STEPS)
        out.append((".ci/run outside make test (installs, this table)", None, None, None, total - accounted))
        out.append(("whole run", None, None, None, total))
    return out


def markdown(table):
    def cell(value):
        return "" if value is None else f"{value:,.0f}"
    lines = ["| Bench or fault | tt | ss | ff | CPU s |", "|---|---|---|---|---|"]
    lines += [f"| {name} | " + " | ".join(cell(value) for value in values) + " |" for name, *values in table]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff"),
                        help="folder of the sign-off runs (build/signoff)")
    parser.add_argument("--steps", type=Path, default=Path("build/cpu"),
                        help="folder of the Makefile's timed steps (NAME.seconds)")
    parser.add_argument("--total", type=float, help="CPU seconds of the whole run so far")
    args = parser.parse_args()
    try:
        steps = {key: step_seconds(args.steps / f"{key}.seconds") for key in STEPS}
        print(markdown(rows(args.run, steps, args.total)))
    except (TableError, OSError, ValueError) as error:
        print(f"cpu table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
