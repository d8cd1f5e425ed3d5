"""The cocotb side of the training harness, which runs rx_digital in Icarus against the UI-level simulator."""

import os
import pickle
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from .training import COUNTER_ADDRESSES, COUNTER_NAMES

CLOCK_NS = 4
RESET_CYCLES = 4
READ_STEP_PS = 50

# A code read just after rising clk250 edge n is loaded by lda on the last cka edge before
# edge n + 1 (ldb half a period later). The demux hands over a word two edges after the
# sample that follows that load, which is bit 4 of its word, so bits 4 to 7 of the group
# presented after edge n + 2 are the first taken with the new code and bits 0 to 3 of
# the next group take it too.
GROUP_DELAY = 2

# The logic captures a group on the falling edge of the cycle it is presented in and
# retimes it on the next rising edge, so its counters move on it one edge later still.
RETIME_EDGES = 1

OUTPUTS = ("code_a", "code_b", "cal", "word", "word_clk", "reg_rdata", "trained", "failed")
# counters that error bits move outside CAL, as indices of the register block's array
ERROR_COUNTERS = tuple(6 * detector + index for detector in range(2) for index in range(5))


class Pipeline:
    """Groups on their way from the link to the logic, each half tagged with the threshold sign of its codes.

    A code word read after edge n was formed from cal and s as they stood after edge n - 1,
    so its tag is 0 where that was CAL (the dLev code is z alone) and s otherwise.
    """

    def __init__(self, link):
        self.link = link
        self.pending = deque()
        self.presented = (0, 0)
        self.presented_signs = (0, 0)
        self.earlier = None
        self.former = (1, 1)

    def step(self, codes_a, codes_b, cal, sign):
        """Take the codes, cal and s read after one rising edge, and return the group to present in this cycle."""
        former_cal, former_sign = self.former
        tag = 0 if former_cal else (1 if former_sign else -1)
        early_a, early_b, early_tag = self.earlier if self.earlier is not None else (codes_a, codes_b, tag)
        word = self.link.group(early_a, early_b, cal, late=(codes_a, codes_b), signs=(early_tag, tag))
        self.pending.append((word, (early_tag, tag)))
        if len(self.pending) > GROUP_DELAY:
            self.presented, self.presented_signs = self.pending.popleft()
        self.earlier = (codes_a, codes_b, tag)
        self.former = (int(cal), int(sign))
        return self.presented


class StaleCount:
    """Counter updates made on a word whose error bits were taken against another threshold than s."""

    def __init__(self):
        self.stale = 0
        self.updates = 0
        self.last = None

    def edge(self, counters, signs, sign, cal, counted=True):
        """Counters just after a rising edge, with the word's sign tags, s and cal as they stood before it.

        counted is false where a register load or a reset moved the counters on this edge.
        """
        counters = tuple(int(value) for value in counters)
        if self.last is not None and counted and not cal:
            moved = sum(1 for before, after in zip(self.last, counters) if before != after)
            self.updates += moved
            if any(tag != (1 if sign else -1) for tag in signs):
                self.stale += moved
        self.last = counters


def load_job():
    return pickle.loads(Path(os.environ["TRAINING_JOB"]).read_bytes())


def save_result(result):
    Path(os.environ["TRAINING_RESULT"]).write_bytes(pickle.dumps(result))


def unknown_bits(value):
    return sum(1 for bit in str(value) if bit not in "01")


async def start(dut):
    Clock(dut.clk250, CLOCK_NS, unit="ns").start()
    dut.rst_n.value = 0
    dut.dout.value = 0
    dut.eout.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.clk250)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1


@cocotb.test()
async def training_run(dut):
    from .training import CodeRecord, unpack_codes

    job = load_job()
    link = job["link"]
    writes = {}
    for cycle, address, value in job["writes"]:
        writes.setdefault(cycle, []).append((address, value))
    reads = dict(job["reads"])
    reset_span = {cycle: length for cycle, length in job["resets"]}
    await start(dut)

    columns = ("cycle", "state", "codes_a", "codes_b", "cal", "sign", "trained", "failed", "rdata", "word",
               "word_clk", "dout", "eout")
    trace = {column: [] for column in columns}
    pipeline = Pipeline(link)
    retimed = deque(maxlen=RETIME_EDGES + 1)
    stale = StaleCount()
    record = CodeRecord()
    array = dut.registers.counters
    release = None
    settled = 0
    former = None
    words = 0
    for cycle in range(job["groups"]):
        await RisingEdge(dut.clk250)
        await ReadOnly()
        code_a, code_b = int(dut.code_a.value), int(dut.code_b.value)
        cal, sign = int(dut.cal.value), int(dut.level_sign.value)
        trained, failed = int(dut.trained.value), int(dut.failed.value)
        state = int(dut.sequencer.state.value)
        rdata = int(dut.reg_rdata.value)
        word, word_clk = int(dut.word.value), int(dut.word_clk.value)
        record.edge(cycle, trained, code_a, code_b)
        last_edge = get_sim_time("ps")

        # updates on this edge, judged against the word and the s it was made with
        if former is not None:
            used_signs, former_sign, former_cal, loaded = former
            stale.edge([int(array[index].value) for index in ERROR_COUNTERS], used_signs, former_sign, former_cal,
                       counted=not loaded and cycle >= settled)

        link.before_group(cycle)
        presented = pipeline.step(unpack_codes(code_a), unpack_codes(code_b), cal, sign)
        if cycle % job["trace_every"] == 0:
            row = (cycle, state, code_a, code_b, cal, sign, trained, failed, rdata, word, word_clk) + presented
            for column, value in zip(columns, row):
                trace[column].append(value)
        words = cycle + 1

        await Timer(1, unit="ns")
        dut.dout.value, dut.eout.value = presented
        queued = writes.get(cycle, [])
        if len(queued) > 1:
            raise ValueError(f"more than one register write in cycle {cycle}")
        if queued:
            address, value = queued[0]
            dut.reg_addr.value, dut.reg_wdata.value, dut.reg_we.value = address, value, 1
        elif cycle in reads:
            dut.reg_addr.value, dut.reg_we.value = reads[cycle], 0
        else:
            dut.reg_we.value = 0
        if cycle in reset_span:
            dut.rst_n.value = 0
            release = cycle + reset_span[cycle]
            settled = release + 4
        elif release == cycle:
            dut.rst_n.value = 1
            release = None
        retimed.append(pipeline.presented_signs)
        former = (retimed[0], sign, cal, bool(queued))
        if job["stop"] == "trained" and (trained or failed):
            break

    # Every counter is read back through the register port before the next falling edge,
    # so no edge moves them after the last traced one.
    dut.reg_we.value = 0
    counters = {}
    for detector, base in COUNTER_ADDRESSES.items():
        for offset, name in enumerate(COUNTER_NAMES):
            dut.reg_addr.value = base + offset
            await Timer(READ_STEP_PS, unit="ps")
            counters[(detector, name)] = int(dut.reg_rdata.value)

    await ReadOnly()
    if get_sim_time("ps") - last_edge >= 500 * CLOCK_NS:
        raise ValueError("the counters were read back after the next falling edge")
    code_a, code_b = record.codes
    save_result({"trace": trace, "counters": counters, "code_a": code_a, "code_b": code_b,
                 "trained_at": record.cycle, "trained": int(dut.trained.value), "failed": int(dut.failed.value),
                 "reason": int(dut.sequencer.reason.value), "detector": int(dut.sequencer.fail_detector.value),
                 "track_range": int(dut.sequencer.track_range.value), "state": int(dut.sequencer.state.value),
                 "words": words, "stale_level_updates": stale.stale, "level_updates": stale.updates, "link": link})


@cocotb.test()
async def reset_run(dut):
    """Reset held and released with the link running, and every output bit read at every falling edge."""
    from .training import unpack_codes

    job = load_job()
    link = job["link"]
    await start(dut)
    unknowns = samples = 0
    pipeline = Pipeline(link)
    presented = (0, 0)
    for cycle in range(job["cycles"]):
        await FallingEdge(dut.clk250)
        await ReadOnly()
        for name in OUTPUTS:
            value = getattr(dut, name).value
            unknowns += unknown_bits(value)
            samples += len(value)
        await RisingEdge(dut.clk250)
        await ReadOnly()
        codes = []
        for name in ("code_a", "code_b"):
            value = getattr(dut, name).value
            codes.append(unpack_codes(int(value)) if value.is_resolvable else None)
        cal = int(dut.cal.value) if dut.cal.value.is_resolvable else 0
        sign = int(dut.level_sign.value) if dut.level_sign.value.is_resolvable else 1
        if codes[0] is not None and codes[1] is not None:
            presented = pipeline.step(codes[0], codes[1], cal, sign)
        await Timer(1, unit="ns")
        dut.dout.value, dut.eout.value = presented
    save_result({"unknowns": unknowns, "samples": samples})
