"""Training the real logic on the UI-level simulator, with cocotb driving rx_digital in Icarus."""

import os
import pickle
import resource
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ("updown_counter", "lms_tap", "train_seq", "prbs7_check", "rx_regs", "rx_demux16", "rx_digital")
STATES = ("CAL", "COARSE", "FINE", "CHECK", "TRACK", "FAIL")
REASONS = ("", "cal_timeout", "range_h2", "range_h3", "range_h4", "range_dc", "range_lev", "check_timeout",
           "check_errors")
CODE_NAMES = ("h2", "h3", "h4", "dc", "lev")

# registers
CONTROL = 0x00
COUNTER_ADDRESSES = {"a": 0x10, "b": 0x18}
COUNTER_NAMES = ("h2", "h3", "h4", "dc", "m", "z")
STORED_FORCE = 2


class HarnessError(RuntimeError):
    pass


def unpack_codes(value):
    """Five 6-bit codes of one detector from its 30-bit port, h2 in the low bits."""
    value = int(value)
    if not 0 <= value < 1 << 30:
        raise ValueError(f"code word {value} is wider than 30 bits")
    return {name: (value >> (6 * index)) & 63 for index, name in enumerate(CODE_NAMES)}


def pack_codes(codes):
    return sum(int(codes[name]) << (6 * index) for index, name in enumerate(CODE_NAMES))


class CodeRecord:
    """The codes on code_a and code_b after the rising clk250 edge where trained first rises.

    The lane runs on these, so later edges do not move them. Until trained rises it holds
    the codes of the latest edge.
    """

    def __init__(self):
        self.codes = None
        self.cycle = None

    def edge(self, cycle, trained, code_a, code_b):
        if self.cycle is None:
            self.codes = (int(code_a), int(code_b))
            if trained:
                self.cycle = int(cycle)


@dataclass
class Training:
    codes_a: dict   # at the edge where trained first rises, or the last edge if it never does
    codes_b: dict
    trace: dict
    trained: bool
    failed: bool
    reason: str
    detector: str
    state: str
    words: int
    track_range: bool
    counters: dict
    link: object = None
    state_names: tuple = field(default=STATES)
    trained_at: object = None    # clk250 cycle where trained first rose, or None
    stale_level_updates: int = 0
    level_updates: int = 0
    cpu_seconds: float = 0.0     # Icarus build and run, user plus system

    def first(self, column, value=True):
        """Clk250 cycle of the first traced word where a trace column reaches a value, or None."""
        hits = np.nonzero(self.trace[column] == value)[0]
        return int(self.trace["cycle"][hits[0]]) if len(hits) else None


@dataclass
class Outcome:
    trained: bool
    words: object   # clk250 cycle at which trained was first asserted, or None
    code: int       # the logic's reason field, 0 where it reports none
    reason: str     # what went wrong, in words, or "" when trained


def outcome(result, before=None):
    """Whether the logic trained, by cycle `before` where one is given, and if not, why not.

    A training that fails is a result of the design, so this raises only on a result that
    cannot be read.
    """
    if "trained" not in result.trace or "cycle" not in result.trace:
        raise ValueError("the training trace needs its cycle and trained columns")
    if result.state not in STATES or result.reason not in REASONS:
        raise ValueError(f"unknown state {result.state!r} or reason {result.reason!r}")
    if before is not None and (int(before) != before or before < 1):
        raise ValueError("before must be a positive whole number of cycles")
    done = result.first("trained", 1)
    code = REASONS.index(result.reason) if result.failed else 0
    if result.failed:
        # the logic names a detector for a range failure only
        where = f" on detector {result.detector.upper()}" if result.reason.startswith("range") else ""
        states = [STATES[state] for state in np.asarray(result.trace.get("state", [])) if STATES[state] != "FAIL"]
        stage = f" in {states[-1]}" if states else ""
        reason = f"failed{stage} with {result.reason or 'no reason'}{where}"
    elif done is None or not result.trained:
        reason = f"not trained after {result.words} words, still in {result.state}"
    elif before is not None and done >= before:
        reason = f"trained only at cycle {done}, not before cycle {before}"
    else:
        return Outcome(True, done, 0, "")
    return Outcome(False, done, code, reason)


def build_root():
    base = os.environ.get("SIGNOFF_DIR")
    root = Path(base) / "logic_runs" if base else ROOT / "build" / "logic_runs"
    root.mkdir(parents=True, exist_ok=True)
    return root


def run_cosim(testcase, job, name="run"):
    """Build rx_digital in a folder of its own and run one cocotb test on it, passing the job by pickle."""
    folder = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=build_root()))
    (folder / "job.pkl").write_bytes(pickle.dumps(job))
    runner = get_runner("icarus")
    sources = [RTL / f"{module}.sv" for module in SOURCES]
    missing = [str(source) for source in sources if not source.exists()]
    if missing:
        raise HarnessError(f"RTL missing: {', '.join(missing)}")
    try:
        runner.build(sources=sources, hdl_toplevel="rx_digital", build_dir=folder, always=True,
                     log_file=folder / "build.log")
        results = runner.test(test_module="model.cosim", testcase=testcase, hdl_toplevel="rx_digital",
                              build_dir=folder, test_dir=folder, results_xml=str(folder / "results.xml"),
                              extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
                                         "TRAINING_JOB": str(folder / "job.pkl"),
                                         "TRAINING_RESULT": str(folder / "result.pkl")},
                              log_file=folder / "sim.log")
    except (SystemExit, Exception) as error:
        raise HarnessError(f"{testcase}: Icarus build or run failed ({error}); see {folder}") from error
    tests, failures = get_results(Path(results))
    if tests != 1 or failures:
        raise HarnessError(f"{testcase}: the cocotb test failed; see {folder / 'sim.log'}")
    result = folder / "result.pkl"
    if not result.exists():
        raise HarnessError(f"{testcase}: no result was written; see {folder / 'sim.log'}")
    return pickle.loads(result.read_bytes())


def train(link, groups, writes=(), trace_every=1, stop=None, reads=(), resets=(), name="training"):
    """Run rx_digital on the link for `groups` clk250 cycles after reset.

    writes are (cycle, address, value) register writes, reads are (cycle, address) register
    addresses whose contents land in the trace's rdata column, and resets are (cycle, cycles)
    spans with rst_n held low.
    """
    if int(groups) != groups or groups < 1:
        raise ValueError("groups must be a positive whole number")
    if int(trace_every) != trace_every or trace_every < 1:
        raise ValueError("trace_every must be a positive whole number")
    if stop not in (None, "trained"):
        raise ValueError(f"unknown stop condition {stop!r}")
    for cycle, address, value in writes:
        if not (0 <= cycle < groups and 0 <= address < 64 and 0 <= value < 1 << 16):
            raise ValueError(f"register write {(cycle, address, value)} is out of range")
    for cycle, address in reads:
        if not (0 <= cycle < groups and 0 <= address < 64):
            raise ValueError(f"register read {(cycle, address)} is out of range")
    for cycle, length in resets:
        if not (0 <= cycle < groups and length >= 1):
            raise ValueError(f"reset span {(cycle, length)} is out of range")
    job = {"link": link, "groups": int(groups), "writes": list(writes), "reads": list(reads),
           "resets": list(resets), "trace_every": int(trace_every), "stop": stop}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = run_cosim("training_run", job, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    trace = {key: np.asarray(value) for key, value in result["trace"].items()}
    for detector in "ab":
        for index, code in enumerate(CODE_NAMES):
            trace[f"{code}_{detector}"] = (trace[f"codes_{detector}"] >> (6 * index)) & 63
    return Training(codes_a=unpack_codes(result["code_a"]), codes_b=unpack_codes(result["code_b"]), trace=trace,
                    trained=bool(result["trained"]), failed=bool(result["failed"]),
                    reason=REASONS[result["reason"]] if result["failed"] or result["track_range"] else "",
                    detector="ab"[result["detector"]] if result["failed"] or result["track_range"] else "",
                    state=STATES[result["state"]], words=int(result["words"]),
                    track_range=bool(result["track_range"]), counters=result["counters"], link=result["link"],
                    trained_at=result["trained_at"], stale_level_updates=int(result["stale_level_updates"]),
                    level_updates=int(result["level_updates"]),
                    cpu_seconds=after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)


def counter_loads(start, counters):
    """Register writes that load all twelve counters, one a cycle from `start`.

    counters holds the 10-bit values as detector: {name: value} or as (detector, name): value,
    the form a training reads back.
    """
    value = lambda detector, name: counters[(detector, name)] if (detector, name) in counters else counters[detector][name]
    items = [(detector, offset, name) for detector in "ab" for offset, name in enumerate(COUNTER_NAMES)]
    writes = []
    for index, (detector, offset, name) in enumerate(items):
        count = int(value(detector, name))
        if not 0 <= count < 1 << 10:
            raise ValueError(f"counter {name} of {detector.upper()} holds {count}, not a 10-bit value")
        writes.append((start + index, COUNTER_ADDRESSES[detector] + offset, count))
    return writes


def retrain(link, counters, groups, stop="trained", name="retraining"):
    """Train again from stored counters: force set after reset, all twelve loaded, force released.

    The release leaves CAL for FINE, so the logic adapts from the loaded codes and then runs CHECK,
    as a receiver that starts from stored codes does.
    """
    loads = counter_loads(STORED_FORCE + 1, counters)
    release = loads[-1][0] + 1
    writes = [(STORED_FORCE, CONTROL, 1)] + loads + [(release, CONTROL, 0)]
    return train(link, groups, writes=writes, stop=stop, name=name)


def reset_unknowns(link, cycles=200, name="reset"):
    """Unknown (x or z) output bits over `cycles` clk250 cycles after reset is released."""
    result = run_cosim("reset_run", {"link": link, "cycles": int(cycles)}, name)
    return int(result["unknowns"]), int(result["samples"])
