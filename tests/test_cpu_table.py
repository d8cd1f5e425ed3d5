"""CPU table of a whole run, from the figures that each bench run printed."""

import pytest

from tools import cpu_table


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "signoff" / "lane" / "spec"
    write(spec / "lane" / "tt" / "command.log", "eye = 3\ndeck_cpu_seconds = 900\nbench_cpu_seconds = 1000.5\n")
    write(spec / "lane" / "ss" / "command.log", "bench_cpu_seconds = 1200\n")
    write(spec / "offset" / "tt_sample_1" / "run.log", "noise\r\ndeck_cpu_seconds = 4.5\n")
    write(spec / "offset" / "tt_sample_2" / "run.log", "deck_cpu_seconds = 5.5\n")
    write(spec / "dac" / "ss_temp_-40" / "run.log", "deck_cpu_seconds = 3\n")
    write(spec / "dac" / "ss" / "run.log", "deck_cpu_seconds = 2\n")
    write(tmp_path / "signoff" / "lane" / "faults" / "h2" / "run" / "spec" / "model" / "ff" / "command.log",
          "bench_cpu_seconds = 60\n")
    write(tmp_path / "signoff" / "summer" / "spec" / "dac" / "tt" / "run.log", "deck_cpu_seconds = 20\n")
    (tmp_path / "signoff" / "summer" / "faults" / "crossed").mkdir(parents=True)
    write(tmp_path / "signoff" / "slicer" / "spec" / "offset" / "ss_sample_3" / "run.log", "deck_cpu_seconds = 6\n")
    for name, seconds in (("unit", "30.5 1.5"), ("extracted", "4 1"), ("summer", "100 20"), ("slicer", "40 2"),
                          ("lane", "2500 100")):
        write(tmp_path / "cpu" / f"{name}.seconds", seconds + "\n")
    return tmp_path


def test_runs_add_up_by_bench_and_corner(run):
    steps = {key: cpu_table.step_seconds(run / "cpu" / f"{key}.seconds") for key in cpu_table.STEPS}
    rows = {row[0]: row[1:] for row in cpu_table.rows(run / "signoff", steps, total=3000)}
    assert rows["lane: lane"] == (1000.5, 1200, None, 2200.5)
    assert rows["lane: offset"] == (10.0, None, None, 10.0)
    assert rows["lane: dac"] == (None, 5.0, None, 5.0)
    assert rows["lane: fault h2 (model)"] == (None, None, 60, 60)
    assert rows["lane: signoff itself, builds and checks outside the benches"][-1] == pytest.approx(2600 - 2275.5)
    assert rows["summer: signoff itself, builds and checks outside the benches"][-1] == pytest.approx(100)
    assert rows["summer: fault crossed (no bench; counted with signoff itself)"] == (None, None, None, None)
    assert rows["slicer: offset"] == (None, 6.0, None, 6.0)
    assert rows["slicer: signoff itself, builds and checks outside the benches"][-1] == pytest.approx(36)
    assert rows["unit tests"][-1] == pytest.approx(32)
    assert rows[".ci/run outside make test (installs, this table)"][-1] == pytest.approx(3000 - 2799)
    assert rows["whole run"][-1] == 3000


def test_a_run_that_printed_no_cpu_fails(run):
    write(run / "signoff" / "lane" / "spec" / "demux" / "tt" / "run.log", "index_offset = 0\n")
    with pytest.raises(cpu_table.TableError, match="printed no CPU"):
        cpu_table.rows(run / "signoff", {})


def test_a_bench_folder_without_logs_fails(run):
    (run / "signoff" / "lane" / "spec" / "codestep" / "tt").mkdir(parents=True)
    with pytest.raises(cpu_table.TableError, match="no run log"):
        cpu_table.rows(run / "signoff", {})


def test_a_garbled_step_record_fails(run):
    write(run / "cpu" / "unit.seconds", "Command exited with non-zero status 1\n0.1 0.2\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.step_seconds(run / "cpu" / "unit.seconds")


def test_the_table_prints_every_row(run, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["cpu_table", str(run / "signoff"), "--steps", str(run / "cpu"), "--total", "3000"])
    assert cpu_table.main() == 0
    text = capsys.readouterr().out
    assert "| lane: lane | 1,000 | 1,200 |  | 2,200 |" in text
    assert "| whole run |  |  |  | 3,000 |" in text
