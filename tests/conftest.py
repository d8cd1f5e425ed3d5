import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402


@pytest.fixture(autouse=True)
def own_store(tmp_path, monkeypatch):
    """Each test shares decks only within itself, never through the project's build/measurements."""
    monkeypatch.setattr(spice, "STORE", tmp_path / "measurements")
