"""The flow bench fails where its run left no routed block, and names its figures by corner and period."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_timing_without_a_routed_block_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    run = subprocess.run([sys.executable, "benches/flow.py", "--timing-only"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "6_final.odb is missing" in run.stderr
    assert "= " not in run.stdout


def test_bench_without_the_flow_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path))
    run = subprocess.run([sys.executable, "benches/flow.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "FLOW_HOME does not hold the OpenROAD flow" in run.stderr


def test_figures_are_named_by_corner_and_period():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.PERIODS[0] == "4.0"
    assert [bench.suffix(period) for period in bench.PERIODS] == ["", "_3p2", "_2p5"]
    assert set(bench.LIBERTY) == {"slow", "typ", "fast"}
    assert bench.LIBERTY["typ"] == "sg13g2_stdcell_typ_1p20V_25C.lib"
