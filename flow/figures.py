"""Figures of the logic's flow read from its reports: route violations, slack and derate."""

import re

ENDPOINT_ROW = re.compile(
    r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<arrival>-?\d+\.\d+)\s+(?P<slack>-?\d+\.\d+)"
    r" \((?P<verdict>MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (?P<side>max|min) (?P<slack>\S+)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
COMPLETE = "[INFO DRT-0198] Complete detail routing."
PERIOD = re.compile(r"^== period (?P<period>\S+)\s*$")
SIZE = re.compile(r"^(?P<name>cells|cell_area_um2|core_area_um2) (?P<value>\d+(?:\.\d+)?)\s*$")
DERATE = re.compile(r"^set_timing_derate\s+(?P<options>(?:-\S+\s+)*)(?P<value>\d+(?:\.\d*)?)\s*(?P<objects>.*)$")


class ReportError(ValueError):
    """A report that is missing, cut short or not in the expected form."""


def section(text, title):
    """Lines between the marker '== title' and the next line that begins with '== '."""
    lines = text.splitlines()
    try:
        start = lines.index(f"== {title}") + 1
    except ValueError:
        raise ReportError(f"no '== {title}' section") from None
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("== ")), len(lines))
    return lines[start:end]


def periods(text, expected):
    """Each clock period's part of a timing session, from its '== period' marker to the next.

    Every period in `expected` must appear exactly once, and no other.
    """
    parts, current = {}, None
    for line in text.splitlines():
        found = PERIOD.match(line)
        if found:
            current = found["period"]
            if current in parts:
                raise ReportError(f"period {current} timed twice")
            parts[current] = []
        elif current is not None:
            parts[current].append(line)
    missing = [period for period in expected if period not in parts]
    if missing:
        raise ReportError(f"no timing at period {', '.join(missing)}")
    extra = sorted(set(parts) - set(expected))
    if extra:
        raise ReportError(f"timing at unexpected period {', '.join(extra)}")
    return {period: "\n".join(lines) for period, lines in parts.items()}


def least_slack(lines):
    """Least slack over the endpoint rows of report_checks -format end, each row's verdict checked."""
    slacks = []
    for line in lines:
        row = ENDPOINT_ROW.match(line)
        if not row:
            continue
        slack = float(row["slack"])
        if (slack < 0) != (row["verdict"] == "VIOLATED"):
            raise ReportError(f"slack and verdict disagree: {line.strip()}")
        slacks.append(slack)
    if not slacks:
        raise ReportError("no endpoint rows")
    return min(slacks)


def slacks(text):
    """Worst setup and hold slack in ns of one corner's timing session at one period.

    The least over every path group's endpoints must equal the timer's own worst slack, so a
    report cut short or a group left out fails.
    """
    setup = least_slack(section(text, "setup"))
    hold = least_slack(section(text, "hold"))
    worst = {}
    for line in section(text, "worst"):
        found = WORST.match(line)
        if found:
            try:
                worst[found["side"]] = float(found["slack"])
            except ValueError:
                raise ReportError(f"unreadable worst slack: {line.strip()}") from None
    for side, least in (("max", setup), ("min", hold)):
        if side not in worst:
            raise ReportError(f"no worst {side} slack")
        if abs(worst[side] - least) > 1.5e-4:
            raise ReportError(f"worst {side} slack {worst[side]} is not the least endpoint slack {least}")
    return setup, hold


def design_size(text):
    """Standard cells (fill and taps left out), their area and the core area in um2."""
    found = {}
    for line in section(text, "size"):
        row = SIZE.match(line)
        if row:
            found[row["name"]] = float(row["value"])
    missing = {"cells", "cell_area_um2", "core_area_um2"} - set(found)
    if missing:
        raise ReportError(f"no {', '.join(sorted(missing))}")
    return int(found["cells"]), found["cell_area_um2"], found["core_area_um2"]


def route_violations(log):
    """Violations left by the detailed router: its last count before it reports completion."""
    if COMPLETE not in log:
        raise ReportError("the detailed router did not complete")
    counts = VIOLATIONS.findall(log[:log.rindex(COMPLETE)])
    if not counts:
        raise ReportError("no violation count before completion")
    return int(counts[-1])


def drc_report_violations(text):
    """Violations listed in the router's DRC report, one 'violation type:' entry each."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def derate_pct(sdc):
    """Least global derate in percent over cell and net delays, early and late, clock and data, rise and fall.

    Each is read from the constraints as the timer wrote them back, and a kind with no derate fails.
    """
    applied = {}
    for line in sdc.splitlines():
        found = DERATE.match(line.strip())
        if not found or found["objects"]:
            continue
        options = {option.lstrip("-") for option in found["options"].split()}
        value = float(found["value"])
        typed = options & {"cell_delay", "net_delay", "cell_check"}
        kinds = typed & {"cell_delay", "net_delay"} if typed else {"cell_delay", "net_delay"}
        sides = options & {"early", "late"} or {"early", "late"}
        paths = options & {"clock", "data"} or {"clock", "data"}
        edges = options & {"rise", "fall"} or {"rise", "fall"}
        for kind in kinds:
            for side in sides:
                for path in paths:
                    for edge in edges:
                        applied[(kind, side, path, edge)] = value
    missing = [(kind, side, path, edge) for kind in ("cell_delay", "net_delay") for side in ("early", "late")
               for path in ("clock", "data") for edge in ("rise", "fall") if (kind, side, path, edge) not in applied]
    if missing:
        raise ReportError(f"no derate for {', '.join(' '.join(key) for key in missing)}")
    margins = [(value - 1) if key[1] == "late" else (1 - value) for key, value in applied.items()]
    return round(100 * min(margins), 6)
