"""SPICE form of the board channel: a short lossy RLGC ladder per side with a lossless T line behind it."""

import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from . import channel, spice

SECTIONS = 16
SKIN_BRANCHES = 5
DIELECTRIC_BRANCHES = 5
LOW_BRANCHES = 2
FIT_BAND = (1e5, 1e10)
FIT_POINTS = 240
PULSE_START = 1e-9


@dataclass
class Ladder:
    """Whole-line element values of one side; each of the sections takes 1/sections of them.

    Series path: r + s*l + sum of skin R||L + sum of low-frequency R||C.
    Shunt path: s*c + sum of dielectric series R-C + sum of low-frequency series R-L.
    Branches are (residue, pole in rad/s), with the residue in ohm (series) or siemens (shunt).
    """

    sections: int
    delay: float
    r: float
    l: float
    c: float
    skin: list
    low_series: list
    dielectric: list
    low_shunt: list

    def series(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        total = self.r + s * self.l
        for residue, pole in self.skin:
            total = total + residue * s / (s + pole)
        for residue, pole in self.low_series:
            total = total + residue * pole / (s + pole)
        return total

    def shunt(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        total = s * self.c
        for residue, pole in self.dielectric:
            total = total + residue * s / (s + pole)
        for residue, pole in self.low_shunt:
            total = total + residue * pole / (s + pole)
        return total

    def sparameters(self, freq, ports=channel.PORT_OHMS):
        """S21 and S11 of the ladder with its T line, one side, in 50 ohm."""
        return _ladder_s(self.series(freq), self.shunt(freq), self.sections, ports, freq, self.delay)


def _ladder_s(series, shunt, sections, ports, freq, delay):
    # N equal pi sections in closed form; both cosh and sinh(N theta)/sinh(theta) are even in theta
    z, y = series / sections, shunt / sections
    theta = 2 * np.arcsinh(np.sqrt(z * y) / 2)
    ratio = np.where(np.abs(theta) < 1e-9, sections, np.sinh(sections * theta) / np.where(theta == 0, 1, np.sinh(theta)))
    a_n = np.cosh(sections * theta)
    b_n = z * ratio
    c_n = y * (1 + z * y / 4) * ratio
    denominator = 2 * a_n + b_n / ports + c_n * ports
    s21 = 2 / denominator * np.exp(-2j * np.pi * np.asarray(freq) * delay)
    s11 = (b_n / ports - c_n * ports) / denominator
    return s21, s11


def _basis(freq, rising, falling):
    s = 2j * np.pi * freq
    columns = [np.ones_like(s), s] + [s / (s + pole) for pole in rising] + [pole / (s + pole) for pole in falling]
    return np.array(columns).T


def _poles_fit(target, weight, freq, rising, falling):
    """Non-negative residues on fixed poles, then the poles moved to cut the weighted error."""

    def solve(logs):
        poles = 2 * np.pi * 10 ** logs
        basis = _basis(freq, poles[:rising], poles[rising:]) * weight[:, None]
        matrix = np.vstack([basis.real, basis.imag])
        wanted = np.concatenate([(target * weight).real, (target * weight).imag])
        residues, _ = nnls(matrix, wanted)
        return residues, matrix @ residues - wanted, poles

    start = np.concatenate([np.linspace(7.0, 10.5, rising), np.linspace(5.0, 7.5, falling)])
    found = least_squares(lambda logs: solve(logs)[1], start, bounds=(4.0, 11.5), max_nfev=400)
    residues, _, poles = solve(found.x)
    return residues, poles


def _kept(values, constant):
    """Terms to fit: the constant one if asked for, the one in s, and branches over 0.1% of the largest."""
    keep = values > 1e-3 * values[2:].max()
    keep[0], keep[1] = constant, True
    return keep


def _negligible(basis, values):
    """Branches whose part of a path stays under 0.1% of the path across the band."""
    total = np.abs(basis @ values)
    parts = np.abs(basis * values)
    return np.max(parts / total[:, None], axis=0) < 1e-3


def fit_ladder(trace, sections=SECTIONS):
    """Ladder whose S21 and S11, with a T line of the front delay behind it, follow the model line."""
    if int(sections) != sections or sections < 2:
        raise ValueError("a ladder needs at least two sections")
    freq = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), FIT_POINTS)
    delay = trace.front_delay()
    series, shunt = channel.per_unit_length(trace, freq, "odd")
    impedance = np.sqrt(series / shunt)
    excess = np.sqrt(series * shunt) * trace.length - 2j * np.pi * freq * delay

    # start: element sums that an exact N-section ladder of the excess line would need
    series_target = sections * impedance * np.sinh(excess / sections)
    shunt_target = sections * 2 * np.tanh(excess / (2 * sections)) / impedance
    through = np.abs(np.exp(-excess)) + 0.01
    series_start, series_poles = _poles_fit(series_target, through / np.abs(impedance), freq, SKIN_BRANCHES, LOW_BRANCHES)
    shunt_start, shunt_poles = _poles_fit(shunt_target, through * np.abs(impedance), freq, DIELECTRIC_BRANCHES, LOW_BRANCHES)

    # then every value moved to match the line's own S21 and S11 in 50 ohm
    model = channel.modal_line(replace(trace, end_cap=0.0), freq, "odd", rx_cap=False).s
    model21, model11 = model[:, 1, 0], model[:, 0, 0]
    keep_series, keep_shunt = _kept(series_start, True), _kept(shunt_start, False)
    series_count, shunt_count = keep_series.sum(), keep_shunt.sum()
    lossless = np.array([trace.r_dc, trace.inductance(), trace.capacitance()]) * trace.length * 1e-3
    series_start[:2] = np.maximum(series_start[:2], lossless[:2])
    shunt_start[1] = max(shunt_start[1], lossless[2])
    poles = np.concatenate([series_poles, shunt_poles])
    start = np.log(np.concatenate([series_start[keep_series], shunt_start[keep_shunt], poles]))
    lower = np.concatenate([np.full(series_count + shunt_count, -np.inf), np.full(poles.size, np.log(2 * np.pi * FIT_BAND[0]))])
    upper = np.concatenate([np.full(series_count + shunt_count, np.inf), np.full(poles.size, np.log(2 * np.pi * 1e12))])
    start = np.clip(start, lower + 1e-9, upper - 1e-9)

    def unpack(logs):
        values = np.exp(logs)
        series_values = np.zeros(series_start.size)
        shunt_values = np.zeros(shunt_start.size)
        series_values[keep_series] = values[:series_count]
        shunt_values[keep_shunt] = values[series_count:series_count + shunt_count]
        rest = values[series_count + shunt_count:]
        return series_values, shunt_values, rest[:series_poles.size], rest[series_poles.size:]

    def sums(logs):
        series_values, shunt_values, s_poles, y_poles = unpack(logs)
        series_basis = _basis(freq, s_poles[:SKIN_BRANCHES], s_poles[SKIN_BRANCHES:])
        shunt_basis = _basis(freq, y_poles[:DIELECTRIC_BRANCHES], y_poles[DIELECTRIC_BRANCHES:])
        return series_basis @ series_values, shunt_basis @ shunt_values

    def miss(series_sum, shunt_sum):
        s21, s11 = _ladder_s(series_sum, shunt_sum, sections, channel.PORT_OHMS, freq, delay)
        return np.concatenate([(s21 - model21) / (np.abs(model21) + 0.003), 0.3 * (s11 - model11)])

    def error(logs):
        found = miss(*sums(logs))
        return np.concatenate([found.real, found.imag])

    def slopes(values, poles, rising):
        """d(sum)/d(log value) and d(sum)/d(log pole) for every parameter of one path."""
        s = 2j * np.pi * freq[:, None]
        basis = _basis(freq, poles[:rising], poles[rising:])
        by_value = basis * values
        sign = np.where(np.arange(poles.size) < rising, -1.0, 1.0)
        by_pole = values[2:] * poles * sign * s / (s + poles) ** 2
        return by_value, by_pole

    def jacobian(logs):
        series_values, shunt_values, s_poles, y_poles = unpack(logs)
        series_sum, shunt_sum = sums(logs)
        here = miss(series_sum, shunt_sum)

        # the miss is analytic in both sums, so one complex difference each gives its derivative
        step_z = 1e-7 * (np.abs(series_sum) + 1)
        step_y = 1e-7 * (np.abs(shunt_sum) + 1e-3)
        by_z = (miss(series_sum + step_z, shunt_sum) - here) / np.tile(step_z, 2)
        by_y = (miss(series_sum, shunt_sum + step_y) - here) / np.tile(step_y, 2)

        z_value, z_pole = slopes(series_values, s_poles, SKIN_BRANCHES)
        y_value, y_pole = slopes(shunt_values, y_poles, DIELECTRIC_BRANCHES)
        columns = np.hstack([
            by_z[:, None] * np.tile(z_value[:, keep_series], (2, 1)),
            by_y[:, None] * np.tile(y_value[:, keep_shunt], (2, 1)),
            by_z[:, None] * np.tile(z_pole, (2, 1)),
            by_y[:, None] * np.tile(y_pole, (2, 1)),
        ])
        return np.vstack([columns.real, columns.imag])

    found = least_squares(error, start, jac=jacobian, bounds=(lower, upper), max_nfev=300)
    series_values, shunt_values, s_poles, y_poles = unpack(found.x)
    series_basis = _basis(freq, s_poles[:SKIN_BRANCHES], s_poles[SKIN_BRANCHES:])
    shunt_basis = _basis(freq, y_poles[:DIELECTRIC_BRANCHES], y_poles[DIELECTRIC_BRANCHES:])
    series_values[2:][_negligible(series_basis, series_values)[2:]] = 0
    shunt_values[2:][_negligible(shunt_basis, shunt_values)[2:]] = 0

    def branches(values, poles, first, count):
        return [(float(values[2 + first + index]), float(poles[first + index]))
                for index in range(count) if values[2 + first + index] > 0]

    return Ladder(
        sections=int(sections), delay=delay,
        r=float(series_values[0]), l=float(series_values[1]), c=float(shunt_values[1]),
        skin=branches(series_values, s_poles, 0, SKIN_BRANCHES),
        low_series=branches(series_values, s_poles, SKIN_BRANCHES, LOW_BRANCHES),
        dielectric=branches(shunt_values, y_poles, 0, DIELECTRIC_BRANCHES),
        low_shunt=branches(shunt_values, y_poles, DIELECTRIC_BRANCHES, LOW_BRANCHES),
    )


def _value(number):
    return f"{number:.6g}"


def _section(side, index, ladder, left, right):
    """Series branch of one section between two nodes."""
    n = ladder.sections
    lines, node = [], left
    parts = [("r", ladder.r / n, None)] if ladder.r > 0 else []
    parts += [("l", ladder.l / n, None)] if ladder.l > 0 else []
    parts += [("rl", residue / n, pole) for residue, pole in ladder.skin]
    parts += [("rc", residue / n, pole) for residue, pole in ladder.low_series]
    for count, (kind, value, pole) in enumerate(parts):
        after = right if count == len(parts) - 1 else f"{side}{index}s{count}"
        name = f"{side}{index}s{count}"
        if kind == "r":
            lines.append(f"R{name} {node} {after} {_value(value)}")
        elif kind == "l":
            lines.append(f"L{name} {node} {after} {_value(value)}")
        elif kind == "rl":
            lines.append(f"R{name} {node} {after} {_value(value)}")
            lines.append(f"L{name} {node} {after} {_value(value / pole)}")
        else:
            lines.append(f"R{name} {node} {after} {_value(value)}")
            lines.append(f"C{name} {node} {after} {_value(1 / (value * pole))}")
        node = after
    return lines


def _shunt(side, index, ladder, node, share):
    """Shunt branches at one node; share is the fraction of the whole line they stand for."""
    lines = [f"C{side}{index} {node} 0 {_value(ladder.c * share)}"]
    for count, (residue, pole) in enumerate(ladder.dielectric):
        inner = f"{side}{index}d{count}"
        lines.append(f"R{inner} {node} {inner} {_value(1 / (residue * share))}")
        lines.append(f"C{inner} {inner} 0 {_value(residue * share / pole)}")
    for count, (residue, pole) in enumerate(ladder.low_shunt):
        inner = f"{side}{index}g{count}"
        lines.append(f"R{inner} {node} {inner} {_value(1 / (residue * share))}")
        lines.append(f"L{inner} {inner} 0 {_value(1 / (residue * share * pole))}")
    return lines


def subcircuit(trace, ladder, rx_cap=False):
    n = ladder.sections
    lines = [
        "* channel",
        f"* board trace {trace.length:.4f} m, {channel.loss_db(trace):.2f} dB at 1 GHz with both end caps, "
        f"{n}-section ladder per side, {ladder.delay * 1e9:.4f} ns in the T lines",
        "* written by model/spice_channel.py (python3 -m model.channel --spice FILE); do not edit",
        ".subckt channel txp txn rxp rxn",
    ]
    for side, start, end in (("p", "txp", "rxp"), ("n", "txn", "rxn")):
        lines.append("")
        lines.append(f"* {side} side")
        lines.append(f"Ctx{side} {start} 0 {_value(trace.end_cap)}")
        nodes = [start] + [f"{side}{index}" for index in range(1, n)] + [f"{side}l"]
        for index in range(n + 1):
            share = (0.5 if index in (0, n) else 1.0) / n
            lines += _shunt(side, index, ladder, nodes[index], share)
        for index in range(n):
            lines += _section(side, index, ladder, nodes[index], nodes[index + 1])
        lines.append(f"T{side} {side}l 0 {end} 0 z0={_value(channel.PORT_OHMS)} td={ladder.delay:.6e} rel=10")
        if rx_cap:
            lines.append(f"Crx{side} {end} 0 {_value(trace.end_cap)}")
    lines += ["", ".ends channel", ""]
    return "\n".join(lines)


def write_spice(path, trace, rx_cap=False, sections=SECTIONS):
    """Write the channel subcircuit; the rx end cap stays out unless asked for (rx_pad carries it)."""
    ladder = fit_ladder(trace, sections)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit(trace, ladder, rx_cap))
    return ladder


# ngspice runs: 1 V symbol into a matched load, 50 ohm per side at each end, rx end cap in

def _bench(title, drive, analysis, vectors, output):
    return "\n".join([
        f"* {title}",
        ".include channel.sp",
        drive,
        "Rsp sp txp 50",
        "Rsn sn txn 50",
        "Xchannel txp txn rxp rxn channel",
        "Rlp rxp 0 50",
        "Rln rxn 0 50",
        ".control",
        "set num_threads=1",
        analysis,
        f"wrdata {output} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


def spice_pulse(trace, ui, folder, edge=channel.EDGE, stop=None, step=1e-12, netlist=None):
    """Differential voltage at the rx pins of the SPICE channel for one 1 V symbol starting at t = 0.

    The channel is a fresh fit of `trace` with both end caps, or the subcircuit text `netlist` as it is.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        write_spice(folder / "channel.sp", trace, rx_cap=True)
    else:
        (folder / "channel.sp").write_text(netlist)
    stop = stop or PULSE_START + trace.delay() + 40 * ui
    corners = [0, PULSE_START, PULSE_START + edge, PULSE_START + ui, PULSE_START + ui + edge]
    drive = "\n".join(
        f"V{side} s{side} 0 pwl(" + " ".join(f"{t:.6e} {level}" for t, level in zip(corners, [0, 0, sign, sign, 0])) + ")"
        for side, sign in (("p", 1), ("n", -1)))
    deck = _bench("channel pulse", drive, f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", ["v(rxp)", "v(rxn)"], "pulse.txt")
    spice.run(deck, folder, "pulse")
    times, waves = spice.read_wrdata(folder / "pulse.txt", ["v(rxp)", "v(rxn)"])
    return times - PULSE_START, waves["v(rxp)"] - waves["v(rxn)"]


def ac_response(trace, freq, folder):
    """Differential gain of the SPICE channel with both end caps, from an ngspice ac run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spice(folder / "channel.sp", trace, rx_cap=True)
    freq = np.asarray(freq, dtype=float)
    points = max(10, int(round((freq.size - 1) / np.log10(freq[-1] / freq[0]))))
    drive = "Vp sp 0 dc 0 ac 1\nVn sn 0 dc 0 ac 1 180"
    deck = _bench("channel ac", drive, f"ac dec {points} {freq[0]:.6e} {freq[-1]:.6e}\nlet dd = v(rxp) - v(rxn)",
                  ["real(dd)", "imag(dd)"], "ac.txt")
    spice.run(deck, folder, "ac")
    axis, waves = spice.read_wrdata(folder / "ac.txt", ["real(dd)", "imag(dd)"])
    return axis, waves["real(dd)"] + 1j * waves["imag(dd)"]


def spice_loss_db(trace, folder, freq=channel.LOSS_FREQUENCY):
    """Differential loss of the SPICE channel with both end caps, from one ngspice ac point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spice(folder / "channel.sp", trace, rx_cap=True)
    drive = "Vp sp 0 dc 0 ac 1\nVn sn 0 dc 0 ac 1 180"
    deck = _bench("channel loss", drive, f"ac lin 1 {freq:.6e} {freq:.6e}\nlet dd = v(rxp) - v(rxn)",
                  ["mag(dd)"], "loss.txt")
    spice.run(deck, folder, "loss")
    data = np.loadtxt(folder / "loss.txt", ndmin=2)
    if data.shape != (1, 2) or not np.all(np.isfinite(data)) or data[0, 1] <= 0:
        raise spice.SimulationError("loss.txt does not hold one positive gain")
    return float(-20 * np.log10(data[0, 1]))


def compare(trace, ui, folder, edge=channel.EDGE):
    """SPICE pulse response against the inverse FFT of the model's S21, in % of the model's cursor."""
    time_model, volts_model = channel.pulse_response(ui, trace, edge)
    time_spice, volts_spice = spice_pulse(trace, ui, folder, edge)
    usable = time_model <= time_spice[-1]
    expected = volts_model[usable]
    found = np.interp(time_model[usable], time_spice, volts_spice)
    peak, taps = channel.cursors(time_model, volts_model, ui)
    cursor = taps[1]
    spice_peak, spice_taps = channel.cursors(time_model[usable], found, ui)
    samples = peak + ui * np.arange(-1, 5)
    sample_error = np.interp(samples, time_model[usable], found - expected)
    return {
        "model_cursor_v": cursor,
        "spice_cursor_v": spice_taps[1],
        "worst_error_pct": 100 * np.max(np.abs(found - expected)) / cursor,
        "worst_cursor_error_pct": 100 * np.max(np.abs(sample_error)) / cursor,
        "peak_shift_ps": (spice_peak - peak) * 1e12,
    }


def transient_seconds(trace, folder, stop=100e-9, ui=500e-12, edge=channel.EDGE):
    """Wall time of an ngspice transient of the channel alone carrying PRBS7, to judge its cost in a lane run."""
    from . import prbs
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spice(folder / "channel.sp", trace)
    bits = prbs.prbs7(int(stop / ui) + 1)
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [f"0 {sign * (2 * bits[0] - 1)}"]
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                level = sign * (2 * bits[index] - 1)
                points.append(f"{index * ui:.6e} {-level}")
                points.append(f"{index * ui + edge:.6e} {level}")
        lines.append(f"V{side} s{side} 0 pwl(" + " ".join(points) + ")")
    deck = _bench("channel transient cost", "\n".join(lines), f"tran 1e-12 {stop:.6e} 0 5e-12",
                  ["v(rxp)", "v(rxn)"], "prbs.txt")
    began = time.perf_counter()
    spice.run(deck, folder, "prbs")
    return time.perf_counter() - began
