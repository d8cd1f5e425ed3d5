"""Test inputs in tests/cases/ are what the project's own code writes today."""

from pathlib import Path

from model import channel

CASES = Path(__file__).resolve().parent / "cases"


def test_channel_case_matches_the_model(tmp_path):
    channel.write_spice(tmp_path / "channel.sp")
    assert (CASES / "channel_nominal.sp").read_text() == (tmp_path / "channel.sp").read_text()
