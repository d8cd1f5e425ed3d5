"""The datasheet's and link budget's tables come from a whole run, or the generator fails."""

import json
import subprocess

import numpy as np
import pytest

from tools import datasheet_tables as tables

LIMITS = """
[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 40
unit = "mV"
about = "eye height on transistors"

[[spec]]
name = "prbs_bits"
figure = "lane.bits_checked"
min = 127
unit = "bits"
about = "bits checked"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 14
unit = "pJ/bit"
corners = ["tt"]
about = "energy per bit"

[[spec]]
name = "model_agreement"
figure = "lane.model_error_pct"
max = 20
unit = "%"
about = "model agreement"

[[spec]]
name = "model_eye"
figure = "model.eye_height_mv"
min = 20
unit = "mV"
about = "model eye"

[[spec]]
name = "model_eye_ramp"
figure = "model_ramp.eye_height_mv"
min = 20
unit = "mV"
about = "ramp eye"

[[spec]]
name = "offset"
figure = "offset.residual_mv"
max = 12
samples = 30
unit = "mV"
about = "residual offset"

[[spec]]
name = "dac_full_scale"
figure = "dac.full_scale_mv"
min = 80
unit = "mV"
about = "DAC full scale"

[[spec]]
name = "ctle_boost"
figure = "ctle.boost_db"
min = 12
unit = "dB"
about = "CTLE boost"

[[spec]]
name = "return_loss"
figure = "term.return_loss_db"
min = 15
unit = "dB"
about = "return loss"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
about = "route violations"
"""

BENCHES = """include = "signoff/lane.limits.toml"

[[bench]]
name = "lane"
command = "python3 benches/lane.py"
cell = ["ctle", "summing_node"]

[[bench]]
name = "ctle"
deck = "benches/ctle.sp"
cell = ["ctle"]
"""

SUMMER_LIMITS = """
[[spec]]
name = "dac_full_scale"
figure = "dac.full_scale_mv"
min = 80
unit = "mV"
about = "DAC full scale on the extracted block"
"""

SLICER_LIMITS = """
[[spec]]
name = "offset"
figure = "offset.residual_mv"
max = 12
unit = "mV"
about = "residual data-slicer offset after DC-tap trim, on the extracted slicer"
"""

# values of each row at tt, ss and ff; the offset's samples and the eye in both orders of worst
VALUES = {
    "eye_height": {"tt": [245.0], "ss": [216.7], "ff": [248.1]},
    "prbs_bits": {"tt": [288], "ss": [272], "ff": [288]},
    "energy": {"tt": [7.13]},
    "model_agreement": {"tt": [1.3], "ss": [3.2], "ff": [1.0]},
    "model_eye": {"tt": [190.6], "ss": [183.9], "ff": [187.7]},
    "model_eye_ramp": {"tt": [122.8], "ss": [173.0], "ff": [92.0]},
    "offset": {"tt": [1.5, 3.1, 2.0], "ss": [3.3, 1.2, 0.4], "ff": [0.2, 0.9, 3.4]},
    "dac_full_scale": {"tt": [92.8], "ss": [87.2], "ff": [98.1]},
    "ctle_boost": {"tt": [13.7], "ss": [14.0], "ff": [13.0]},
    "return_loss": {"tt": [25.0], "ss": [23.6], "ff": [28.3]},
}

LANE = {"bits_simulated": 394, "bits_checked": 288, "bit_errors": 0, "eye_height_mv": 245.0, "model_eye_mv": 241.8,
        "energy_pj_per_bit": 7.13}
MODEL = {"eye_height_mv": 190.6, "words_to_train": 4000, "sampling_instant_ps": 11217.0}


def values_csv(values):
    lines = ["row,where,value,unit,netlist"]
    for row, corners in values.items():
        for corner, entries in corners.items():
            for index, value in enumerate(entries):
                where = f"{corner} sample {index + 1}" if row == "offset" else corner
                lines.append(f"{row},{where},{value},,schematic")
    return "\n".join(lines) + "\n"


def make_run(root, lane=LANE, model=MODEL, values=VALUES, flow=None):
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/lane.toml").write_text(BENCHES)
    (root / "signoff/lane.limits.toml").write_text(LIMITS)
    (root / "signoff/summer.toml").write_text('include = "signoff/summer.limits.toml"\n')
    (root / "signoff/summer.limits.toml").write_text(SUMMER_LIMITS)
    (root / "signoff/slicer.toml").write_text('include = "signoff/slicer.limits.toml"\n')
    (root / "signoff/slicer.limits.toml").write_text(SLICER_LIMITS)
    signoff = root / "build/signoff"
    items = [{"name": name, "status": "pass"} for name in values]
    items.append({"name": "flow_violations", "status": "fail", "pending": "not run yet"})
    for name in tables.CONFIGS:
        (signoff / name / "spec").mkdir(parents=True)
    (signoff / "lane/report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items}}}))
    (signoff / "summer/report.json").write_text(json.dumps({"verdict": "PASS", "figures": {"summing_node.area_um2": 15854.6},
                                                             "checks": {"spec": {"items": [{"name": "dac_full_scale", "status": "pass"}]}}}))
    (signoff / "lane/spec/values.csv").write_text(values_csv(values))
    (signoff / "summer/spec/values.csv").write_text(values_csv({"dac_full_scale": {"tt": [92.8], "ss": [87.2], "ff": [98.1]}}))
    (signoff / "slicer/report.json").write_text(json.dumps({"verdict": "PASS", "figures": {"slicer.area_um2": 96.4},
                                                             "checks": {"spec": {"items": [{"name": "offset", "status": "pass"}]}}}))
    (signoff / "slicer/spec/values.csv").write_text(values_csv({"offset": {"tt": [1.2, -0.8], "ss": [2.1, 0.4], "ff": [0.9, 1.1]}}))
    for corner in tables.CORNERS:
        for bench, figures in (("lane", lane), ("model", model)):
            folder = signoff / "lane/spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
        folder = signoff / "lane/spec/ctle" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("boost_db = 1.37e+01\npeak_ghz            =  1.842083e+00\n")
    if flow is not None:
        folder = signoff / "lane/spec/flow/tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in flow.items()))
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.org", "commit", "-q", "--allow-empty",
                    "-m", "run"], cwd=root, check=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    groups = {key: 1.0 for key in tables.GROUPS}
    (root / "build/power").mkdir(parents=True)
    (root / "build/power/power.json").write_text(json.dumps({
        "commit": commit, "groups": groups, "total_mw": 10.0, "pj_per_bit": 5.0, "lane_pj_per_bit": lane["energy_pj_per_bit"],
        "agreement_pct": -1.0, "bits_checked": 144, "bits_simulated": 197, "register_switching_mw": 0.2}))
    return tables.Run(root)


def cells_of(table, label):
    """The cells of the row that starts with `label` in a list-table."""
    lines = table.splitlines()
    start = lines.index(f"   * - {label}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def test_performance_takes_each_corners_worst_in_either_order(tmp_path):
    run = make_run(tmp_path)
    table = tables.performance_table(run)
    assert cells_of(table, "residual offset")[:4] == ["at most 12", "3.1", "3.3", "3.4"]
    assert cells_of(table, "eye height on transistors")[:4] == ["at least 40", "245", "216.7", "248.1"]
    assert cells_of(table, "energy per bit")[1:4] == ["7.13", "n/a", "n/a"]
    assert cells_of(table, "route violations")[1:4] == ["not run", "n/a", "n/a"]
    assert cells_of(table, "route violations")[-1] == "not run"
    assert cells_of(table, "DAC full scale on the extracted block")[-2] == "extracted summing node, dac bench"
    assert cells_of(table, "CTLE boost")[-2] == "schematic, transistors (ctle bench)"


def test_worst_picks_the_least_margin_for_a_window_row():
    row = {"name": "level", "min": -3, "max": 3}
    entries = [("tt", "tt", -2.5), ("tt", "tt", 1.0), ("ss", "ss", 0.5), ("ss", "ss", 2.9)]
    assert tables.worst_at(row, entries, "tt") == -2.5
    assert tables.worst_at(row, entries, "ss") == 2.9
    assert tables.worst_at(row, entries, "ff") is None


def test_margins_name_the_worst_corner_and_the_distance(tmp_path):
    table = tables.margin_table(make_run(tmp_path))
    assert cells_of(table, "residual offset")[:5] == ["at most 12", "3.4", "ff sample 3", "8.6", "72%"]
    assert cells_of(table, "eye height on transistors")[1:5] == ["216.7", "ss", "176.7", "442%"]
    assert cells_of(table, "ramp eye")[1:3] == ["92", "ff"]


def test_budget_rows_from_known_details(tmp_path):
    run = make_run(tmp_path)
    detail = {"cursor": 0.135, "peak": 0.141, "pre": 0.0002, "h1": 0.00004, "before": [-0.020, -0.009, -0.003],
              "codes": {"h2": 26, "h3": 29, "h4": 30, "dc": 33, "lev": 50}, "residual": {2: -0.005, 3: -0.002, 4: 0.001},
              "tail": 0.0047, "lsb": 0.0027, "phase": -71e-12, "isi_eye": 0.233,
              "noise_eye": 0.223, "eye": 0.191, "worse_eye": 0.1906}
    table = tables.budget_table(run, {corner: detail for corner in tables.CORNERS})
    assert cells_of(table, "Cursor h0 at the summer output, at the sampling phase")[:3] == ["135", "135", "135"]
    assert cells_of(table, "CTLE peak frequency")[:3] == ["1.84", "1.84", "1.84"]
    assert cells_of(table, "h2 before its tap, trained code")[0] == "-20 (26)"
    assert cells_of(table, "Worst quantisation of h2 to h4 (half an LSB each)")[0] == "4.05"
    assert cells_of(table, "Residual data-slicer offset after DC trim, worst of 30 samples")[:3] == ["3.1", "3.3", "3.4"]
    assert cells_of(table, "Model eye less twice the residual offset")[:3] == ["184.4", "184", "183.8"]
    assert cells_of(table, "Sampling phase against the pulse peak")[0] == "-71"
    assert cells_of(table, "Launch, differential peak to peak")[0] == "800"


def test_datasheet_sections_from_a_whole_run(tmp_path):
    sections = tables.datasheet_sections(make_run(tmp_path))
    assert cells_of(sections["area"], "Receiver logic, rx_digital")[0] == "not yet run"
    assert cells_of(sections["area"], "Summing node of detector A (summer, four tap DACs, sign switches)")[0] == "15,855"
    assert cells_of(sections["power"], "Total")[:2] == ["10", "14.0"]
    assert cells_of(sections["lane-figures"], "Time to train, 4 ns a word")[:3] == ["16", "16", "16"]
    assert "SIGNOFF OPEN" in sections["datasheet-run"]


def test_the_flows_area_is_shown_when_the_flow_ran(tmp_path):
    run = make_run(tmp_path, flow={"route_violations": 0, "cell_area_um2": 4321.5, "core_area_um2": 6543.2})
    row = cells_of(tables.area_table(run), "Receiver logic, rx_digital")
    assert row[0] == "4,322" and "6,543" in row[1]


def test_a_flow_run_without_its_area_fails(tmp_path):
    run = make_run(tmp_path, flow={"route_violations": 0, "core_area_um2": 6543.2})
    with pytest.raises(tables.TableError):
        tables.area_table(run)


def test_a_missing_figure_or_file_fails(tmp_path):
    lane = {name: value for name, value in LANE.items() if name != "bits_simulated"}
    run = make_run(tmp_path / "one", lane=lane)
    with pytest.raises(tables.TableError, match="bits_simulated"):
        tables.lane_table(run)

    run = make_run(tmp_path / "two")
    (tmp_path / "two/build/power/power.json").unlink()
    with pytest.raises(tables.TableError, match="missing"):
        tables.power_table(run)

    (tmp_path / "three").mkdir()
    with pytest.raises(tables.TableError):
        tables.Run(tmp_path / "three")

    values = {name: corners for name, corners in VALUES.items() if name != "ctle_boost"}
    run = make_run(tmp_path / "four", values=values)
    with pytest.raises(tables.TableError, match="ctle_boost"):
        tables.margin_table(run)


def test_power_from_another_run_is_refused(tmp_path):
    run = make_run(tmp_path)
    path = tmp_path / "build/power/power.json"
    data = json.loads(path.read_text())
    path.write_text(json.dumps({**data, "commit": "0000000"}))
    with pytest.raises(tables.TableError, match="another|commit"):
        tables.power_table(run)
    path.write_text(json.dumps({**data, "lane_pj_per_bit": 9.99}))
    with pytest.raises(tables.TableError, match="again"):
        tables.power_table(run)


def test_a_garbled_or_missing_model_file_fails(tmp_path):
    run = make_run(tmp_path)
    folder = tmp_path / "build/signoff/lane/spec/model/tt/lane"
    folder.mkdir(parents=True)
    with pytest.raises(tables.TableError, match="missing"):
        tables.detector_budget(run, "tt")
    (folder / "blocks.npz").write_bytes(b"not a zip archive")
    (folder / "model.npz").write_bytes(b"not a zip archive")
    with pytest.raises(tables.TableError, match="cannot be read"):
        tables.detector_budget(run, "tt")
    np.savez(folder / "blocks.npz", front_freq=np.arange(3.0))
    with pytest.raises(tables.TableError, match="cannot be read"):
        tables.detector_budget(run, "tt")


def test_garbled_values_or_report_fail(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "build/signoff/lane/spec/values.csv"
    path.write_text(path.read_text() + "offset,tt sample 9,nan,,schematic\n")
    with pytest.raises(tables.TableError, match="not finite"):
        tables.Run(tmp_path)
    path.write_text("no,columns\n1,2\n")
    with pytest.raises(tables.TableError, match="columns"):
        tables.Run(tmp_path)
    (tmp_path / "build/signoff/lane/report.json").write_text("{")
    with pytest.raises(tables.TableError, match="not JSON"):
        tables.Run(tmp_path)


def test_tables_go_between_their_markers_only():
    begin = ".. generated area: tools/datasheet_tables.py, do not edit by hand"
    end = ".. end of generated area"
    text = f"intro\n\n{begin}\nold\n{end}\n\nrest\n"
    out = tables.replace(text, "area", "new table")
    assert "new table" in out and "old" not in out and out.startswith("intro") and out.endswith("rest\n")
    with pytest.raises(tables.TableError):
        tables.replace("no markers", "area", "x")


def test_numbers_print_plainly_and_never_blank():
    assert tables.fmt(15854.6) == "15,855"
    assert tables.fmt(0.156) == "0.156"
    assert tables.fmt(288.0) == "288"
    assert tables.fmt(-0.779725) == "-0.7797"
    with pytest.raises(tables.TableError):
        tables.fmt(float("nan"))
    with pytest.raises(tables.TableError):
        tables.list_table(["a", "b"], [["x", ""]])


def test_a_marker_that_begins_another_is_not_taken_for_it():
    text = ("\n.. generated budget-run: tools/datasheet_tables.py, do not edit by hand\nA\n.. end of generated budget-run\n"
            "\n.. generated budget: tools/datasheet_tables.py, do not edit by hand\nB\n.. end of generated budget\n")
    out = tables.replace(text, "budget", "new")
    assert "\nA\n" in out and "\nB\n" not in out and "new" in out


def test_budget_status_in_either_order_and_refuses_garbage():
    assert tables.budget_status(0.189, 0.2) == "met"
    assert tables.budget_status(0.2, 0.189) == "over by 5.8%"
    assert tables.budget_status(0.46, 0.4) == "over by 15%"
    assert tables.budget_status(0.4, 0.4) == "met"
    assert tables.budget_status(0.05, None) == "no budget"
    with pytest.raises(tables.TableError):
        tables.budget_status(float("nan"), 0.4)
    with pytest.raises(tables.TableError):
        tables.budget_status(0.4, 0.0)


def test_registers_and_retiming_are_judged_together_against_the_plans_row(tmp_path):
    run = make_run(tmp_path)
    path = tmp_path / "build/power/power.json"
    data = json.loads(path.read_text())
    path.write_text(json.dumps({**data, "groups": {**data["groups"], "registers": 0.189, "retiming": 0.423}}))
    table = tables.power_table(run)
    assert cells_of(table, "Ten code registers") == ["0.189", "shared, below", "see below"]
    assert cells_of(table, "Retiming latches and guard delays") == ["0.423", "shared, below", "see below"]
    assert cells_of(table, "Retiming, guard delays and code registers together") == ["0.612", "0.6", "over by 2%"]
    assert cells_of(table, "Total")[1:] == ["14.0", "met"]
    assert cells_of(table, "Pads and termination (common-mode divider)")[1:] == ["none", "no budget"]
