"""Running ngspice decks and reading what they write."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "measurements"
INCLUDE = re.compile(r"(?i)^\s*\.(include|inc)\s+(\S+)")
LIBRARY = re.compile(r"(?i)^\s*\.lib\s+(\S+)\s+\S+")
OSDI = re.compile(r"(?i)^\s*osdi\s+(\S+)")
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|operating point failed|"
                   r"unable to open|no such vector|undefined parameter|too (few|many) parameters|is not a valid .* line")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environ=os.environ):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]),
                   Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]))

    def moved(self, temp, vdd, folder):
        """The same process at another temperature and supply, through a header of its own in `folder`."""
        text = self.header.read_text()
        text, temps = re.subn(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text)
        text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}", text)
        if temps != 1 or supplies != 1:
            raise SimulationError(f"{self.header} does not set .temp and vdd exactly once each")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(text)
        return Corner(self.name, float(vdd), float(temp), folder / "header.spice", self.netlist, folder)

    def preamble(self, title):
        """Title, corner models and cells, and the two assembly levels."""
        return "\n".join([f"* {title}", f".include {self.header}", f".include {self.netlist}",
                          f".include {ROOT / 'spice/detector.sp'}", f".include {ROOT / 'spice/rx_afe.sp'}", ""])


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode in its own folder; raise on any error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    found = ERROR.search(log)
    if found:
        line = log[found.start():].splitlines()[0]
        raise SimulationError(f"{name}: {line.strip()}; see {folder / (name + '.log')}")
    return log


def stamp(path):
    """Path, size and modification time of a file that is named but not read into the key."""
    path = Path(path)
    if not path.exists():
        return f"missing {path}"
    status = path.stat()
    return f"{path} {status.st_size} {status.st_mtime_ns}"


def unquoted(text):
    return text.strip("'\"")


def expanded(text, base, stamps, depth=0):
    """Deck text with every .include read in, comment lines dropped; .lib and OSDI files go to `stamps`."""
    if depth > 20:
        raise SimulationError("includes nested more than 20 deep")
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        included, library, model = INCLUDE.match(line), LIBRARY.match(line), OSDI.match(line)
        if included:
            path = Path(os.path.expandvars(unquoted(included.group(2))))
            path = path if path.is_absolute() else base / path
            if not path.exists():
                lines.append(f"missing {path}")
                continue
            lines.append(expanded(path.read_text(errors="replace"), path.parent, stamps, depth + 1))
            continue
        if library or model:
            path = Path(os.path.expandvars(unquoted((library or model).group(1))))
            named(path if path.is_absolute() else base / path, stamps, read=bool(library))
        lines.append(line)
    return "\n".join(lines)


def named(path, stamps, read):
    """Stamp a library and, once, every file it names in turn."""
    mark = stamp(path)
    if mark in stamps:
        return
    stamps.add(mark)
    if not read or not path.exists():
        return
    for line in path.read_text(errors="replace").splitlines():
        found = INCLUDE.match(line) or LIBRARY.match(line)
        if found:
            inner = Path(os.path.expandvars(unquoted(found.group(2 if found.re is INCLUDE else 1))))
            named(inner if inner.is_absolute() else path.parent / inner, stamps, read=True)


def deck_key(deck, folder):
    """SHA-256 of what ngspice reads for a deck run in `folder`: the deck, its includes, its start-up file and libraries."""
    stamps = {stamp(shutil.which("ngspice") or "ngspice")}
    parts = [expanded(deck, Path(folder), stamps)]
    for start_up in (Path(os.environ.get("SPICE_USERINIT_DIR", folder)) / ".spiceinit", Path(folder) / ".spiceinit"):
        if start_up.exists():
            parts.append(expanded(start_up.read_text(), start_up.parent, stamps))
    parts += sorted(stamps)
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


LOG = "ngspice.log"


def stored(entry):
    """Output files of a complete store entry (its log last), or None where it is missing or does not match its manifest."""
    manifest = entry / "manifest"
    if not manifest.exists():
        return None
    files = []
    for line in manifest.read_text().splitlines():
        file, _, want = line.partition(" ")
        if not (entry / file).exists() or digest(entry / file) != want:
            return None
        files.append(file)
    return files if files and files[-1] == LOG else None


def shared_run(deck, folder, name, minutes=30, store=None, runner=None):
    """Run a deck once for every bench that needs the same text, and copy its outputs into `folder`.

    A store entry is keyed by deck_key and renamed into place only after the deck succeeded,
    so a failed or half-written run leaves nothing to read. Benches that need the same deck at
    the same time wait on the key's lock and then read what the first one wrote.
    """
    runner = runner or run
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck, folder)
    store = Path(store or STORE)
    store.mkdir(parents=True, exist_ok=True)
    entry = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # read
        files = stored(entry)
        if files is not None:
            for file in files[:-1]:
                shutil.copyfile(entry / file, folder / file)
            log = (entry / LOG).read_text()
            (folder / f"{name}.sp").write_text(deck)
            (folder / f"{name}.log").write_text(log)
            print(f"{name}: outputs of an identical deck read from {entry}", file=sys.stderr, flush=True)
            return log

        # run, then keep what the run wrote
        before = {path.name: path.stat().st_mtime_ns for path in folder.iterdir() if path.is_file()}
        log = runner(deck, folder, name, minutes=minutes)
        own = {f"{name}.sp", f"{name}.log", LOG}
        outputs = [path.name for path in sorted(folder.iterdir()) if path.is_file() and path.name not in own
                   and before.get(path.name) != path.stat().st_mtime_ns]
        partial = store / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for file in outputs:
            shutil.copyfile(folder / file, partial / file)
        (partial / LOG).write_text(log)
        (partial / "manifest").write_text("".join(f"{file} {digest(partial / file)}\n" for file in outputs + [LOG]))
        shutil.rmtree(entry, ignore_errors=True)
        partial.rename(entry)
        return log


def read_wrdata(path, names):
    """Vectors that `wrdata` wrote in pairs of columns, against the first column's time or frequency."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path.name}: {data.shape[1]} columns for {len(names)} vectors")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: empty or non-finite data")
    axis = data[:, 0]
    keep = np.concatenate([[True], np.diff(axis) > 0])
    return axis[keep], {name: data[keep, 2 * index + 1] for index, name in enumerate(names)}


def measures(log, names):
    """Values of `.meas` results printed in a log; every name must be there."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if not found:
            raise SimulationError(f"measure {name} missing from the log")
        try:
            values[name] = float(found[-1])
        except ValueError as error:
            raise SimulationError(f"measure {name} is not a number: {found[-1]}") from error
    return values
