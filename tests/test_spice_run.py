"""ngspice runs and the CPU time that each one reports."""

import pytest

from model import spice

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
set num_threads=1
op
print v(b)
.endc
.end
"""

LONG = """* long run
v1 a 0 sin(0 1 1e9)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 1p 1
.endc
.end
"""


def test_a_run_writes_its_cpu_seconds_beside_its_log(tmp_path, capsys):
    log = spice.run(DIVIDER, tmp_path, "divider")
    assert "v(b) = 7.500000e-01" in log
    seconds = float((tmp_path / "divider.cpu").read_text())
    assert 0 <= seconds < 30
    assert f"{tmp_path / 'divider'}: " in capsys.readouterr().err


def test_a_failed_run_still_reports_its_cpu(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.replace("r2 b 0 3k", "x2 b 0 nothere"), tmp_path, "broken")
    assert (tmp_path / "broken.cpu").exists()


def test_a_run_past_its_limit_is_stopped_and_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(LONG, tmp_path, "long", minutes=0.02)
    assert float((tmp_path / "long.cpu").read_text()) < 30


def test_cpu_seconds_add_up_under_a_folder_and_refuse_garbage(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "one" / "a.cpu").write_text("1.50\n")
    (tmp_path / "b.cpu").write_text("2.25\n")
    assert spice.cpu_seconds(tmp_path) == pytest.approx(3.75)
    (tmp_path / "b.cpu").write_text("2.25\n0.50\n")
    assert spice.cpu_seconds(tmp_path) == pytest.approx(4.25)
    (tmp_path / "c.cpu").write_text("n/a\n")
    with pytest.raises(ValueError):
        spice.cpu_seconds(tmp_path)


def test_a_deck_run_again_keeps_the_cost_of_both_attempts(tmp_path):
    spice.run(DIVIDER, tmp_path, "divider")
    spice.run(DIVIDER, tmp_path, "divider")
    assert len((tmp_path / "divider.cpu").read_text().split()) == 2


def test_printed_figures_read_every_figure_line():
    text = "lane tt: a=1\neye_height_mv = 243.2\nbit_errors = 0\nnominal: FAIL: x = y\neye_height_mv = 216.7\n"
    assert spice.printed_figures(text) == {"eye_height_mv": 216.7, "bit_errors": 0.0}
    with pytest.raises(ValueError):
        spice.printed_figures("bit_errors = many\n")
    with pytest.raises(ValueError):
        spice.printed_figures("eye_height_mv = nan\n")
