"""Running ngspice decks and reading what they write."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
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
