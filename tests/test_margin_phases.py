"""The summary of the moved-phase lane runs reads every figure it shows, or fails."""

import pytest

from tools import margin_phases

OUTPUT = """clock_delay_ps = 95.57
phase_offset_ps = -120
model_log10_ber_a = -21.5
model_log10_ber_b = -19.4
training on the model ended; words = 4 is not a figure line
bits_simulated = 412
eye_a_mv = 101.5
eye_b_mv = 98.25
model_eye_mv = 110.5
eout_mismatches = 0
bits_checked = 256
bit_errors = 0
bit_errors = 3
eye_height_mv = 98.25
"""


def test_row_carries_the_last_value_of_each_figure():
    found = margin_phases.figures(OUTPUT)
    assert found["bit_errors"] == 3 and found["phase_offset_ps"] == -120
    line = margin_phases.row(found, "lane_phase_early")
    assert line[:2] == ["lane_phase_early", "-120"]
    assert line[[title for _, title, _ in margin_phases.COLUMNS].index("bit errors") + 1] == "3"
    text = margin_phases.table([line])
    assert text.splitlines()[2].startswith("| lane_phase_early | -120 | -21.5 | -19.4")


def test_missing_or_garbled_figure_fails(tmp_path):
    with pytest.raises(ValueError):
        margin_phases.row(margin_phases.figures(OUTPUT.replace("bits_checked", "bits_seen")), "run")
    for garbled in ("nan3", "nan", "inf"):
        with pytest.raises(ValueError):
            margin_phases.figures(OUTPUT.replace("bit_errors = 3", f"bit_errors = {garbled}"))
    with pytest.raises(ValueError):
        margin_phases.command_log(tmp_path)
    (tmp_path / "spec" / "lane_phase_late" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "lane_phase_late" / "tt" / "command.log").write_text(OUTPUT)
    assert margin_phases.command_log(tmp_path).read_text() == OUTPUT
    (tmp_path / "spec" / "lane_phase_early" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "lane_phase_early" / "tt" / "command.log").write_text(OUTPUT)
    with pytest.raises(ValueError):
        margin_phases.command_log(tmp_path)
