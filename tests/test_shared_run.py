"""Shared measurement decks: one run for every bench that needs the same text."""

import multiprocessing
import os
import time

import numpy as np
import pytest

from model import spice

DECK = """* shared deck {label}
.include {include}
vin in 0 1
r1 in out 1k
r2 out 0 {lower}
.control
set num_threads=1
op
let result = v(out)
wrdata result.txt result
.endc
.end
"""


def fake_runner(deck, folder, name, minutes=30):
    """Writes what ngspice would and counts its runs in the folder's parent."""
    (folder / f"{name}.sp").write_text(deck)
    with open(folder.parent / "runs", "a") as runs:
        runs.write(f"{folder.name}\n")
    time.sleep(0.3)
    (folder / "result.txt").write_text("0 0.5\n")
    (folder / f"{name}.log").write_text("fake run\n")
    return "fake run\n"


def failing_runner(deck, folder, name, minutes=30):
    (folder / "result.txt").write_text("half")
    raise spice.SimulationError("deck failed")


def runs(tmp_path):
    path = tmp_path / "runs"
    return path.read_text().split() if path.exists() else []


@pytest.fixture
def parts(tmp_path):
    include = tmp_path / "cells.spice"
    include.write_text("* cells for bench model\nrload out 0 1meg\n")
    library = tmp_path / "models.lib"
    library.write_text(".lib typical\n.endl\n")
    deck = DECK.format(label="a", include=include, lower="1k") + f".lib {library} typical\n"
    return deck, include, library


def test_same_text_runs_once_and_both_folders_get_the_outputs(tmp_path, parts):
    deck, _, _ = parts
    store = tmp_path / "store"
    first = spice.shared_run(deck, tmp_path / "model", "frontend", store=store, runner=fake_runner)
    second = spice.shared_run(deck, tmp_path / "lane", "frontend", store=store, runner=fake_runner)
    assert runs(tmp_path) == ["model"]
    assert first == second == "fake run\n"
    for bench in ("model", "lane"):
        assert (tmp_path / bench / "result.txt").read_text() == "0 0.5\n"
        assert (tmp_path / bench / "frontend.sp").read_text() == deck
        assert (tmp_path / bench / "frontend.log").read_text() == "fake run\n"


def test_comment_lines_do_not_change_the_key(tmp_path, parts):
    deck, include, _ = parts
    before = spice.deck_key(deck, tmp_path)
    include.write_text("* cells for bench lane\nrload out 0 1meg\n")
    assert spice.deck_key(deck.replace("* shared deck a", "* shared deck b"), tmp_path) == before


def test_changed_include_changes_the_key(tmp_path, parts):
    deck, include, _ = parts
    before = spice.deck_key(deck, tmp_path)
    include.write_text("* cells for bench model\nrload out 0 2meg\n")
    assert spice.deck_key(deck, tmp_path) != before


def test_changed_library_time_or_size_changes_the_key(tmp_path, parts):
    deck, _, library = parts
    before = spice.deck_key(deck, tmp_path)
    status = library.stat()
    os.utime(library, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    moved = spice.deck_key(deck, tmp_path)
    assert moved != before
    library.write_text(".lib typical\n.param x=1\n.endl\n")
    os.utime(library, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    assert spice.deck_key(deck, tmp_path) != moved


def test_changed_deck_runs_again(tmp_path, parts):
    deck, _, _ = parts
    store = tmp_path / "store"
    spice.shared_run(deck, tmp_path / "one", "frontend", store=store, runner=fake_runner)
    spice.shared_run(deck.replace("r2 out 0 1k", "r2 out 0 2k"), tmp_path / "two", "frontend", store=store,
                     runner=fake_runner)
    assert runs(tmp_path) == ["one", "two"]


def test_failed_deck_leaves_nothing_to_share(tmp_path, parts):
    deck, _, _ = parts
    store = tmp_path / "store"
    with pytest.raises(spice.SimulationError):
        spice.shared_run(deck, tmp_path / "one", "frontend", store=store, runner=failing_runner)
    assert not [path for path in store.iterdir() if path.is_dir()]
    spice.shared_run(deck, tmp_path / "two", "frontend", store=store, runner=fake_runner)
    assert runs(tmp_path) == ["two"]


def test_garbled_entry_is_run_again(tmp_path, parts):
    deck, _, _ = parts
    store = tmp_path / "store"
    spice.shared_run(deck, tmp_path / "one", "frontend", store=store, runner=fake_runner)
    (store / spice.deck_key(deck, tmp_path / "two") / "result.txt").write_text("0 0.7\n")
    spice.shared_run(deck, tmp_path / "two", "frontend", store=store, runner=fake_runner)
    assert runs(tmp_path) == ["one", "two"]
    assert (tmp_path / "two" / "result.txt").read_text() == "0 0.5\n"


def bench(arguments):
    deck, folder, store = arguments
    return spice.shared_run(deck, folder, "frontend", store=store, runner=fake_runner)


def test_two_processes_at_once_run_the_deck_once(tmp_path, parts):
    deck, _, _ = parts
    store = tmp_path / "store"
    jobs = [(deck, tmp_path / name, store) for name in ("model", "lane")]
    with multiprocessing.get_context("fork").Pool(2) as pool:
        logs = pool.map(bench, jobs)
    assert logs == ["fake run\n", "fake run\n"]
    assert len(runs(tmp_path)) == 1
    assert (tmp_path / "lane" / "result.txt").read_text() == (tmp_path / "model" / "result.txt").read_text()


def test_ngspice_outputs_are_stored_and_read_back(tmp_path, parts):
    deck, _, _ = parts
    store = tmp_path / "store"
    spice.shared_run(deck, tmp_path / "one", "divider", store=store)
    spice.shared_run(deck, tmp_path / "two", "divider", store=store)
    values = [np.loadtxt(tmp_path / folder / "result.txt", ndmin=2)[0, 1] for folder in ("one", "two")]
    assert values[0] == pytest.approx(1e3 * 1e6 / (1e3 + 1e6) / (1e3 + 1e3 * 1e6 / (1e3 + 1e6)), rel=1e-6)
    assert values[1] == values[0]
