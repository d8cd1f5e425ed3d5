#!/usr/bin/env python3
"""Write the generated tables of the datasheet and the link budget from one whole sign-off run."""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import channel, measure, spice, stateye  # noqa: E402
from model.lanemodel import LaneModel  # noqa: E402
from tools.power import BUDGET_NOTES, GROUPS, SHARED_BUDGETS  # noqa: E402

TOOL = "tools/datasheet_tables.py"
CORNERS = ("tt", "ss", "ff")
TAP_NAMES = ("h2", "h3", "h4", "dc", "lev")
# half the source EMF of 1.6 Vppd reaches the matched 100 ohm load
LAUNCH_MVPPD = measure.EMF_VOLTS * 1e3
CURSOR_CHECK_MV = 0.05
EYE_CHECK_MV = 0.5
FLOW_AREA, FLOW_CORE = "cell_area_um2", "core_area_um2"
# the whole run's configurations: the lane, then each drawn block's own
CONFIGS = ("lane", "summer", "slicer")
LANE_2G5_FIGURES = ("bit_errors", "bits_checked", "eye_height_mv")
# figures of the model benches that come from the model itself, not from their block measurement
MODEL_FIGURES = ("eye_height_mv", "trained", "range_flagged")


class TableError(RuntimeError):
    pass


# reading a run

def need(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing; run `signoff run` on both configurations first")
    return path


def read_json(path):
    try:
        return json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON: {error}") from error


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise TableError(f"{what} is not a number: {text!r}") from error
    if not np.isfinite(value):
        raise TableError(f"{what} is not finite")
    return value


def read_values(path):
    """Rows of a run's spec/values.csv as {row: [(corner, where, value)]}."""
    rows = {}
    with open(need(path), newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            where = line["where"] or ""
            corner = where.split()[0] if where.split() else ""
            rows.setdefault(line["row"], []).append((corner, where, number(line["value"], f"{path}: {line['row']} at {where}")))
    return rows


def bench_figures(path):
    """Figures that a command bench printed in its log, as name: value."""
    try:
        return spice.printed_figures(need(path).read_text())
    except ValueError as error:
        raise TableError(f"{path}: {error}") from error


def figure(figures, name, where):
    if name not in figures:
        raise TableError(f"{where} printed no {name}")
    return figures[name]


def configuration(root, name):
    """Rows and benches of signoff/NAME.toml with everything it includes."""
    rows, benches = {}, {}

    def load(path):
        data = tomllib.loads(need(root / path).read_text())
        if "include" in data:
            load(data["include"])
        for row in data.get("spec", []):
            rows[row["name"]] = row
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench

    load(f"signoff/{name}.toml")
    return rows, benches


def git_commit(root):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise TableError(f"{root} is not a git checkout, so the run has no commit")
    return result.stdout.strip()


class Run:
    """A whole run of both configurations, made in the checkout `root`."""

    def __init__(self, root, power=None):
        self.root = Path(root).resolve()
        self.signoff = self.root / "build/signoff"
        self.commit = git_commit(self.root)
        self.reports = {name: read_json(self.signoff / name / "report.json") for name in CONFIGS}
        for name, report in self.reports.items():
            if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
                raise TableError(f"the {name} report has no verdict of a whole run: {report.get('verdict')!r}")
        self.values = {name: read_values(self.signoff / name / "spec/values.csv") for name in CONFIGS}
        self.rows = {}
        self.benches = {}
        for name in CONFIGS:
            self.rows[name], self.benches[name] = configuration(self.root, name)
        self.power_path = Path(power) if power else self.root / "build/power/power.json"

    def bench(self, bench, corner):
        return bench_figures(self.signoff / "lane/spec" / bench / corner / "command.log")

    def deck(self, bench, corner):
        return bench_figures(self.signoff / "lane/spec" / bench / corner / "run.log")

    def optional_bench(self, bench):
        """Figures of a bench that may not exist yet, from its first run folder, or None."""
        logs = sorted((self.signoff / "lane/spec" / bench).glob("*/command.log"))
        return bench_figures(logs[0]) if logs else None

    def item(self, config, row):
        for item in self.reports[config]["checks"].get("spec", {}).get("items", []):
            if item.get("name") == row:
                return item
        return None

    def power(self):
        data = read_json(self.power_path)
        for key in ("commit", "groups", "total_mw", "pj_per_bit", "lane_pj_per_bit", "agreement_pct", "bits_checked",
                    "register_switching_mw"):
            if key not in data:
                raise TableError(f"{self.power_path} has no {key}")
        if data["commit"] != self.commit:
            raise TableError(f"{self.power_path} was measured on commit {data['commit']}, the run is on {self.commit}; "
                             "run `make power` again")
        lane = figure(self.bench("lane", "tt"), "energy_pj_per_bit", "the lane bench at tt")
        if abs(data["lane_pj_per_bit"] - lane) > 1e-6 * lane:
            raise TableError(f"{self.power_path} compares with {data['lane_pj_per_bit']} pJ/bit, the run's lane bench "
                             f"printed {lane}; run `make power` again")
        return data


# formatting

def fmt(value, digits=4):
    if value is None:
        raise TableError("a figure to print is missing")
    value = float(value)
    if not np.isfinite(value):
        raise TableError("a figure to print is not finite")
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value):,}" if abs(value) >= 10000 else str(int(value))
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return text


def list_table(header, rows, widths=None):
    """An RST list-table."""
    for row in rows:
        if len(row) != len(header):
            raise TableError(f"a table row has {len(row)} cells for {len(header)} columns")
        for cell in row:
            if cell is None or str(cell).strip() == "":
                raise TableError(f"a table cell is empty in {row}")
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {fmt(row['min'])}")
    if "max" in row:
        parts.append(f"at most {fmt(row['max'])}")
    if not parts:
        raise TableError(f"row {row['name']} has no limit")
    return ", ".join(parts)


def margin(row, value):
    """Distance of a value inside its limit (negative outside)."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst_at(row, entries, corner):
    """The least-margin value of a row at one corner over its samples and conditions, or None."""
    values = [value for where_corner, _, value in entries if where_corner == corner]
    if not values:
        return None
    return min(values, key=lambda value: margin(row, value))


# sources of figures

def source_of(run, config, row):
    if config != "lane":
        bench = row["figure"].split(".", 1)[0]
        return f"extracted {'summing node' if config == 'summer' else 'slicer'}, {bench} bench"
    bench, name = row["figure"].split(".", 1)
    if bench in ("model", "model_ramp") and name in MODEL_FIGURES:
        return f"model ({bench} bench)"
    if bench == "logic":
        return "logic simulation (logic bench)"
    if bench == "flow":
        return "OpenROAD flow (flow bench)"
    cells = run.benches["lane"].get(bench, {}).get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    drawn = [words for cell, words in (("summing_node", "summing node"), ("slicer", "slicer")) if cell in cells]
    kind = f"schematic with the extracted {' and '.join(drawn)}" if drawn else "schematic"
    return f"{kind}, transistors ({bench} bench)"


def status_of(run, config, row, present):
    item = run.item(config, row["name"])
    stretch = " (stretch)" if row.get("stretch") else ""
    if not present:
        return f"not run{stretch}"
    if item is None:
        return f"measured, not judged{stretch}"
    if item.get("status") == "pass":
        return f"met{stretch}"
    if item.get("pending"):
        return f"open, pending{stretch}"
    return f"missed{stretch}"


# datasheet tables

def run_statement(run, document):
    verdicts = ", ".join(f"`signoff run signoff/{name}.toml` ended SIGNOFF {run.reports[name]['verdict']}"
                         for name in CONFIGS)
    return (f"The tables of this {document} are generated by ``{TOOL}`` from the whole run on commit {run.commit} "
            f"at the tt, ss and ff corners ({verdicts.replace('`', '``')}). Do not edit them by hand.")


def performance_table(run):
    rows = []
    for config in CONFIGS:
        for name, row in run.rows[config].items():
            entries = run.values[config].get(name, [])
            cells = []
            corners = row.get("corners", CORNERS)
            for corner in CORNERS:
                value = worst_at(row, entries, corner)
                if value is not None:
                    cells.append(fmt(value))
                elif corner in corners and not entries:
                    cells.append("not run")
                else:
                    cells.append("n/a")
            rows.append([row["about"], limit_text(row), *cells, row.get("unit") or "count",
                         source_of(run, config, row), status_of(run, config, row, bool(entries))])
    return list_table(["Row", "Limit", "tt", "ss", "ff", "Unit", "Source", "Status"], rows, [30, 10, 7, 7, 7, 6, 20, 10])


def lane_table(run):
    rows = []
    lanes = {corner: run.bench("lane", corner) for corner in CORNERS}
    models = {corner: run.bench("model", corner) for corner in CORNERS}
    where = lambda corner: f"the lane bench at {corner}"
    line = lambda label, name, unit, source, figures=lanes: rows.append(
        [label] + [fmt(figure(figures[corner], name, where(corner))) for corner in CORNERS] + [unit, source])
    line("Bits simulated through pads, channel and lane", "bits_simulated", "bits", "lane bench, transistors")
    line("Bits compared with those sent", "bits_checked", "bits", "lane bench, transistors")
    line("Bit errors", "bit_errors", "bits", "lane bench, transistors")
    line("Eye height at the summer output, worse detector", "eye_height_mv", "mV", "lane bench, transistors")
    line("Deterministic model eye over the same bits", "model_eye_mv", "mV", "lane bench, model")
    line("Statistical eye at 1e-12, estimate", "eye_height_mv", "mV", "model bench, model", models)
    line("Words to train on the model", "words_to_train", "words", "model bench, logic on the model", models)
    rows.append(["Time to train, 4 ns a word"]
                + [fmt(figure(models[corner], "words_to_train", f"the model bench at {corner}") * 4e-3, 3) for corner in CORNERS]
                + ["us", "model bench, logic on the model"])
    line("Sampling instant after the source's edge, channel delay included", "sampling_instant_ps", "ps", "model bench, model", models)
    energy = figure(lanes["tt"], "energy_pj_per_bit", where("tt"))
    rows.append(["Energy per bit, pad to demux outputs, clock buffers included", fmt(energy), "n/a", "n/a", "pJ/bit",
                 "lane bench, transistors"])
    return list_table(["Figure", "tt", "ss", "ff", "Unit", "Source"], rows, [34, 8, 8, 8, 6, 20])


def budget_status(measured, budget):
    """Whether a measured power is within its budget, and by how much it is over if not."""
    if budget is None:
        return "no budget"
    if not np.isfinite(measured) or not budget > 0:
        raise TableError(f"cannot judge {measured} mW against a budget of {budget} mW")
    return "met" if measured <= budget else f"over by {fmt((measured / budget - 1) * 100, 2)}%"


def power_table(run):
    data = run.power()
    rows = []
    for key, (words, budget) in GROUPS.items():
        if key not in data["groups"]:
            raise TableError(f"{run.power_path} has no figure for {key}")
        measured = data["groups"][key]
        if budget is not None:
            status = budget_status(measured, budget)
        elif any(key in keys for keys in SHARED_BUDGETS):
            status = "see below"
        else:
            status = "no budget"
        rows.append([words, fmt(measured, 3), f"{budget:.1f}" if budget is not None else BUDGET_NOTES[key], status])
    for keys, (words, budget) in SHARED_BUDGETS.items():
        measured = sum(data["groups"][key] for key in keys)
        rows.append([words, fmt(measured, 3), f"{budget:.1f}", budget_status(measured, budget)])
    total = sum(budget for _, budget in GROUPS.values() if budget is not None)
    total += sum(budget for _, budget in SHARED_BUDGETS.values())
    per_bit = total * 1e-3 * measure.UI * 1e12
    rows.append(["Total", fmt(data["total_mw"], 3), f"{total:.1f}", budget_status(data["total_mw"], total)])
    rows.append(["Energy per bit at 2 Gb/s (pJ/bit)", fmt(data["pj_per_bit"], 3), f"{per_bit:.1f}",
                 budget_status(data["pj_per_bit"], per_bit)])
    table = list_table(["Block", "mW at tt", "Budget, mW", "Budget met"], rows, [40, 12, 14, 14])
    text = (f"Measured by ``make power`` on the lane bench's first run at tt of this run: "
            f"{fmt(data['bits_checked'])} checked bits of a {fmt(data['bits_simulated'])}-bit PRBS7 run, "
            "schematic with the extracted summing node. The code registers' row includes "
            f"{fmt(data['register_switching_mw'], 3)} mW of their own switching from the lane bench's register deck. "
            f"The sum is {fmt(data['pj_per_bit'], 4)} pJ/bit against the lane bench's "
            f"{fmt(data['lane_pj_per_bit'], 4)} pJ/bit over its checked bits ({data['agreement_pct']:+.2f}%).")
    return table + "\n\n" + text


def area_table(run):
    summer = run.reports["summer"]["figures"]
    area = figure(summer, "summing_node.area_um2", "the summer run's report")
    flow = run.optional_bench("flow")
    if flow is None:
        logic = "not yet run"
        logic_source = "the flow bench is not in this run"
    else:
        logic = fmt(figure(flow, FLOW_AREA, "the flow bench"), 5)
        core = fmt(figure(flow, FLOW_CORE, "the flow bench"), 5)
        logic_source = f"OpenROAD flow (flow bench), standard cells placed and routed in a core of {core} um2"
    slicer = figure(run.reports["slicer"]["figures"], "slicer.area_um2", "the slicer run's report")
    rows = [["Summing node of detector A (summer, four tap DACs, sign switches)", fmt(area, 5),
             "drawn layout (summer run)"],
            ["Slicer, one of four (StrongARM with its auxiliary pair and SR output stage)", fmt(slicer, 4),
             "drawn layout (slicer run)"],
            ["Receiver logic, rx_digital", logic, logic_source]]
    return list_table(["Block", "Area, um2", "Source"], rows, [40, 12, 30])


# link budget

def detector_budget(run, corner):
    """Cursors, residual ISI and eyes of detector A at one corner, from the model bench's blocks and trained codes."""
    folder = run.signoff / "lane/spec/model" / corner / "lane"
    figures = run.bench("model", corner)
    where = f"the model bench at {corner}"
    try:
        front, node = measure.load_blocks(need(folder / "blocks.npz"))
        saved = np.load(need(folder / "model.npz"))
        saved_eye, saved_instant = float(saved["eye_a"]), float(saved["instant_a"])
    except (OSError, ValueError, KeyError, measure.spice.SimulationError) as error:
        raise TableError(f"{folder}: the model bench's saved blocks or model cannot be read ({error})") from error
    codes = {tap: int(figure(figures, f"code_a_{tap}", where)) for tap in TAP_NAMES}
    picked = LaneModel.from_blocks(front, node)
    lane_model = picked.moved(saved_instant - picked.instants["a"])
    pulse, instant = lane_model.pulses["a"], lane_model.instants["a"]
    offsets, values = pulse.cursors(instant)
    cursor = dict(zip(offsets.tolist(), values))
    if abs(cursor[0] * 1e3 - figure(figures, "cursor_mv", where)) > CURSOR_CHECK_MV:
        raise TableError(f"the cursor at {corner} comes out at {cursor[0] * 1e3:.3f} mV, the model bench printed "
                         f"{figures['cursor_mv']} mV")
    weights = node.taps.weights
    residual = {tap: cursor[tap] + weights[codes[f"h{tap}"]] for tap in stateye.TAPS}
    detector = lane_model.detector("a")
    isi_eye = stateye.statistical_eye(detector, codes, noise_rms=1e-9, jitter_rms=0.0).height
    noise_eye = stateye.statistical_eye(detector, codes, jitter_rms=0.0).height
    eye = stateye.statistical_eye(detector, codes).height
    for what, value in (("printed stat_eye_a_mv", figure(figures, "stat_eye_a_mv", where) / 1e3), ("saved eye_a", saved_eye)):
        if abs(eye - value) * 1e3 > EYE_CHECK_MV:
            raise TableError(f"the statistical eye of A at {corner} comes out at {eye * 1e3:.2f} mV, the model bench's "
                             f"{what} is {value * 1e3:.2f} mV")
    peak = pulse.time[int(np.argmax(pulse.volts))]
    return {
        "cursor": cursor[0], "peak": float(pulse.volts.max()), "pre": cursor[-1], "h1": cursor[1],
        "before": [cursor[tap] for tap in stateye.TAPS], "codes": codes, "residual": residual,
        "tail": sum(abs(cursor[offset]) for offset in cursor if offset > max(stateye.TAPS)),
        "lsb": abs(weights[-1] - weights[0]) / 63,
        "phase": instant - peak, "isi_eye": isi_eye, "noise_eye": noise_eye, "eye": eye,
        "worse_eye": figure(figures, "eye_height_mv", where) / 1e3,
    }


def budget_table(run, details):
    lanes = {corner: run.bench("lane", corner) for corner in CORNERS}
    boost = {corner: worst_at(run.rows["lane"]["ctle_boost"], run.values["lane"].get("ctle_boost", []), corner)
             for corner in CORNERS}
    offset = {corner: worst_at(run.rows["lane"]["offset"], run.values["lane"].get("offset", []), corner)
              for corner in CORNERS}
    for name, values in (("ctle_boost", boost), ("offset", offset)):
        if any(value is None for value in values.values()):
            raise TableError(f"the run has no {name} figure at every corner")
    peaks = {corner: figure(run.deck("ctle", corner), "peak_ghz", f"the ctle bench at {corner}") for corner in CORNERS}
    loss = channel.loss_db()
    mv = lambda value: fmt(value * 1e3, 3)
    each = lambda key, scale=1e3, digits=3: [fmt(details[corner][key] * scale, digits) for corner in CORNERS]
    rows = [
        ["Launch, differential peak to peak", *[fmt(LAUNCH_MVPPD)] * 3, "mVppd", "bench source, 50 ohm a side, 30 ps edges"],
        ["Channel loss at 1 GHz, pad capacitance included", *[fmt(loss, 3)] * 3, "dB", "channel model (scikit-rf), same at every corner"],
        ["CTLE boost at 1 GHz over DC", *[fmt(boost[corner], 3) for corner in CORNERS], "dB", "ctle bench, schematic"],
        ["CTLE peak frequency", *[fmt(peaks[corner], 3) for corner in CORNERS], "GHz", "ctle bench, schematic"],
        ["Pulse peak at the summer output", *each("peak"), "mV", "model bench, model"],
        ["Sampling phase against the pulse peak", *each("phase", 1e12), "ps", "model bench, model"],
        ["Cursor h0 at the summer output, at the sampling phase", *each("cursor"), "mV", "model bench, model"],
        ["Pre-cursor h-1", *each("pre"), "mV", "model bench, model"],
        ["h1, absorbed by the CTLE and the phase", *each("h1"), "mV", "model bench, model"],
    ]
    for index, tap in enumerate(stateye.TAPS):
        rows.append([f"h{tap} before its tap, trained code",
                     *[f"{mv(details[corner]['before'][index])} ({details[corner]['codes'][f'h{tap}']})" for corner in CORNERS],
                     "mV", "model bench, model and logic"])
    for tap in stateye.TAPS:
        rows.append([f"h{tap} left after its tap", *[mv(details[corner]["residual"][tap]) for corner in CORNERS], "mV",
                     "model bench, model"])
    rows += [
        ["Sum of h5 to h24 beyond the taps", *each("tail"), "mV", "model bench, model"],
        ["Tap DAC step (LSB) at the summer output", *each("lsb"), "mV", "model bench, block measurement"],
        ["Worst quantisation of h2 to h4 (half an LSB each)", *[mv(1.5 * details[corner]["lsb"]) for corner in CORNERS],
         "mV", "model bench, block measurement"],
        ["Eye from ISI alone at the trained codes, detector A", *each("isi_eye"), "mV", "model, no noise or jitter"],
        ["Eye with 1 mV rms noise at 1e-12, detector A", *each("noise_eye"), "mV", "model, no jitter"],
        ["Eye with 1 mV rms noise and 8 ps rms jitter at 1e-12, detector A", *each("eye"), "mV", "model bench, estimate"],
        ["Same, worse detector", *each("worse_eye"), "mV", "model bench, estimate"],
        ["Residual data-slicer offset after DC trim, worst of 30 samples", *[fmt(offset[corner], 3) for corner in CORNERS],
         "mV", "offset bench, schematic with the extracted summing node"],
        ["Model eye less twice the residual offset", *[fmt(details[corner]["worse_eye"] * 1e3 - 2 * offset[corner], 4)
                                                         for corner in CORNERS], "mV", "model and offset bench"],
        ["Eye height on transistors, worse detector", *[fmt(figure(lanes[corner], "eye_height_mv", f"the lane bench at {corner}"), 4)
                                                         for corner in CORNERS], "mV", "lane bench, schematic with the extracted summing node"],
    ]
    return list_table(["Stage", "tt", "ss", "ff", "Unit", "Source"], rows, [34, 9, 9, 9, 6, 24])


MARGIN_ROWS = (("lane", "eye_height"), ("lane", "model_eye"), ("lane", "model_eye_ramp"), ("lane", "offset"),
               ("summer", "dac_full_scale"), ("lane", "dac_full_scale"), ("lane", "ctle_boost"), ("lane", "return_loss"),
               ("lane", "energy"), ("lane", "prbs_bits"), ("lane", "model_agreement"))


def margin_table(run):
    rows = []
    for config, name in MARGIN_ROWS:
        row = run.rows[config].get(name)
        if row is None:
            raise TableError(f"signoff/{config}.toml has no row {name}")
        entries = run.values[config].get(name)
        if not entries:
            raise TableError(f"the {config} run has no figure for {name}")
        worst = min(entries, key=lambda entry: margin(row, entry[2]))
        bound = row.get("min", row.get("max"))
        left = margin(row, worst[2])
        share = f"{left / abs(bound) * 100:.0f}%" if bound else "n/a"
        rows.append([row["about"], limit_text(row), fmt(worst[2]), worst[1], fmt(left), share, source_of(run, config, row)])
    return list_table(["Row", "Limit", "Worst", "Where", "Margin", "Margin against the limit", "Source"], rows,
                      [32, 10, 8, 10, 8, 8, 20])


def margin_scan_text(run):
    """The model bench's margin scan, where this run has one."""
    scans = {corner: {name: value for name, value in run.bench("model", corner).items() if name.startswith("margin_")}
             for corner in CORNERS}
    names = sorted(set().union(*scans.values()))
    if not names:
        return "The margin scan over sampling phase and threshold was not run in this run."
    rows = [[f"``model.{name}``"] + [fmt(scans[corner][name]) if name in scans[corner] else "not run" for corner in CORNERS]
            for name in names]
    return list_table(["Figure of the model bench", "tt", "ss", "ff"], rows, [40, 10, 10, 10])


def lane_2g5_text(run):
    figures = run.optional_bench("lane_2g5")
    if figures is None:
        return "The 2.5 Gb/s lane (stretch) was not run in this run."
    rows = [[f"``lane_2g5.{name}``", fmt(figures[name]) if name in figures else "not printed"] for name in LANE_2G5_FIGURES]
    return list_table(["Figure", "tt"], rows, [40, 10])


# writing

def replace(text, name, body):
    begin = f".. generated {name}: {TOOL}, do not edit by hand"
    end = f".. end of generated {name}"
    line = lambda marker: rf"^{re.escape(marker)}$"
    if len(re.findall(line(begin), text, flags=re.M)) != 1 or len(re.findall(line(end), text, flags=re.M)) != 1:
        raise TableError(f"the document must hold the markers of {name} once each")
    return re.sub(line(begin) + ".*?" + line(end), lambda _: f"{begin}\n\n{body}\n\n{end}", text, flags=re.S | re.M)


def datasheet_sections(run):
    return {"datasheet-run": run_statement(run, "datasheet"), "performance": performance_table(run),
            "lane-figures": lane_table(run), "power": power_table(run), "area": area_table(run)}


def budget_sections(run):
    details = {corner: detector_budget(run, corner) for corner in CORNERS}
    return {"budget-run": run_statement(run, "link budget"), "budget": budget_table(run, details),
            "margins": margin_table(run), "margin-scan": margin_scan_text(run), "lane-2g5": lane_2g5_text(run)}


def write(path, sections):
    path = Path(path)
    text = need(path).read_text()
    for name, body in sections.items():
        text = replace(text, name, body)
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the checkout that the whole run was made in (its build/signoff)")
    parser.add_argument("--power", type=Path, help="power.json of `make power`, if not RUN/build/power/power.json")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.rst"))
    parser.add_argument("--budget", type=Path, default=Path("doc/link_budget.rst"))
    args = parser.parse_args()
    run = Run(args.run, args.power)
    datasheet, budget = datasheet_sections(run), budget_sections(run)
    write(args.datasheet, datasheet)
    write(args.budget, budget)
    print(f"tables of {args.datasheet} and {args.budget} written from the run on commit {run.commit}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"datasheet tables: {error}", file=sys.stderr)
        sys.exit(1)
