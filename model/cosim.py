"""cocotb side of the training harness: rx_digital in Icarus against the UI-level simulator."""

import os
import pickle
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

CLOCK_NS = 4
RESET_CYCLES = 4

# Codes read just after a rising clk250 edge are loaded by lda (ldb half a period later)
# one cka period before the next rising edge, so they hold for the group sampled in the
# next clk250 cycle. The demux hands a group to the logic two cycles after it starts.
GROUP_DELAY = 3

OUTPUTS = ("code_a", "code_b", "cal", "word", "word_clk", "reg_rdata", "trained", "failed")
COUNTER_ADDRESSES = {"a": 0x10, "b": 0x18}
COUNTER_NAMES = ("h2", "h3", "h4", "dc", "m", "z")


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
    from .training import unpack_codes

    job = load_job()
    link = job["link"]
    writes = {}
    for cycle, address, value in job["writes"]:
        writes.setdefault(cycle, []).append((address, value))
    reads = dict(job["reads"])
    reset_span = {cycle: length for cycle, length in job["resets"]}
    await start(dut)

    columns = ("cycle", "state", "codes_a", "codes_b", "cal", "trained", "failed", "rdata", "word", "word_clk",
               "dout", "eout")
    trace = {column: [] for column in columns}
    pending = deque()
    presented = (0, 0)
    queued = []
    release = None
    words = 0
    for cycle in range(job["groups"]):
        await RisingEdge(dut.clk250)
        await ReadOnly()
        code_a, code_b = int(dut.code_a.value), int(dut.code_b.value)
        cal = int(dut.cal.value)
        trained, failed = int(dut.trained.value), int(dut.failed.value)
        state = int(dut.sequencer.state.value)
        rdata = int(dut.reg_rdata.value)
        word, word_clk = int(dut.word.value), int(dut.word_clk.value)

        link.before_group(cycle)
        pending.append(link.group(unpack_codes(code_a), unpack_codes(code_b), cal))
        if len(pending) > GROUP_DELAY:
            presented = pending.popleft()
        if cycle % job["trace_every"] == 0:
            for column, value in zip(columns, (cycle, state, code_a, code_b, cal, trained, failed, rdata, word, word_clk) + presented):
                trace[column].append(value)
        words = cycle + 1

        await Timer(1, unit="ns")
        dut.dout.value, dut.eout.value = presented
        queued = writes.get(cycle, [])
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
        elif release == cycle:
            dut.rst_n.value = 1
            release = None
        if len(queued) > 1:
            raise ValueError(f"more than one register write in cycle {cycle}")
        if job["stop"] == "trained" and (trained or failed):
            break

    # every counter read back through the register port
    await FallingEdge(dut.clk250)
    dut.reg_we.value = 0
    counters = {}
    for detector, base in COUNTER_ADDRESSES.items():
        for offset, name in enumerate(COUNTER_NAMES):
            dut.reg_addr.value = base + offset
            await Timer(1, unit="ns")
            counters[(detector, name)] = int(dut.reg_rdata.value)

    await ReadOnly()
    save_result({"trace": trace, "counters": counters, "code_a": int(dut.code_a.value), "code_b": int(dut.code_b.value),
                 "trained": int(dut.trained.value), "failed": int(dut.failed.value),
                 "reason": int(dut.sequencer.reason.value), "detector": int(dut.sequencer.fail_detector.value),
                 "track_range": int(dut.sequencer.track_range.value), "state": int(dut.sequencer.state.value),
                 "words": words, "link": link})


@cocotb.test()
async def reset_run(dut):
    """Reset held and released with the link running; every output bit is read at every falling edge."""
    from .training import unpack_codes

    job = load_job()
    link = job["link"]
    await start(dut)
    unknowns = samples = 0
    pending = deque()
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
        if codes[0] is not None and codes[1] is not None:
            pending.append(link.group(codes[0], codes[1], cal))
        if len(pending) > GROUP_DELAY:
            presented = pending.popleft()
        await Timer(1, unit="ns")
        dut.dout.value, dut.eout.value = presented
    save_result({"unknowns": unknowns, "samples": samples})
