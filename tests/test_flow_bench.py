"""The flow bench fails where its run left no routed block."""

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
