import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def lane_bench():
    """benches/lane.py loaded as a module, so its reports can be tested without running it."""
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
