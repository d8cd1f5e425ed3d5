"""Block measurements at one corner: front-end response, clock delay, tap weights, slicer thresholds."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice, waves
from .stateye import TapTable


@dataclass(frozen=True)
class Rate:
    """Line rate of a bench: its unit interval, with half-rate clocks of two UI."""

    ui: float

    @classmethod
    def from_gbps(cls, gbps):
        if not gbps > 0:
            raise ValueError(f"line rate {gbps} Gb/s is not positive")
        return cls(1e-9 / gbps)

    @property
    def half_rate(self):
        return 2 * self.ui

    def scaled(self, time):
        """A time that spans so many UI at 2 Gb/s, at this rate."""
        return time * (self.ui / NOMINAL.ui)


NOMINAL = Rate(500e-12)
UI = NOMINAL.ui
HALF_RATE = NOMINAL.half_rate

SOURCE_OHMS = 50.0
CLOCK_EDGE = 40e-12
DATA_EDGE = 30e-12
EMF_VOLTS = 0.8
CODE_BITS = 6
TAP_NAMES = ("h2", "h3", "h4", "dc", "lev")
QUIET_CODES = {"h2": 32, "h3": 32, "h4": 32, "dc": 32, "lev": 32}
# The summer's step delay is worked out on a 16 ns record of 2 ps points
STEP_DT = 2e-12
STEP_COUNT = 8192


def code_bits(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def tied_codes(detector, codes):
    """Code pins of one detector tied to the rails, as the logic's registers would hold them."""
    nets = []
    for tap in TAP_NAMES:
        nets += ["vdd" if bit else "vss" for bit in code_bits(codes[tap])]
    return " ".join(nets)


def register_outputs(tap):
    """q and qb pins of one tap's code register, bit 0 first, as summing_core takes them."""
    return " ".join([f"{tap}_q{bit}" for bit in range(CODE_BITS)] + [f"{tap}_qb{bit}" for bit in range(CODE_BITS)])


def register_start(path, codes, taps=TAP_NAMES):
    """.ic lines that start each code register of one summing node holding its code.

    An empty path names the register outputs at the top level of a deck.
    """
    return code_start(path, codes, taps, lambda tap, bit: (f"{tap}_q{bit}", f"{tap}_qb{bit}"))


def storage_start(path, codes, taps=TAP_NAMES):
    """.ic lines on the storage nodes of whole code registers, x{tap}_register under `path`.

    Starting q and qb alone leaves the keeper free to settle either way, and a register that
    starts on the wrong side kicks nb when it first loads.
    """
    return code_start(path, codes, taps, lambda tap, bit: (f"x{tap}_register.xf{bit}.s", f"x{tap}_register.xf{bit}.sb"))


def code_start(path, codes, taps, nodes):
    """.ic lines that set each bit's pair of `nodes(tap, bit)` to the code and its complement."""
    prefix = f"{path}." if path else ""
    values = []
    for tap in taps:
        for bit, value in enumerate(code_bits(codes[tap])):
            true, complement = nodes(tap, bit)
            values.append(f"v({prefix}{true})={'{vdd}' if value else 0}")
            values.append(f"v({prefix}{complement})={0 if value else '{vdd}'}")
    return "".join(f".ic {' '.join(values[index:index + 12])}\n" for index in range(0, len(values), 12))


# The operating point goes straight to source stepping. On the whole receiver gmin
# stepping fails after about 2000 iterations (one to four minutes) before source stepping
# takes over; alone, source stepping needs about 150 iterations and reaches the same
# solution to every printed digit (lane deck at ff). The registers start from .ic.
# Where source stepping alone fails, the deck is run again with ngspice's default order,
# and then with ngspice's own sparse solver in place of KLU: KLU has left NaN in the
# operating point of a summing-node deck at ff, where the sparse solver converges. The
# sparse solver is kept as a fallback only, because it costs about 30% more on the lane.
OPERATING_POINT = "option gminsteps=0"
# The measurement decks skip the direct attempt, which fails on each of them, and start each
# register's outputs from its code as node sets. At tt that took the taps deck's operating
# point from 175 iterations to 75.
SOURCE_STEPPING = "option noopiter"
SOLVER = "option klu"
# Newton stops at 1 nA and 100 uV, where the defaults ask for 1 pA and 1 uV. At tt and ss
# that took 19% fewer iterations in the lane (with one run in place of two) and 4 to 11%
# fewer in the measurement decks. It moved the lane's summer at the sampling instants by
# 0.4 mV at most and no measured block figure by more than 0.1%.
TOLERANCES = "option abstol=1e-9 vntol=1e-4"
# The measurement decks idle for most of each period between the clock and data edges, and
# a step limit of 50 ps in place of 20 ps took 10 to 12% fewer Newton iterations there. It
# moved the error thresholds by 0.2 mV at most, the sampling offset by 0.3 ps and the
# sampling ratio by 0.3% at tt.
MAX_STEP = "50p"
OPERATING_POINT_FAILURES = ("stepping failed", "Transient solution failed", "DC solution failed", "iteration limit reached",
                            "operating point failed")


def fallbacks(deck):
    """The deck as first run, then in ngspice's default order, then on the sparse solver."""
    decks = [deck]
    if OPERATING_POINT in deck:
        decks.append(deck.replace(OPERATING_POINT, "* operating point in ngspice's default order"))
    if SOLVER in deck:
        decks.append(deck.replace(SOLVER, "* ngspice's sparse solver"))
    return decks


def run_deck(deck, folder, name, minutes=30):
    decks = fallbacks(deck)
    for index, attempt in enumerate(decks):
        try:
            return spice.run(attempt, folder, name, minutes=minutes)
        except spice.SimulationError:
            log = (folder / f"{name}.log").read_text() if (folder / f"{name}.log").exists() else ""
            if index == len(decks) - 1 or not any(failure in log for failure in OPERATING_POINT_FAILURES):
                raise


# the code registers held

def cards(text):
    """SPICE cards of a netlist: comments dropped, continuations joined."""
    found = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise spice.SimulationError("a continuation line with nothing to continue")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def subcircuit(found, name):
    """Ports and body cards of one subcircuit among `found` cards; it must be there exactly once."""
    starts = [index for index, card in enumerate(found) if card.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise spice.SimulationError(f"subcircuit {name} defined {len(starts)} times")
    body = []
    for card in found[starts[0] + 1:]:
        if card.split()[0].lower() == ".ends":
            return found[starts[0]].split()[2:], body
        body.append(card)
    raise spice.SimulationError(f"subcircuit {name} has no .ends")


HELD_REGISTER = spice.ROOT / "spice/held_register.sp"


def held_register(tap, code, ld, outputs=None, vdd="vdd", vss="vss"):
    """One tap's held_register, its storage nodes tied to the rails that the code's bits choose."""
    bits = code_bits(code)
    stored = [vdd if bit else vss for bit in bits] + [vss if bit else vdd for bit in bits]
    outputs = register_outputs(tap) if outputs is None else outputs
    return f"x{tap}_register {' '.join(stored)} {ld} {outputs} {vdd} {vss} held_register\n"


def held_netlist(netlist_text, codes_a, codes_b):
    """rx_afe_held: rx_afe with each code register replaced by a held_register at its detector's code.

    The registers hold constant codes through a lane run and take no part in the data path,
    but they are about a thousand of the lane's transistors. A held register keeps the
    register's own ld inverters on the same ld net and its own switch drivers, so lda and ldb
    keep their load and the DAC switch gates their drive. The hierarchy is copied from
    spice/detector.sp and spice/rx_afe.sp as they stand.
    """
    detector = cards((spice.ROOT / "spice/detector.sp").read_text())
    afe = cards((spice.ROOT / "spice/rx_afe.sp").read_text())
    register_ports, _ = subcircuit(cards(netlist_text), "code_register")
    text = ""

    for side, codes in (("a", codes_a), ("b", codes_b)):
        ports, body = subcircuit(detector, "summing")
        lines, replaced = [], set()
        for card in body:
            tokens = card.split()
            if tokens[-1] != "code_register":
                lines.append(card)
                continue
            if len(tokens) != len(register_ports) + 2:
                raise spice.SimulationError(f"register instance does not match code_register's pins: {card}")
            pins = dict(zip(register_ports, tokens[1:-1]))
            tap = tokens[0][1:].removesuffix("_register")
            if tap not in codes or tap in replaced:
                raise spice.SimulationError(f"register {tokens[0]} names no tap of its own")
            outputs = " ".join(pins[f"q{bit}"] for bit in range(CODE_BITS))
            outputs += " " + " ".join(pins[f"qb{bit}"] for bit in range(CODE_BITS))
            lines.append(held_register(tap, codes[tap], pins["ld"], outputs, pins["vdd"], pins["vss"]).strip())
            replaced.add(tap)
        if replaced != set(TAP_NAMES):
            raise spice.SimulationError(f"summing holds registers for {sorted(replaced)}, not every tap")
        text += f".subckt summing_held_{side} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends summing_held_{side}\n"

        ports, body = subcircuit(detector, "detector")
        lines = [re.sub(r"\bsumming$", f"summing_held_{side}", card) for card in body]
        if sum(line.endswith(f"summing_held_{side}") for line in lines) != 1:
            raise spice.SimulationError("detector does not place exactly one summing")
        text += f".subckt detector_held_{side} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends detector_held_{side}\n"

    ports, body = subcircuit(afe, "rx_afe")
    lines, sides = [], []
    for card in body:
        tokens = card.split()
        if tokens[-1] == "detector":
            side = tokens[0][-1]
            if tokens[0] != f"xdet{side}" or side not in "ab" or side in sides:
                raise spice.SimulationError(f"rx_afe places an unexpected detector: {tokens[0]}")
            sides.append(side)
            card = " ".join(tokens[:-1] + [f"detector_held_{side}"])
        lines.append(card)
    if sorted(sides) != ["a", "b"]:
        raise spice.SimulationError("rx_afe does not place detectors A and B")
    text += f".subckt rx_afe_held {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends rx_afe_held\n"
    return text


LOGIC_INPUT = "2f"
LOGIC_CLOCK_INPUT = "25f"


def rx_afe_instance(codes_a, codes_b, cal=False, held=False):
    """rx_afe, or with held=True the rx_afe_held that held_netlist defines, with the logic's loads."""
    outputs = [f"dout{index}" for index in range(8)] + [f"eout{index}" for index in range(8)]
    calibration = "vdd" if cal else "vss"
    text = (f"xafe rxp rxn ckp ckn {calibration}\n+ {tied_codes('a', codes_a)}\n+ {tied_codes('b', codes_b)}\n"
            f"+ {' '.join(outputs)} clk250 vdd vss {'rx_afe_held' if held else 'rx_afe'}\n")
    text += "* the logic's flops and clock root\n"
    text += "".join(f"c{net} {net} vss {LOGIC_INPUT}\n" for net in outputs)
    return text + f"cclk250 clk250 vss {LOGIC_CLOCK_INPUT}\n"


def clock_pwl(name, node, vdd, edges, rising_first=True):
    """A clock source through 50 ohm: edges are the 50% times, alternating rise and fall."""
    points, level = [(0.0, 0.0 if rising_first else vdd)], 0.0 if rising_first else vdd
    for time in edges:
        target = vdd - level
        points += [(time - CLOCK_EDGE / 2, level), (time + CLOCK_EDGE / 2, target)]
        level = target
    text = " ".join(f"{time:.5e} {volts:.4f}" for time, volts in points)
    return f"v{name} {node}_source 0 pwl({text})\nr{name} {node}_source {node} {SOURCE_OHMS:g}\n"


def clock_edges(first_rise, stop, rate=NOMINAL):
    """50% times of a half-rate clock from its first rising edge, rise and fall alternating, ending low."""
    edges = list(np.arange(first_rise, stop, rate.half_rate / 2))
    return edges[: len(edges) // 2 * 2]


def supply_lines(vdd):
    return f"vsupply vdd 0 {vdd}\nvground vss 0 0\n"


def common_mode(vdd):
    """The termination's own common mode, so that the DC-coupled source draws no common-mode current."""
    return 5 * vdd / 6


def data_pwl(name, node, times, levels, cm, edge=DATA_EDGE, ac=False):
    """Differential source through 50 ohm per side: levels are differential EMF volts after each time.

    With ac, the source also carries 1 V of differential EMF for a small-signal analysis.
    """
    points_p, points_n = [(0.0, cm + levels[0] / 2)], [(0.0, cm - levels[0] / 2)]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        time = times[index]
        for points, sign in ((points_p, 1), (points_n, -1)):
            points += [(time - edge / 2, cm + sign * levels[index - 1] / 2), (time + edge / 2, cm + sign * levels[index] / 2)]
    lines = []
    for side, points in (("p", points_p), ("n", points_n)):
        text = " ".join(f"{time:.6e} {volts:.5f}" for time, volts in points)
        small = f"ac {0.5 if side == 'p' else -0.5} " if ac else ""
        lines.append(f"v{name}{side} {node}{side}_source 0 {small}pwl({text})\nr{name}{side} {node}{side}_source {node}{side} {SOURCE_OHMS:g}")
    return "\n".join(lines) + "\n"


@dataclass
class FrontEnd:
    freq: np.ndarray
    response_a: np.ndarray
    response_b: np.ndarray
    impedance: np.ndarray
    clock_delay_a: float
    clock_delay_b: float
    summer_cm: float
    summer_delay: float


# The small-signal sweep runs in decades and is taken onto the linear grid of the FFT record
# in magnitude and phase. At 20 points a decade the phase moves by less than 0.15 rad
# between points below 3 GHz.
FRONT_SWEEP = "dec 20 1e3 25e9"
FRONT_STEP = 1 / (STEP_COUNT * STEP_DT)
# Three rising edges of ckp and of ckn. The buffered clocks follow from the first edge
# (95.4 to 96.0 ps over edges 1 to 7 ns at tt).
CLOCK_EDGES = 3
CLOCK_START = 1e-9


def frontend_deck(corner, codes, rate=NOMINAL):
    """Small-signal sweep of the front end with both clocks held low, then a short run with the clocks
    on and the input at rest for the clock path's delays.

    With both clocks low the slicers sit in reset, as they did once the clocks stopped ahead
    of the step that this sweep replaces. Both operating points go straight to source
    stepping, with the registers' codes as node sets. At tt the two took 378 iterations,
    against 669 with a direct attempt first and no node sets.
    """
    stop = clocks_stop(rate)
    edges = clock_edges(CLOCK_START, stop, rate)
    deck = corner.preamble("front end small signal and clock delay")
    deck += f".include {HELD_REGISTER}\n"
    deck += held_netlist(corner.netlist.read_text(), codes, codes)
    deck += supply_lines(corner.vdd)
    deck += clock_pwl("ckp", "ckp", corner.vdd, edges)
    deck += clock_pwl("ckn", "ckn", corner.vdd, [edge + rate.half_rate / 2 for edge in edges])
    deck += data_pwl("in", "rx", [0.0], [0.0], common_mode(corner.vdd), ac=True)
    deck += rx_afe_instance(codes, codes, held=True)
    start = register_start("xafe.xdeta.xnode", codes) + register_start("xafe.xdetb.xnode", codes)
    deck += start + start.replace(".ic ", ".nodeset ")
    columns = ["response_a_re", "response_a_im", "response_b_re", "response_b_im", "impedance_re", "impedance_im"]
    vectors = ["v(xafe.xdeta.sump)", "v(xafe.xdeta.sumn)", "v(ckp_source)", "v(ckn_source)", "v(xafe.cka)", "v(xafe.ckb)"]
    deck += f""".control
set num_threads=1
{SOLVER}
option rshunt=1e12
{TOLERANCES}
{OPERATING_POINT}
{SOURCE_STEPPING}
ac {FRONT_SWEEP}
let pad = v(rxp) - v(rxn)
let current = (v(rxp_source) - v(rxp) - v(rxn_source) + v(rxn)) / {2 * SOURCE_OHMS:g}
let summer_a = v(xafe.xdeta.sump) - v(xafe.xdeta.sumn)
let summer_b = v(xafe.xdetb.sump) - v(xafe.xdetb.sumn)
let response_a_re = real(summer_a / pad)
let response_a_im = imag(summer_a / pad)
let response_b_re = real(summer_b / pad)
let response_b_im = imag(summer_b / pad)
let impedance_re = real(pad / current)
let impedance_im = imag(pad / current)
wrdata ac.txt {' '.join(columns)}
tran 10p {stop:.4e} 0 {MAX_STEP}
wrdata clocks.txt {' '.join(vectors)}
rusage all
.endc
.end
"""
    return deck, columns, vectors


def clocks_stop(rate=NOMINAL):
    """End of the clocked run, a quarter period after ckn's last rising edge."""
    return CLOCK_START + (CLOCK_EDGES - 0.25) * rate.half_rate


def frontend(corner, codes, rate=NOMINAL):
    """Small-signal front end with the clocks held, and the clock delays from a short clocked run.

    KLU has left NaN in a small-signal operating point with the slicers' tails floating, at
    ff in the short deck, so a sweep that is not a number runs again on ngspice's own solver.
    """
    deck, columns, vectors = frontend_deck(corner, codes, rate)
    folder = corner.folder / "frontend"
    for attempt in (deck, deck.replace(SOLVER, "* ngspice's sparse solver")):
        run_deck(attempt, folder, "frontend")
        try:
            small = spice.read_wrdata(folder / "ac.txt", columns)
            break
        except spice.SimulationError:
            if attempt != deck:
                raise
    time, clocks = spice.read_wrdata(folder / "clocks.txt", vectors)
    summer_cm = 0.5 * (clocks["v(xafe.xdeta.sump)"][0] + clocks["v(xafe.xdeta.sumn)"][0])
    return frontend_from_small_signal(small, summer_cm, time, clocks, corner.vdd, rate)


def on_grid(freq, values, grid):
    """Complex values taken onto `grid` in magnitude and unwrapped phase, each linear in frequency."""
    magnitude = np.interp(grid, freq, np.abs(values))
    phase = np.interp(grid, freq, np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


def frontend_from_small_signal(small, summer_cm, time, clocks, vdd, rate=NOMINAL):
    """FrontEnd on the FFT record's grid, from the small-signal sweep and the clocked run.

    The lowest point of the sweep stands for DC.
    """
    freq, values = small
    if freq[0] > 1e5 or freq[-1] < 20e9 or len(freq) < 100:
        raise spice.SimulationError(f"the small-signal sweep spans {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    grid = FRONT_STEP * np.arange(int(freq[-1] / FRONT_STEP) + 1)
    sweep = np.concatenate([[0.0], freq[1:]])
    complex_of = lambda name: on_grid(sweep, values[f"{name}_re"] + 1j * values[f"{name}_im"], grid)
    response_a, response_b, impedance = complex_of("response_a"), complex_of("response_b"), complex_of("impedance")
    if not np.all(np.abs(impedance) > 1.0):
        raise spice.SimulationError("the small-signal input impedance collapsed")
    # rxp up must move each summer's p side up at DC, as the taps and slicers assume
    for name, response in (("A", response_a), ("B", response_b)):
        if not response[0].real > 0.01:
            raise spice.SimulationError(f"detector {name}'s summer gains {response[0].real:.3g} at DC")
    stop = clocks_stop(rate)
    window = dict(after=CLOCK_START - rate.half_rate / 4, before=stop, rate=rate)
    delay_a = clock_delay(time, clocks["v(ckp_source)"], clocks["v(xafe.cka)"], vdd, stop, **window)
    delay_b = clock_delay(time, clocks["v(ckn_source)"], clocks["v(xafe.ckb)"], vdd, stop, **window)
    # the step is at the source, behind 50 ohm a side, as in the decks whose sweep it centres
    source_response = response_a * impedance / (impedance + 2 * SOURCE_OHMS)
    return FrontEnd(grid, response_a, response_b, impedance, delay_a, delay_b, float(summer_cm),
                    step_delay(grid, source_response))


def step_delay(freq, response, edge=DATA_EDGE):
    """Time from the 50% point of a step of `edge` at the source to the summer's crossing of half its final
    value, from the small-signal response on the FFT record of STEP_COUNT points of STEP_DT."""
    grid = np.fft.rfftfreq(STEP_COUNT, STEP_DT)
    band = grid <= freq[-1]
    spectrum = np.zeros(len(grid), dtype=complex)
    spectrum[band] = np.interp(grid[band], freq, response.real) + 1j * np.interp(grid[band], freq, response.imag)
    # the step's edge, and a taper that keeps the band's end from ringing
    spectrum *= np.sinc(grid * edge) * np.where(band, 0.5 * (1 + np.cos(np.pi * grid / freq[-1])), 0.0)
    # started a quarter of the record in, so that the response ahead of the step is not wrapped
    lead = STEP_COUNT // 4
    impulse = np.fft.irfft(spectrum * np.exp(-2j * np.pi * grid * lead * STEP_DT), n=STEP_COUNT)
    step = np.cumsum(impulse)
    final = step[-1]
    after = np.arange(STEP_COUNT) >= lead
    crossing = np.nonzero(after & (np.sign(final) * (step - 0.5 * final) >= 0))[0]
    if abs(final) < 1e-6 or not len(crossing):
        raise spice.SimulationError("the summer's step response never crosses half its final value")
    index = crossing[0]
    below, above = step[index - 1] - 0.5 * final, step[index] - 0.5 * final
    return float((index - 1 + below / (below - above) - lead) * STEP_DT)


def clock_delay(time, source, buffered, vdd, stop, after=3e-9, before=None, rate=NOMINAL):
    """Mean delay from each rising 50% edge of the bench source to the next rising edge at the slicers.

    Source edges between `after` and `before` (1 ns ahead of `stop` unless given) are read.
    """
    before = stop - 1e-9 if before is None else before
    starts = waves.crossings(time, source, vdd / 2, "rise")
    ends = waves.crossings(time, buffered, vdd / 2, "rise")
    starts = starts[(starts > after) & (starts < before)]
    delays = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            delays.append(later[0] - start)
    if len(delays) < 3:
        raise spice.SimulationError("too few clock edges to measure the clock delay")
    delays = np.asarray(delays)
    if np.ptp(delays) > 5e-12 or not 0 < delays.mean() < rate.half_rate / 2:
        raise spice.SimulationError(f"clock delay unsteady or out of range: {delays * 1e12} ps")
    return float(delays.mean())


@dataclass
class SummingNode:
    taps: TapTable
    sampling_offset: float
    data_threshold: float
    level_codes: tuple      # dLev codes measured, rising
    level_thresholds: tuple  # error threshold at the summer at each of them
    clock_to_q: float
    sampling_ratio: float   # summer signal at the sampling instant over its value just before the edge
    transfer: tuple         # static summer voltage: linear prediction and measured, from static_transfer
    deck_clock_delay: float  # bench ckp to cka in the taps deck, whose clock buffer drives one detector
    dc_taps: TapTable       # h2's table shape on the DC DAC's own measured span and polarity
    sweep_lag: float        # the summer's crossing behind the slicer edge for a step at the sweep's centre

    def compress(self, volts):
        """The summer's measured static transfer, from the small-signal prediction to the voltage it reaches."""
        linear, measured = self.transfer
        return np.interp(volts, linear, measured)

    def compress_at_instant(self, volts):
        """The same transfer for a prediction that already carries the sampling ratio: r C(v / r)."""
        return self.sampling_ratio * self.compress(np.asarray(volts) / self.sampling_ratio)

    def level_code(self, volts):
        """dLev code whose interpolated error threshold comes nearest the wanted level."""
        every = self.level_threshold(np.arange(2 ** CODE_BITS))
        return int(np.argmin(np.abs(every - volts)))

    def level_threshold(self, code):
        """Error threshold of a dLev code, piecewise linear between the measured codes and along the end
        segments beyond them."""
        return interpolate_levels(self.level_codes, self.level_thresholds, code)


def interpolate_levels(codes, thresholds, code):
    codes, thresholds = np.asarray(codes, dtype=float), np.asarray(thresholds, dtype=float)
    if codes.ndim != 1 or codes.shape != thresholds.shape or len(codes) < 2:
        raise spice.SimulationError(f"{len(thresholds)} error thresholds for dLev codes {codes.tolist()}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(thresholds))):
        raise spice.SimulationError("an error threshold or its dLev code is not a number")
    if np.any(np.diff(codes) <= 0):
        raise spice.SimulationError(f"dLev codes {codes.tolist()} do not rise")
    # at least 0.1 mV a code, falling or rising throughout
    slopes = np.diff(thresholds) / np.diff(codes)
    if not (np.all(slopes < -1e-4) or np.all(slopes > 1e-4)):
        raise spice.SimulationError("error threshold does not follow the dLev code")
    code = np.asarray(code, dtype=float)
    segment = np.clip(np.searchsorted(codes, code, side="right") - 1, 0, len(codes) - 2)
    found = thresholds[segment] + (code - codes[segment]) * slopes[segment]
    return float(found) if found.ndim == 0 else found


TAP_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
# The DC DAC's own span, with its sign tied high as in the detector
DC_CODES = (0, 63)
# The phase sweep steps by 10 ps over -35 to +55 ps about the centre that the front end's
# delays predict. The sampling boundary lies 5 to 15 ps past that centre at tt, ss and ff,
# and is interpolated from the slicer's resolution times, three steps either side, so the
# sweep reaches one timed step past those at every corner.
PHASE_STEPS = np.arange(-35e-12, 56e-12, 10e-12)
# The fine ramp reads the summer at 7, 6, 5, 4 and 3 mV below zero input, in 1 mV steps.
# With dLev at 16 and the DC DAC at 32 and the drawn slicer, the data threshold falls between
# the second and third reads at ff and between the third and fourth at tt and ss (a scan of
# 12 reads on ea310f5), so there is one read past it on either side at every corner.
FINE_CYCLES = 5
FINE_VOLTS = 0.0025
FINE_CENTRE = -0.0055
# 20 mV steps over the summer's whole swing. At tt the curve through them stays within
# 0.2 mV of one through 15 mV steps out to +-170 mV of the small-signal prediction, 0.5 mV
# at +-200 mV and 1.8 mV where the summer saturates beyond.
TRANSFER_CYCLES = 30
TRANSFER_VOLTS = 0.3
RAMP_STEP_TIME = 0.5e-9
# The decks that read no error threshold hold dLev at 16, where the data threshold and the
# sampling offset have always been measured. The error slicer's kickback depends on how far
# the summer is from its threshold: with dLev at 32 the data threshold read 1.0 mV higher
# and the sampling offset 1.5 ps lower at tt.
IDLE_LEVEL_CODE = 16
# The thresholds at codes 8 and 56 lie at or past the summer's swing at ss (about +-175 mV),
# so h3 and h4 are held at the codes that bring the summer nearest each threshold and the
# input stays within 16 mV of zero. The DACs' current and the dLev DAC's move together from
# corner to corner, so the summer follows the threshold at tt, ss and ff, where an input
# offset would not. Each entry is the dLev code, the h3 and h4 code, the ramp's centre at the
# summer and its number of reads. The places come from a scan of 17 reads a code at tt, ss
# and ff with the drawn slicer (on ea310f5, whose error thresholds span about 5% more than
# the schematic slicer's): each ramp is centred on the thresholds found there and reaches at
# least one read past them on either side, four to six reads a code. The deck starts at code
# 32, since the operating point of an older deck at code 8 failed under KLU at ff.
LEVEL_PLACES = ((32, 30, 0.0047, 5), (24, 41, 0.00415, 4), (16, 52, 0.0041, 4), (8, 63, 0.00405, 5),
                (40, 20, -0.0008, 5), (48, 9, -0.0007, 6), (56, 0, -0.01245, 5))
LEVEL_CODES = tuple(sorted(place[0] for place in LEVEL_PLACES))
# The ramps step by 1.7 mV at the input's small-signal gain, which the summer follows with
# 1.6 to 1.9 mV steps, so a threshold is read to within 1 mV. The first step after a code
# reads 2 to 3.5 mV, so the ramps are placed to keep the thresholds off it. A code is held
# for one more cycle ahead of its first read, since the dLev DAC and the h3 and h4 DACs
# settle to only about 1% by the next edge.
LEVEL_STEP = 1.7e-3


# short deck at every point of the ramp, the corner's own included: one tap code, a short
# threshold ramp and a narrow phase sweep, with the front end from a small-signal analysis
# ahead of the transient
SHORT_TAP_CODES = (0,)
# The short deck runs at every point of the ramp, so it moves no code. h2 stays at code 0
# all through it, and h3 at 63 takes h2's weight back off the summer outside the slot,
# within the DACs' centre error.
SHORT_HELD = {"h2": 0, "h3": 63}
SHORT_PHASE_STEPS = np.arange(-45e-12, 46e-12, 10e-12)
# At ff and 125 C the data threshold sat below the start of a +-8 mV ramp, so the
# ramp spans +-12 mV in 2.7 mV steps.
SHORT_FINE_CYCLES = 9
SHORT_FINE_VOLTS = 12e-3
AC_POINTS = "dec 20 1e6 40e9"
# The clocks start two periods ahead of the first read. The reads start at 4 ns at every
# rate, so a ramp deck's first level still settles 4.5 ns at 2 Gb/s and 4.3 ns at 2.5 Gb/s.
READ_START = 4e-9
# A stepped code moves its ties 0.35 ns after the bench edge that reads the slot before it.
# Its switch gates then move 0.28 to 0.31 ns after the slicer edge at tt and 0.25 to 0.31 ns
# at ss, where a register loaded from lda moves them 0.43 to 0.52 and 0.61 to 0.74 ns after
# it, so a tied code settles 0.15 to 0.4 ns longer before the next read.
CODE_CHANGE = 0.35e-9


class Schedule:
    """Times of one summing-node deck, tied to the rising edges of the bench's ckp.

    The taps deck steps the h2 code and then the DC code. The fine deck ramps slowly
    through the data slicer's threshold and then sweeps the input step's phase. The
    transfer deck sweeps operating points over the summer's whole swing. The levels deck steps the dLev code
    with its h3 and h4 codes through `places` and ramps through the error slicer's
    threshold at each. The short deck reads one tap code, a short fine ramp and a narrow
    phase sweep.
    """

    def __init__(self, kind, phase_centre=0.0, rate=NOMINAL, places=LEVEL_PLACES):
        self.kind, self.phase_centre, self.rate = kind, phase_centre, rate
        half = rate.half_rate
        self.start = READ_START
        self.first_edge = READ_START - 2 * half
        self.slot = 2 * half
        self.tap_codes, self.dc_codes, self.phase_steps, self.fine_cycles = (), (), (), 0
        self.fine_start = self.ramp_start = self.phase_start = None
        # input levels at the summer, one a cycle, the first reached before the clocks start
        self.ramp_levels = ()
        self.level_code, self.held = IDLE_LEVEL_CODE, {}
        self.level_codes, self.level_reads = (), ()
        # codes of the stepped registers in each slot; a register a slot leaves out keeps its code
        self.slot_codes = ()
        if kind == "taps":
            self.tap_codes, self.dc_codes = TAP_CODES, DC_CODES
            self.slot_codes = tuple({"h2": code} for code in TAP_CODES) + tuple({"h2": 32, "dc": code} for code in DC_CODES)
            self.stop = self.slot_end(self.code_slots - 1) + half
        elif kind in ("fine", "short"):
            # The fine ramp goes ahead of the phase sweep, whose large steps leave a tail of
            # several millivolts through the CTLE's low zero for a few nanoseconds.
            self.tap_codes = SHORT_TAP_CODES if kind == "short" else ()
            self.held = SHORT_HELD if kind == "short" else {}
            self.fine_cycles = SHORT_FINE_CYCLES if kind == "short" else FINE_CYCLES
            self.fine_start = self.start + (self.slot * self.code_slots + 2 * half if self.code_slots else 0.0)
            self.phase_start = self.fine_start + half * (self.fine_cycles + 2)
            self.phase_steps = phase_centre + (SHORT_PHASE_STEPS if kind == "short" else PHASE_STEPS)
            self.stop = self.phase_start + half * (len(self.phase_steps) + 2)
        elif kind == "transfer":
            self.ramp_levels = tuple(TRANSFER_VOLTS * (2 * cycle / TRANSFER_CYCLES - 1) for cycle in range(TRANSFER_CYCLES + 1))
            self.ramp_start = self.start
            self.stop = self.ramp_start + half * (len(self.ramp_levels) + 3)
        elif kind == "levels":
            self.place_levels(places)
        else:
            raise ValueError(f"unknown summing-node deck {kind}")

    def place_levels(self, places):
        if not places or min(place[3] for place in places) < 2:
            raise ValueError("a levels deck needs at least one dLev code and two reads a code")
        half = self.rate.half_rate
        self.ramp_start = self.start
        first_code, first_offset = places[0][:2]
        self.level_code, self.held = first_code, {"h3": first_offset, "h4": first_offset}
        levels, cycles = [], []
        for code, offset, centre, reads in places:
            ramp = [centre + LEVEL_STEP * (read - (reads - 1) / 2) for read in range(reads)]
            # The settling cycle carries the step below the ramp, so the first read already
            # follows a step of the ramp. From a held level the first step read 3 to 4 mV
            # at ss against 1.7 to 2.0 mV for the later ones, because of the CTLE's tail.
            levels.append(ramp[0] - LEVEL_STEP)
            cycles.append(tuple(range(len(levels), len(levels) + reads)))
            levels += ramp
        self.ramp_levels, self.level_reads = tuple(levels), tuple(cycles)
        self.level_codes = tuple(place[0] for place in places)
        if len(places) > 1:
            self.slot_codes = tuple({"lev": code, "h3": offset, "h4": offset} for code, offset, _, _ in places)
        # the last decision is read 0.8 of a period after its slicer edge
        self.stop = self.ramp_start + half * (len(levels) + 0.5)

    @property
    def stepped(self):
        return bool(self.slot_codes)

    @property
    def stepped_taps(self):
        return tuple(tap for tap in TAP_NAMES if any(tap in codes for codes in self.slot_codes))

    @property
    def code_slots(self):
        return len(self.slot_codes) if self.level_reads else len(self.tap_codes) + len(self.dc_codes)

    def slot_start(self, slot):
        """Bench ckp edge that reads the last level of the slot before, CODE_CHANGE ahead of the slot's code."""
        half = self.rate.half_rate
        if self.level_reads:
            if slot == len(self.level_reads):
                return self.ramp_start + self.level_reads[-1][-1] * half
            # one edge for the settling cycle ahead of the first read
            return self.ramp_start + (self.level_reads[slot][0] - 2) * half
        return self.start + slot * self.slot

    def slot_end(self, slot):
        """Bench ckp edge that ends a code slot, the slicer edge after which reads its settled level."""
        return self.slot_start(slot + 1)

    def read_edges(self, slot):
        """Bench ckp edges that read a slot's levels, its settling cycle included."""
        half = self.rate.half_rate
        return list(np.arange(self.slot_start(slot) + half, self.slot_end(slot) + half / 2, half))

    def code_changes(self, held):
        """(time, tap, old code, new code) of every stepped code change, from the codes in `held`."""
        current = {tap: self.slot_codes[0].get(tap, held[tap]) for tap in self.stepped_taps} if self.stepped else {}
        changes = []
        for slot, codes in enumerate(self.slot_codes[1:], start=1):
            for tap, code in codes.items():
                if code != current[tap]:
                    changes.append((self.slot_start(slot) + CODE_CHANGE, tap, current[tap], code))
                    current[tap] = code
        return changes


def summing_deck(corner, schedule, codes, drive_volts, fine_volts, ramp_scale, fine_centre=0.0):
    if schedule.kind == "transfer":
        return transfer_deck(corner, schedule, codes, ramp_scale)
    vdd, cm = corner.vdd, common_mode(corner.vdd)
    half = schedule.rate.half_rate
    edges = clock_edges(schedule.first_edge, schedule.stop, schedule.rate)
    deck = corner.preamble(f"summing node: {schedule.kind}")
    deck += f".include {HELD_REGISTER}\n"
    deck += supply_lines(vdd)
    deck += clock_pwl("ckp", "ckp", vdd, edges)
    deck += clock_pwl("ckn", "ckn", vdd, [edge + half / 2 for edge in edges])

    # input
    times, levels = [0.0], [0.0]
    if schedule.ramp_levels:
        # The operating point is found with the input at zero: held at its first level from
        # time zero, a falling ramp's operating point failed at ff. The step comes 4.5 ns
        # ahead of the first read.
        times.append(RAMP_STEP_TIME)
        levels.append(ramp_scale * schedule.ramp_levels[0])
    if len(schedule.phase_steps):
        # from below the threshold, so that the sweep's first rising step crosses it
        times.append(schedule.phase_start - half)
        levels.append(-drive_volts)
    sign = 1.0
    for index, step in enumerate(schedule.phase_steps):
        times.append(schedule.phase_start + index * half + step)
        levels.append(sign * drive_volts)
        sign = -sign
    for cycle in range(schedule.fine_cycles + 1 if schedule.fine_cycles else 0):
        times.append(schedule.fine_start + (cycle - 0.5) * half)
        levels.append(fine_centre + fine_volts * (2 * cycle / schedule.fine_cycles - 1))
    for cycle, level in enumerate(schedule.ramp_levels):
        times.append(schedule.ramp_start + (cycle - 0.5) * half)
        levels.append(ramp_scale * level)
    order = np.argsort(times, kind="stable")
    times, levels = [times[index] for index in order], [levels[index] for index in order]
    deck += data_pwl("in", "rx", times, levels, cm, edge=DATA_EDGE, ac=schedule.kind == "short")
    circuit, held = summing_circuit(schedule, codes, vdd)
    deck += circuit
    vectors = ["v(ckp_source)", "v(cka)", "v(sumpa)", "v(sumna)", "v(dqa)", "v(eqa)"]
    vectors += [f"v({tap}_q{bit})" for tap in schedule.stepped_taps for bit in range(CODE_BITS)]
    small_signal = ""
    if schedule.kind == "short":
        small_signal = f"""ac {AC_POINTS}
let pad = v(rxp) - v(rxn)
let current = (v(rxp_source) - v(rxp) - v(rxn_source) + v(rxn)) / {2 * SOURCE_OHMS:g}
let summer = v(sumpa) - v(sumna)
let response_re = real(summer / pad)
let response_im = imag(summer / pad)
let impedance_re = real(pad / current)
let impedance_im = imag(pad / current)
wrdata ac.txt response_re response_im impedance_re impedance_im
"""
    transient = stopped_transient(f"tran 10p {schedule.stop:.4e} 0 {MAX_STEP}", schedule.code_changes(held))
    transient += f"wrdata {schedule.kind}.txt {' '.join(vectors)}\n"
    # The small-signal operating point failed under KLU at ff, -40 C and 1.20 V (NaN on
    # the slicers' tail nodes, floating with the clock low), and 1 Tohm to ground at every
    # node fixed it, moving the response by 2 ppm. At tt, -40 C and 1.14 V it failed under
    # KLU with the shunt as well, so these decks use ngspice's own sparse solver.
    solver = "option rshunt=1e12\n" if small_signal else f"{SOLVER}\n"
    deck += f""".control
set num_threads=1
{solver}{TOLERANCES}
{OPERATING_POINT}
{SOURCE_STEPPING}
{small_signal}{transient}rusage all
.endc
.end
"""
    return deck, vectors


def summing_circuit(schedule, codes, vdd):
    """Front end, clock buffer, detector A's summing core with its registers and guards, and detector B's
    summer as a load, for the codes that `schedule` holds and steps. Returns the cards and the held codes."""
    half = schedule.rate.half_rate
    deck = """xfront rxp rxn cp cn nb vdd vss front_end
xclocks ckp ckn cka ckab ckb ckbb vdd vss clocks
"""
    # code registers
    held = {**codes, "h2": 32, "lev": schedule.level_code, **schedule.held}
    if schedule.stepped:
        deck += f".include {CODE_TIE}\n"
    start = {}
    for tap in TAP_NAMES:
        start[tap] = schedule.slot_codes[0].get(tap, held[tap]) if tap in schedule.stepped_taps else held[tap]
        if tap in schedule.stepped_taps:
            deck += tied_register(tap, start[tap])
        else:
            deck += held_register(tap, start[tap], "vss")
    deck += register_start("", start).replace(".ic ", ".nodeset ")

    # h2 sign: high for the last sample of each slot, switched 0.1 ns after the edge
    steps = [(0.0, 0.0)]
    for slot in range(len(schedule.tap_codes)):
        rise = schedule.slot_end(slot) - half + 0.1e-9
        steps += [(rise, vdd), (rise + half, 0.0)]
    deck += f"vsign2 sign2_source 0 pwl({logic_points(steps)})\nrsign2 sign2_source sign2 50\n"
    deck += "xguard2 sign2 s2p s2n vdd vss guard\nxguard3 vss s3p s3n vdd vss guard\nxguard4 vss s4p s4n vdd vss guard\n"
    # the detector level's sign-net loads, since the guards are placed here
    deck += "".join(f"xwire_{net} {net} vss cparasitic c=10f\n" for net in ("s2p", "s2n", "s3p", "s3n", "s4p", "s4n"))

    deck += "xa cp cn vss nb cka s2p s2n s3p s3n s4p s4n\n"
    for tap in TAP_NAMES:
        deck += f"+ {register_outputs(tap)}\n"
    deck += """+ dqa dqba eqa eqba sumpa sumna vdd vss summing_core
* detector B's summer loads the CTLE as in the lane
xb cp cn sumpb sumnb vss nb vdd vss summer
* slicer outputs carry a guard, two latches and a demux input in the lane
xwire_dqa dqa vss cparasitic c=21f
xwire_eqa eqa vss cparasitic c=21f
"""
    return deck, held


def swept_input(name, node, cm):
    """Differential source through 50 ohm per side whose p side a DC sweep moves, the n side mirrored about cm."""
    return (f"v{name}p {node}p_source 0 dc {cm:.5f}\nr{name}p {node}p_source {node}p {SOURCE_OHMS:g}\n"
            f"v{name}mirror {node}_mirror 0 dc {2 * cm:.5f}\n"
            f"e{name}n {node}n_source {node}_mirror {node}p_source 0 -1\n"
            f"r{name}n {node}n_source {node}n {SOURCE_OHMS:g}\n")


def sweep_line(name, levels, cm):
    """dc card that steps the p side of swept_input through differential EMF `levels`, equal steps rising."""
    levels = np.asarray(levels, dtype=float)
    steps = np.diff(levels)
    if len(levels) < 2 or np.any(steps <= 0) or np.ptp(steps) > 1e-9 * np.abs(levels).max():
        raise ValueError("a transfer sweep needs equal rising steps")
    return f"dc v{name}p {cm + levels[0] / 2:.7f} {cm + levels[-1] / 2 + steps[0] / 4:.7f} {steps[0] / 2:.7f}"


def transfer_deck(corner, schedule, codes, ramp_scale):
    """The summing-node circuit at operating points along the transfer ramp, with both clocks held low.

    With the clocks low the slicers sit in reset and load the summer as they do 50 ps ahead
    of an edge, where the transient ramp used to read it.
    """
    vdd, cm = corner.vdd, common_mode(corner.vdd)
    deck = corner.preamble("summing node: transfer")
    deck += f".include {HELD_REGISTER}\n"
    deck += supply_lines(vdd)
    deck += clock_pwl("ckp", "ckp", vdd, [])
    deck += clock_pwl("ckn", "ckn", vdd, [])
    deck += swept_input("in", "rx", cm)
    circuit, _ = summing_circuit(schedule, codes, vdd)
    deck += circuit
    vectors = ["v(rxp_source)", "v(rxn_source)", "v(sumpa)", "v(sumna)"]
    sweep = sweep_line("in", ramp_scale * np.asarray(schedule.ramp_levels), cm)
    deck += f""".control
set num_threads=1
{SOLVER}
{TOLERANCES}
{OPERATING_POINT}
{SOURCE_STEPPING}
{sweep}
wrdata transfer.txt {' '.join(vectors)}
rusage all
.endc
.end
"""
    return deck, vectors


def swept_levels(wave, count):
    """Summer voltage at each point of a transfer sweep, which must drive `count` equal rising steps of EMF."""
    driven = wave["v(rxp_source)"] - wave["v(rxn_source)"]
    steps = np.diff(driven)
    if len(driven) != count or np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise spice.SimulationError(f"the transfer sweep drove {len(driven)} points, not the {count} equal steps of its ramp")
    return wave["v(sumpa)"] - wave["v(sumna)"]


def divider_cards():
    """rx_afe's divider and the routes of the nets it drives."""
    _, afe = subcircuit(cards((spice.ROOT / "spice/rx_afe.sp").read_text()), "rx_afe")
    divider = [card for card in afe if card.split()[-1] == "divider"]
    if len(divider) != 1:
        raise spice.SimulationError("rx_afe does not place one divider")
    driven = set(divider[0].split()[5:-3])
    routes = [card for card in afe if "cparasitic" in card.split() and card.split()[1] in driven]
    return divider, routes


CODE_TIE = spice.ROOT / "benches/code_tie.sp"


def tied_register(tap, code):
    """A held_register whose storage nodes hang on a code_tie, so that alter can move its code."""
    stored = " ".join([f"{tap}_s{bit}" for bit in range(CODE_BITS)] + [f"{tap}_sb{bit}" for bit in range(CODE_BITS)])
    return (f"x{tap}_tie {stored} vdd vss code_tie value={code}\n"
            f"x{tap}_register {stored} vss {register_outputs(tap)} vdd vss held_register\n")


def tie_alters(tap, old, new):
    """alter lines that move a code_tie's 1 ohm and 1 Tohm from one code to another, changed bits only."""
    lines = []
    for bit, (was, value) in enumerate(zip(code_bits(old), code_bits(new))):
        if was == value:
            continue
        high, low = ("1", "1e12") if value else ("1e12", "1")
        lines += [f"alter r.x{tap}_tie.xhigh_s{bit}.r1 = {high}", f"alter r.x{tap}_tie.xlow_s{bit}.r1 = {low}",
                  f"alter r.x{tap}_tie.xhigh_sb{bit}.r1 = {low}", f"alter r.x{tap}_tie.xlow_sb{bit}.r1 = {high}"]
    return lines


def stopped_transient(tran, changes):
    """The transient, stopped at each code change to move the ties, and resumed."""
    times = sorted(set(time for time, *_ in changes))
    if not times:
        return tran + "\n"
    text = f"stop when time > {times[0]:.5e}\n{tran}\n"
    for index, time in enumerate(times):
        for _, tap, old, new in (change for change in changes if change[0] == time):
            text += "\n".join(tie_alters(tap, old, new)) + "\n"
        text += "delete all\n"
        if index + 1 < len(times):
            text += f"stop when time > {times[index + 1]:.5e}\n"
        text += "resume\n"
    return text


def check_codes(run, schedule):
    """Every stepped register's switch gates must show the slot's code at each slicer edge that reads
    it, or a stop or an alter went astray."""
    vdd = run.vdd
    for slot, codes in enumerate(schedule.slot_codes):
        for tap, code in codes.items():
            names = [f"v({tap}_q{bit})" for bit in range(CODE_BITS)]
            if any(name not in run.wave for name in names):
                raise spice.SimulationError(f"the {schedule.kind} deck recorded no switch gates of {tap}")
            for bench in schedule.read_edges(slot):
                edge = run.edge(bench)
                gates = np.array([np.interp(edge, run.time, run.wave[name]) for name in names])
                if np.any((gates > 0.1 * vdd) & (gates < 0.9 * vdd)):
                    raise spice.SimulationError(f"{tap}'s switch gates are between the rails at {edge * 1e9:.3f} ns "
                                                f"in the {schedule.kind} deck")
                found = sum(1 << bit for bit in range(CODE_BITS) if gates[bit] > vdd / 2)
                if found != code:
                    raise spice.SimulationError(f"{tap} holds code {found}, not {code}, at {edge * 1e9:.3f} ns "
                                                f"in slot {slot} of the {schedule.kind} deck")


def logic_points(steps, edge=DATA_EDGE):
    """PWL text for a logic source: it starts at the first step's level and ramps to each later one."""
    level = steps[0][1]
    text = [f"0 {level:.4f}"]
    for time, volts in steps[1:]:
        if volts != level:
            text += [f"{time:.5e} {level:.4f}", f"{time + edge:.5e} {volts:.4f}"]
            level = volts
    return " ".join(text)


SUMMING_DECKS = ("taps", "fine", "transfer", "levels")
# Three at a time, so the levels deck follows the taps deck and runs beside the fine and
# transfer decks.
SUMMING_WORKERS = 3


def input_gain(front):
    """Summer volts per volt of differential source EMF at DC."""
    dc_gain = abs(front.response_a[0]) * abs(front.impedance[0]) / (abs(front.impedance[0]) + 2 * SOURCE_OHMS)
    if not dc_gain > 0.01:
        raise spice.SimulationError(f"front-end DC gain {dc_gain:.3g} is too small to drive the slicers")
    return dc_gain


def summing_node(corner, front, codes, rate=NOMINAL):
    """Tap weights, sampling instant and slicer thresholds from the taps deck, then three more run together."""
    dc_gain = input_gain(front)
    centre = front.clock_delay_a - front.summer_delay
    schedules = {kind: Schedule(kind, phase_centre=centre, rate=rate) for kind in SUMMING_DECKS}
    jobs = []
    for schedule in schedules.values():
        deck, vectors = summing_deck(corner, schedule, codes, 0.1 / dc_gain, FINE_VOLTS / dc_gain, 1 / dc_gain,
                                     fine_centre=FINE_CENTRE / dc_gain)
        jobs.append((deck, vectors, corner.folder / f"summing_{schedule.kind}", schedule.kind))

    # The taps deck runs alone first, since a reversed h2 table ends the measurement and the
    # other three decks would be wasted.
    taps = next(job for job in jobs if job[3] == "taps")
    run_deck(taps[0], taps[2], taps[3])
    h2_sign(spice.read_wrdata(taps[2] / "taps.txt", taps[1]), schedules["taps"], corner.vdd)
    rest = [job for job in jobs if job is not taps]
    with ThreadPoolExecutor(max_workers=SUMMING_WORKERS) as pool:
        list(pool.map(lambda job: run_deck(job[0], job[2], job[3]), rest))
    runs = {kind: spice.read_wrdata(folder / f"{kind}.txt", vectors) for _, vectors, folder, kind in jobs}
    return summing_from_waves(runs, schedules, corner.vdd)


def h2_sign(taps_wave, schedule, vdd):
    """The h2 table's sign, read ahead of the edge, since a reversed DAC also moves the data and
    error thresholds off the ramps that the corners need."""
    falling(superpose(TAP_CODES, slot_weights(Clocked(*taps_wave, vdd, schedule.rate), schedule, -DIP_CLEARANCE)))


class Clocked:
    """One summing-node run: its waveforms and the slicer clock edges in it."""

    def __init__(self, time, wave, vdd, rate=NOMINAL):
        self.time, self.wave, self.vdd, self.half_rate = time, wave, vdd, rate.half_rate
        self.summer = wave["v(sumpa)"] - wave["v(sumna)"]
        self.clock = waves.crossings(time, wave["v(cka)"], vdd / 2, "rise")

    def edge(self, bench_edge):
        later = self.clock[self.clock > bench_edge]
        if not len(later) or later[0] - bench_edge > self.half_rate / 2:
            raise spice.SimulationError(f"no slicer clock edge after {bench_edge * 1e9:.3f} ns")
        return later[0]

    def decisions(self, node, edges):
        """The slicer's decisions, read just before the next edges since near its threshold it resolves
        slowly, with -1 where it has not resolved yet."""
        instants = np.asarray(edges, dtype=float) + 0.8 * self.half_rate
        return waves.levels(self.time, self.wave[node], instants, self.vdd)

    def resolution(self, node, edge):
        """Time from a slicer edge to its output's change, or NaN where the output held its decision."""
        window = (self.time > edge) & (self.time < edge + 0.8 * self.half_rate)
        found = [waves.crossings(self.time[window], self.wave[node][window], self.vdd / 2, way) for way in ("rise", "fall")]
        changes = np.concatenate(found)
        return float(changes.min() - edge) if len(changes) else np.nan

    def level(self, instants):
        return waves.sample(self.time, self.summer, np.asarray(instants))


def superpose(codes, weights):
    """Weight of every code from the weights of code 0 and of each single bit."""
    measured = dict(zip(codes, weights))
    missing = [code for code in [0] + [1 << bit for bit in range(CODE_BITS)] if code not in measured]
    if missing:
        raise ValueError(f"codes {missing} were not measured")
    bit_weights = [measured[1 << bit] - measured[0] for bit in range(CODE_BITS)]
    table = np.array([measured[0] + sum(bit_weights[bit] for bit in range(CODE_BITS) if (code >> bit) & 1)
                      for code in range(2 ** CODE_BITS)])
    full = 2 ** CODE_BITS - 1
    if full in measured and abs(table[full] - measured[full]) > 0.02 * abs(table[full] - table[0]):
        raise spice.SimulationError(f"code {full} weighs {measured[full] * 1e3:.2f} mV, the bits add to {table[full] * 1e3:.2f} mV")
    return table


def crossing_level(run, node, edges, shift, what):
    """Summer level, read `shift` after the edges, halfway between the last 0 and the first 1 of a rising ramp.

    A slicer that is still resolving when it is read had its input on the threshold, so where
    one read of the ramp is undecided between its 0s and 1s, that read's own level is taken.
    """
    bits = run.decisions(node, edges)
    values = run.level(np.asarray(edges) + shift)
    undecided = np.flatnonzero(bits < 0)
    if not len(undecided):
        change = first_change(bits, 0, 1, what)
        return 0.5 * (values[change - 1] + values[change])
    if len(undecided) == 1:
        index = int(undecided[0])
        low, high = bits.copy(), bits.copy()
        low[index], high[index] = 0, 1
        if first_change(low, 0, 1, what) == index + 1 and first_change(high, 0, 1, what) == index:
            return float(values[index])
    raise spice.SimulationError(f"{what}: {len(undecided)} undecided reads, not one between the ramp's 0s and 1s")


def fine_edges(run, schedule):
    return [run.edge(schedule.fine_start + cycle * schedule.rate.half_rate) for cycle in range(1, schedule.fine_cycles + 1)]


def fine_threshold(run, schedule):
    """Data slicer threshold from the fine ramp, up through zero."""
    return crossing_level(run, "v(dqa)", fine_edges(run, schedule), 0.0, "data slicer on the fine ramp")


def phase_sweep(run, schedule, data_threshold):
    """Sampling offset, where the summer's crossing of the threshold stops reaching the decision, and the
    lag of the crossing behind the edge for a step at the sweep's centre."""
    lags, fresh, delays, rising_steps, edges, steps = [], [], [], [], [], []
    half = schedule.rate.half_rate
    for index, step in enumerate(schedule.phase_steps):
        bench = schedule.phase_start + index * half
        edge = run.edge(bench)
        rising = index % 2 == 0
        window = (run.time > edge - 0.45 * half) & (run.time < edge + 0.45 * half)
        found = waves.crossings(run.time[window], run.summer[window], data_threshold, "rise" if rising else "fall")
        if len(found) != 1:
            continue
        # a step whose slicer is still resolving at the read sat on the boundary, and is left out
        decision = run.decisions("v(dqa)", [edge])[0]
        if decision < 0:
            continue
        lags.append(found[0] - edge)
        fresh.append(decision == (1 if rising else 0))
        delays.append(run.resolution("v(dqa)", edge))
        rising_steps.append(rising)
        edges.append(edge)
        steps.append(step - schedule.phase_centre)
    edges = np.asarray(edges)
    margin = lambda chosen, offset: np.abs(run.level(edges[chosen] + offset) - data_threshold)
    lead = float(np.median(np.asarray(lags) - np.asarray(steps))) if lags else np.nan
    return sampling_boundary(lags, fresh, delays, rising_steps, margin), lead


def slot_weights(run, schedule, shift):
    """Half the summer's step as the h2 sign flips in each code slot, read `shift` after the slicer edges."""
    weights, half = [], schedule.rate.half_rate
    for slot in range(len(schedule.tap_codes)):
        before = run.edge(schedule.slot_end(slot) - half) + shift
        after = run.edge(schedule.slot_end(slot)) + shift
        low, high = run.level([before, after])
        weights.append(0.5 * (high - low))
    return weights


def level_thresholds(run, schedule, sampling_offset):
    """Error slicer threshold at each dLev code of a levels deck, where its decisions change along the
    code's rising ramp, read at the sampling instant."""
    found = []
    for code, reads in zip(schedule.level_codes, schedule.level_reads):
        edges = [run.edge(schedule.ramp_start + cycle * schedule.rate.half_rate) for cycle in reads]
        found.append(float(crossing_level(run, "v(eqa)", edges, sampling_offset, f"error slicer at dLev code {code}")))
    return tuple(found)


# The lane's own dLev codes are placed from the interpolation and the tap tables rather
# than from a measured threshold. The row on the interpolation's error holds it within 3 mV,
# so each ramp reads 7 levels (+-5.1 mV) and still reads a threshold one step past that.
TRAINED_LEVEL_READS = 7


def trained_places(node, codes):
    """Levels-deck places for dLev codes between the measured ones.

    h3 and h4 take the code that brings the summer nearest the interpolated threshold, from
    the tap tables, and the ramp is centred on the rest. The h2 to h4 sign nets are low, so
    each of these adds the negative of its weight, and the DC tap's sign is tied high.
    """
    base = node.dc_taps.weights[QUIET_CODES["dc"]] - node.taps.weights[QUIET_CODES["h2"]]
    added = base - 2 * np.asarray(node.taps.weights)
    places = []
    for code in sorted(set(int(code) for code in codes)):
        wanted = node.level_threshold(code)
        offset = int(np.argmin(np.abs(added - wanted)))
        places.append((code, offset, float(wanted - added[offset]), TRAINED_LEVEL_READS))
    return tuple(places)


def trained_levels(corner, front, node, codes, rate=NOMINAL):
    """Error threshold measured at each of the given dLev codes in one levels deck, as {code: volts}."""
    schedule = Schedule("levels", rate=rate, places=trained_places(node, codes))
    dc_gain = input_gain(front)
    deck, vectors = summing_deck(corner, schedule, QUIET_CODES, 0.1 / dc_gain, FINE_VOLTS / dc_gain, 1 / dc_gain)
    folder = corner.folder / "summing_trained_levels"
    run_deck(deck, folder, "levels")
    run = Clocked(*spice.read_wrdata(folder / "levels.txt", vectors), corner.vdd, rate)
    if schedule.stepped:
        check_codes(run, schedule)
    return dict(zip(schedule.level_codes, level_thresholds(run, schedule, node.sampling_offset)))


def larger_error(errors):
    """The error of larger magnitude, with its sign, from {name: error}."""
    values = list(errors.values())
    if not values or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"threshold errors {errors} are missing or not numbers")
    return float(max(values, key=abs))


def summing_from_waves(runs, schedules, vdd):
    """SummingNode from the waveforms of the summing-node decks, keyed by kind."""
    missing = [kind for kind in SUMMING_DECKS if kind not in runs or kind not in schedules]
    if missing:
        raise spice.SimulationError(f"summing-node decks {', '.join(missing)} gave no waveforms")

    h2_sign(runs["taps"], schedules["taps"], vdd)

    fine = Clocked(*runs["fine"], vdd, schedules["fine"].rate)
    data_threshold = fine_threshold(fine, schedules["fine"])
    sampling_offset, sweep_lag = phase_sweep(fine, schedules["fine"], data_threshold)

    # static transfer, from operating points with the clocks held low
    transfer = static_transfer(swept_levels(runs["transfer"][1], len(schedules["transfer"].ramp_levels)))

    # error thresholds, read at the sampling instant as the lane reads the summer
    levels = schedules["levels"]
    stepped = Clocked(*runs["levels"], vdd, levels.rate)
    check_codes(stepped, levels)
    found = level_thresholds(stepped, levels, sampling_offset)
    level_codes, thresholds = zip(*sorted(zip(levels.level_codes, found)))

    run = Clocked(*runs["taps"], vdd, schedules["taps"].rate)
    check_codes(run, schedules["taps"])
    table = TapTable(np.arange(2 ** CODE_BITS), falling(superpose(TAP_CODES, slot_weights(run, schedules["taps"], sampling_offset))))
    dc_table = TapTable(table.codes, dc_weights(table.weights, dc_span(run, schedules["taps"], sampling_offset)))

    # The slicers' input pairs take charge from the summer as they turn on, so any static
    # signal dips at the sampling instant. The ratio comes from the largest tap swing (codes 0
    # and 63), at the sampling instant against 50 ps before the edge.
    sampling_ratio = sampling_dip(run, schedules["taps"], sampling_offset)

    outputs = waves.crossings(fine.time, fine.wave["v(dqa)"], vdd / 2, "rise")
    delays = [later[0] - edge for edge in fine.clock if len(later := outputs[(outputs > edge) & (outputs < edge + fine.half_rate / 2)])]
    if not delays:
        raise spice.SimulationError("no data slicer output edge to time")
    deck_delay = clock_delay(run.time, run.wave["v(ckp_source)"], run.wave["v(cka)"], vdd, schedules["taps"].stop,
                             rate=schedules["taps"].rate)
    return SummingNode(table, float(sampling_offset), float(data_threshold), level_codes, thresholds,
                       float(np.median(delays)), float(sampling_ratio), transfer, deck_delay, dc_table, sweep_lag)


def save_blocks(path, front, node):
    """Every field of one corner's front end and summing node, for comparing two measurements."""
    fields = {f"front_{name}": value for name, value in vars(front).items()}
    fields.update({f"node_{name}": value for name, value in vars(node).items() if name not in ("taps", "transfer", "dc_taps")})
    np.savez_compressed(path, **fields, node_taps=node.taps.weights, node_dc_taps=node.dc_taps.weights,
                        node_transfer=np.array(node.transfer))


def load_blocks(path, absent=()):
    """FrontEnd and SummingNode back from save_blocks.

    Fields named in `absent` may be missing from an older file and come back as NaN.
    """
    data = np.load(path)
    names = [f"front_{name}" for name in FrontEnd.__dataclass_fields__] + [f"node_{name}" for name in SummingNode.__dataclass_fields__]
    missing = [name for name in names if name not in data.files and name.split("_", 1)[1] not in absent]
    if missing:
        raise spice.SimulationError(f"{path} lacks {', '.join(missing)}")
    field = lambda name: data[name] if name in data.files else np.array(np.nan)
    front = FrontEnd(**{name: data[f"front_{name}"] for name in FrontEnd.__dataclass_fields__})
    codes = np.arange(2 ** CODE_BITS)
    plain = {name: field(f"node_{name}") for name in SummingNode.__dataclass_fields__ if name not in ("taps", "transfer", "dc_taps")}
    plain = {name: tuple(value.tolist()) if value.ndim else float(value) for name, value in plain.items()}
    node = SummingNode(taps=TapTable(codes, data["node_taps"]), transfer=tuple(map(tuple, data["node_transfer"])),
                       dc_taps=TapTable(codes, data["node_dc_taps"]), **plain)
    return front, node


@dataclass
class ShortPoint:
    """One short summing-node deck at a temperature and supply of the ramp."""

    temp: float
    vdd: float
    freq: np.ndarray
    response: np.ndarray      # pad to detector A's summer, small signal
    impedance: np.ndarray
    clock_delay: float        # bench ckp to cka in this deck
    sampling_offset: float
    data_threshold: float
    tap_weight: float         # h2 weight of code 0 at the sampling instant


def short_deck(corner, front, node):
    """Deck and schedule of a short measurement, its phase sweep centred on the sampling boundary that the
    corner's full measurement found."""
    dc_gain = input_gain(front)
    centre = front.clock_delay_a - front.summer_delay + node.sampling_offset - node.sweep_lag
    schedule = Schedule("short", phase_centre=centre)
    deck, vectors = summing_deck(corner, schedule, QUIET_CODES, 0.1 / dc_gain, SHORT_FINE_VOLTS / dc_gain, 0.0,
                                 fine_centre=node.data_threshold / dc_gain)
    return deck, vectors, schedule


def read_small_signal(folder):
    freq, small = spice.read_wrdata(folder / "ac.txt", ["response_re", "response_im", "impedance_re", "impedance_im"])
    impedance = small["impedance_re"] + 1j * small["impedance_im"]
    if not np.all(np.abs(impedance) > 1.0):
        raise spice.SimulationError("the small-signal input impedance collapsed")
    return freq, small["response_re"] + 1j * small["response_im"], impedance


def short_point(corner, front, node, label):
    """Short measurement at the corner's own process, at the temperature and supply that `corner` carries."""
    deck, vectors, schedule = short_deck(corner, front, node)
    folder = corner.folder / f"short_{label}"
    run_deck(deck, folder, "short")
    return short_from_waves(spice.read_wrdata(folder / "short.txt", vectors), read_small_signal(folder), schedule, corner)


def short_from_waves(tran, small, schedule, corner):
    run = Clocked(*tran, corner.vdd, schedule.rate)
    data_threshold = fine_threshold(run, schedule)
    sampling_offset = phase_sweep(run, schedule, data_threshold)[0]
    weight = slot_weights(run, schedule, sampling_offset)[0]
    delay = clock_delay(run.time, run.wave["v(ckp_source)"], run.wave["v(cka)"], corner.vdd, schedule.stop, rate=schedule.rate)
    return ShortPoint(corner.temp, corner.vdd, *small, delay, float(sampling_offset), float(data_threshold), float(weight))


DIP_CLEARANCE = 50e-12


def dc_span(run, taps, shift):
    """Summer level at DC code 63 less that at code 0, read `shift` after the slicer edge ending each slot."""
    if taps.dc_codes != DC_CODES:
        raise ValueError("the deck did not step the DC code through 0 and 63")
    slots = [len(taps.tap_codes) + index for index in range(len(taps.dc_codes))]
    low, high = run.level([run.edge(taps.slot_end(slot)) + shift for slot in slots])
    return float(high - low)


class TableReversed(spice.SimulationError):
    """An h2 table that rises with its code; `fall` is its weight at code 0 less that at 63, in volts."""

    def __init__(self, message, fall):
        super().__init__(message)
        self.fall = fall


def falling(weights):
    """The h2 table, which must fall from code 0 to 63.

    The logic's sign-sign updates settle only on a table that falls with the code. On a rising
    one they drive h2 to a rail, and the logic reports range_h2.
    """
    weights = np.asarray(weights, dtype=float)
    if not weights[-1] < weights[0]:
        raise TableReversed(f"the h2 DAC adds {weights[0] * 1e3:.1f} mV at code 0 and {weights[-1] * 1e3:.1f} mV "
                            f"at code 63 for a decision of 1, so its sign is reversed", float(weights[0] - weights[-1]))
    return weights


def dc_weights(h2_weights, span):
    """h2's weight per code, scaled about zero so that codes 0 to 63 cover the DC DAC's measured span.

    The DC DAC is a copy of the tap DAC with its sign tied high, so only its span and polarity
    are read. A span far from h2's means a wiring or bias fault, which must not reach the model.
    """
    h2_weights = np.asarray(h2_weights, dtype=float)
    h2_span = h2_weights[-1] - h2_weights[0]
    if not np.isfinite(span) or abs(h2_span) < 1e-3:
        raise spice.SimulationError("the h2 table has no span to scale the DC DAC from")
    if not 0.5 < abs(span / h2_span) < 2:
        raise spice.SimulationError(f"the DC DAC spans {span * 1e3:.1f} mV against h2's {h2_span * 1e3:.1f} mV")
    return h2_weights * span / h2_span


def sampling_dip(run, taps, sampling_offset):
    """Tap swing between codes 0 and 63 at the sampling instant, over the same swing just before the edge."""
    swings, half = {}, taps.rate.half_rate
    for when in ("instant", "before"):
        shift = sampling_offset if when == "instant" else -DIP_CLEARANCE
        values = []
        for code in (0, 63):
            slot = taps.tap_codes.index(code)
            before = run.edge(taps.slot_end(slot) - half) + shift
            after = run.edge(taps.slot_end(slot)) + shift
            low, high = run.level([before, after])
            values.append(0.5 * (high - low))
        swings[when] = values[0] - values[1]
    if abs(swings["before"]) < 20e-3:
        raise spice.SimulationError(f"tap swing of {swings['before'] * 1e3:.1f} mV is too small to read the sampling dip")
    ratio = swings["instant"] / swings["before"]
    if not 0.5 < ratio < 1.2:
        raise spice.SimulationError(f"the summer's signal at the sampling instant is {ratio:.3f} of its value before the edge")
    return ratio


def static_transfer(levels):
    """Measured summer voltages on an input ramp of equal steps, against the line of their slope at zero.

    Returns the linear prediction and the measured voltage; the prediction rises, and the
    measured voltage may flatten where the front end saturates.
    """
    levels = np.asarray(levels, dtype=float)
    rising = np.nonzero((levels[:-1] < 0) & (levels[1:] >= 0))[0]
    if len(levels) < 8 or len(rising) != 1:
        raise spice.SimulationError("the summer does not cross zero once along the ramp")
    below = int(rising[0])
    zero = below + levels[below] / (levels[below] - levels[below + 1])
    near = int(round(zero))
    if not 1 <= near <= len(levels) - 2:
        raise spice.SimulationError("the ramp's zero crossing lies at its end, so its small-signal slope is unknown")
    slope = (levels[near + 1] - levels[near - 1]) / 2
    if slope <= 0:
        raise spice.SimulationError("the summer falls as the ramp rises")
    linear = slope * (np.arange(len(levels)) - zero)
    return tuple(linear.tolist()), tuple(levels.tolist())


# Near the boundary the slicer sees little of either level and resolves slowly, as
# c - tau ln|v| in the summer's distance v from the threshold at the sampling instant,
# with c for each direction of the slicer's output. The three timed steps nearest the
# boundary on each side are fitted, and the instant that fits best lies between the
# last fresh and the first stale lag. At tt tau is about 17 ps and the fit leaves 0.5 ps
# rms; in the short deck at ss, -40 C and 1.14 V tau is 30 ps and the fit leaves 3.8 ps.
# The first stale step repeats the last fresh decision, so its output holds and it
# carries no time.
BOUNDARY_NEIGHBOURS = 3
BOUNDARY_TAU = (3e-12, 80e-12)
BOUNDARY_RESIDUAL = 0.25
BOUNDARY_CANDIDATES = 400


def sampling_boundary(lags, fresh, delays, rising, margin):
    """Lag of the summer's crossing behind the clock edge at which decisions stop taking the new level.

    `delays` holds each step's resolution time (NaN where the output held), `rising` its
    direction, and margin(steps, offset) the summer's distance from the threshold `offset`
    after the edges of the given steps (indices into the arguments as passed).
    """
    lags, fresh = np.asarray(lags, dtype=float), np.asarray(fresh, dtype=bool)
    delays, rising = np.asarray(delays, dtype=float), np.asarray(rising, dtype=bool)
    if not len(lags) == len(fresh) == len(delays) == len(rising):
        raise ValueError("the phase sweep's lags, decisions, delays and directions differ in length")
    if len(lags) < 10 or fresh.all() or not fresh.any():
        raise spice.SimulationError("the phase sweep did not bracket the slicer's sampling instant")
    order = np.argsort(lags)
    boundary = int(np.argmin(fresh[order]))
    if fresh[order][boundary:].any() or not fresh[order][:boundary].all():
        raise spice.SimulationError("slicer decisions are not monotonic in the phase sweep")

    timed = order[np.isfinite(delays[order])]
    early = timed[fresh[timed]][-BOUNDARY_NEIGHBOURS:]
    late = timed[~fresh[timed]][:BOUNDARY_NEIGHBOURS]
    if len(early) < 2 or len(late) < 2:
        raise spice.SimulationError("too few slicer resolution times either side of the sampling boundary")
    chosen = np.concatenate([early, late])
    high = fresh[chosen] == rising[chosen]
    best = None
    for candidate in np.linspace(lags[order][boundary - 1], lags[order][boundary], BOUNDARY_CANDIDATES + 2)[1:-1]:
        distance = np.asarray(margin(chosen, candidate), dtype=float)
        if not np.all(np.isfinite(distance)) or np.any(distance <= 0):
            raise spice.SimulationError("the summer's distance from the threshold is not positive near the boundary")
        columns = np.column_stack([high, ~high, -np.log(distance / 1e-3)]).astype(float)
        solution = np.linalg.lstsq(columns, delays[chosen], rcond=None)[0]
        residual = float(np.sqrt(np.mean((columns @ solution - delays[chosen]) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, candidate, solution[2])
    residual, found, tau = best
    if not BOUNDARY_TAU[0] < tau < BOUNDARY_TAU[1] or residual > BOUNDARY_RESIDUAL * tau:
        raise spice.SimulationError(f"slicer resolution near the sampling boundary does not follow its regeneration "
                                    f"(tau {tau * 1e12:.1f} ps, residual {residual * 1e12:.1f} ps)")
    return float(found)


def first_change(bits, start, end, what):
    """Index of the first bit equal to `end` after the run of `start` bits at the beginning."""
    bits = np.asarray(bits)
    if bits[0] != start:
        raise spice.SimulationError(f"{what}: the ramp starts on the wrong side of the threshold")
    found = np.nonzero(bits == end)[0]
    if not len(found):
        raise spice.SimulationError(f"{what}: the ramp never crossed the threshold")
    return int(found[0])
