"""Board channel: a coupled stripline pair with skin and dielectric loss, and its pulse response."""

import argparse
import functools
import math
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.media import DefinedGammaZ0

LIGHT_SPEED = 299792458.0
PORT_OHMS = 50.0
LOSS_FREQUENCY = 1e9
NOMINAL_LOSS_DB = 14.0
EDGE = 30e-12
SAMPLES_PER_UI = 64
PULSE_SPAN = 128e-9

# Djordjevic-Sarkar band of the dielectric, in rad/s
DIELECTRIC_LOW = 1e4
DIELECTRIC_HIGH = 1e12

VARIANT_LOSS_DB = {"short": 7.0, "nominal": NOMINAL_LOSS_DB, "long": 24.0}

# h2 of the over-range channel against the tap full scale; at least 1.5 is needed
OVERRANGE_RATIO = 1.7
ECHO_DELAY_UI = 2


@dataclass(frozen=True)
class Trace:
    """Edge-coupled stripline pair in FR-4. Per-unit-length values are per side."""

    length: float = 1.0              # m
    z_odd: float = 50.0              # ohm, odd mode at 1 GHz (100 ohm differential)
    z_even: float = 57.0             # ohm, even mode at 1 GHz
    eps_r: float = 4.0               # at 1 GHz
    tan_delta: float = 0.02          # at 1 GHz
    r_dc: float = 9.83               # ohm/m, 0.10 mm x 17.5 um copper
    skin: float = 1.8e-3             # ohm/(m sqrt(Hz)), trace and return planes
    end_cap: float = 200e-15         # F per side at each end, pad and ESD

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"trace {item.name} must be a finite number, not {value!r}")
        if self.length <= 0:
            raise ValueError(f"trace length must be positive, not {self.length}")
        if self.z_odd <= 0 or self.z_even < self.z_odd:
            raise ValueError("trace needs 0 < z_odd <= z_even")
        if self.eps_r < 1 or not 0 <= self.tan_delta < 0.2:
            raise ValueError("trace needs eps_r >= 1 and 0 <= tan_delta < 0.2")
        if self.r_dc <= 0 or self.skin < 0 or self.end_cap < 0:
            raise ValueError("trace needs r_dc > 0, skin >= 0 and end_cap >= 0")

    @property
    def skin_corner(self):
        """Frequency where the skin term equals the DC resistance, in Hz."""
        return self.r_dc ** 2 / (2 * self.skin ** 2) if self.skin > 0 else math.inf

    def inductance(self, mode="odd"):
        """External inductance per side, H/m."""
        return self.impedance(mode) * math.sqrt(self.eps_r) / LIGHT_SPEED

    def capacitance(self, mode="odd"):
        """Capacitance per side at 1 GHz, F/m."""
        return math.sqrt(self.eps_r) / (LIGHT_SPEED * self.impedance(mode))

    def impedance(self, mode):
        if mode not in ("odd", "even"):
            raise ValueError(f"unknown mode {mode}")
        return self.z_odd if mode == "odd" else self.z_even

    def delay(self):
        """Delay at 1 GHz, s."""
        return self.length * math.sqrt(self.eps_r) / LIGHT_SPEED

    def front_delay(self):
        """Delay of the first arrival, at the dielectric's high-frequency permittivity, s."""
        return self.length * math.sqrt(permittivity(self, np.array([1e18]))[0].real) / LIGHT_SPEED


def _frequencies(freq):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    if freq.ndim != 1 or freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("frequencies must be a non-empty list of positive finite values")
    return freq


def permittivity(trace, freq):
    """Complex relative permittivity, wideband Debye (Djordjevic-Sarkar), Dk and Df met at 1 GHz."""
    omega = 2 * np.pi * _frequencies(freq)
    span = math.log(DIELECTRIC_HIGH / DIELECTRIC_LOW)

    def shape(w):
        return np.log((DIELECTRIC_HIGH + 1j * w) / (DIELECTRIC_LOW + 1j * w)) / span

    at_reference = shape(2 * np.pi * LOSS_FREQUENCY)
    step = -trace.tan_delta * trace.eps_r / at_reference.imag
    high = trace.eps_r - step * at_reference.real
    return high + step * shape(omega)


def per_unit_length(trace, freq, mode="odd"):
    """Series impedance and shunt admittance of one modal line, per side, per metre."""
    freq = _frequencies(freq)
    omega = 2 * np.pi * freq
    conductor = trace.r_dc * np.sqrt(1 + 1j * freq / trace.skin_corner)
    series = conductor + 1j * omega * trace.inductance(mode)
    shunt = 1j * omega * trace.capacitance(mode) * permittivity(trace, freq) / trace.eps_r
    return series, shunt


def modal_line(trace, freq, mode="odd", rx_cap=True):
    """One mode as a two-port in 50 ohm per side, with the tx end cap and, if asked, the rx end cap."""
    freq = _frequencies(freq)
    series, shunt = per_unit_length(trace, freq, mode)
    media = DefinedGammaZ0(skrf.Frequency.from_f(freq, unit="Hz"), z0_port=PORT_OHMS,
                           z0=np.sqrt(series / shunt), gamma=np.sqrt(series * shunt))
    network = media.shunt_capacitor(trace.end_cap) ** media.line(trace.length, unit="m")
    if rx_cap:
        network = network ** media.shunt_capacitor(trace.end_cap)
    return network


def network(trace=None, freq=None):
    """Single-ended four-port (txp, txn, rxp, rxn), 50 ohm per port, end caps included."""
    trace = trace or nominal()
    freq = _frequencies(np.logspace(7, np.log10(4e9), 201) if freq is None else freq)
    even = modal_line(trace, freq, "even").s
    odd = modal_line(trace, freq, "odd").s
    modal = np.zeros((freq.size, 4, 4), dtype=complex)
    for (row, column) in ((0, 0), (0, 1), (1, 0), (1, 1)):
        modal[:, 2 * row, 2 * column] = even[:, row, column]
        modal[:, 2 * row + 1, 2 * column + 1] = odd[:, row, column]
    pair = np.array([[1, 1], [1, -1]]) / math.sqrt(2)
    change = np.kron(np.eye(2), pair)
    single = change @ modal @ change.T
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=single, z0=PORT_OHMS,
                        name=f"board trace {trace.length:.3f} m")


def sdd21(freq, trace=None):
    """Differential insertion gain in a 100 ohm differential system, both end caps included."""
    mixed = network(trace, freq).copy()
    mixed.se2gmm(p=2)
    return mixed.s[:, 1, 0]


def loss_db(trace=None, freq=LOSS_FREQUENCY):
    return float(-20 * np.log10(np.abs(sdd21(np.array([freq]), trace))[0]))


def differential_abcd(freq, trace=None):
    """Differential ABCD (volts across the pair, current in one side) without the rx end cap."""
    trace = trace or nominal()
    per_side = modal_line(trace, freq, "odd", rx_cap=False).a
    abcd = per_side.copy()
    abcd[:, 0, 1] *= 2
    abcd[:, 1, 0] /= 2
    if not np.all(np.isfinite(abcd)):
        raise ValueError("channel ABCD overflows at the highest frequency asked for")
    return abcd


def echo_abcd(freq, gain, delay, trace=None):
    """Differential ABCD of the trace with a second path whose copy of the signal arrives `delay` later.

    Every entry is divided by 1 + gain exp(-j w delay), which multiplies the voltage transfer
    into any load by that factor and leaves the impedance seen from either end unchanged.
    """
    if not (math.isfinite(gain) and math.isfinite(delay)) or delay <= 0:
        raise ValueError("an echo needs a finite gain and a positive delay")
    freq = _frequencies(freq)
    factor = 1 + gain * np.exp(-2j * np.pi * freq * delay)
    if np.any(np.abs(factor) < 1e-6):
        raise ValueError("the echo cancels the signal at some frequency")
    return differential_abcd(freq, trace) / factor[:, np.newaxis, np.newaxis]


def overrange_gain(cursor, h2, full_scale, ratio=OVERRANGE_RATIO):
    """Echo gain, 2 UI after the cursor, that lifts h2 at the summer to `ratio` times the tap full scale.

    More loss alone raises h1 and h-1 rather than h2, so the over-range channel is the
    nominal trace with an echo. The echo adds gain times the cursor to h2.
    """
    if not (cursor > 0 and full_scale > 0):
        raise ValueError("the echo is sized from a positive cursor and full scale")
    gain = (ratio * full_scale - h2) / cursor
    if gain <= 0:
        raise ValueError("h2 already exceeds the wanted multiple of the full scale")
    return gain


def solve_length(loss=NOMINAL_LOSS_DB, trace=None, freq=LOSS_FREQUENCY):
    """Trace with its length set so that |Sdd21| at freq is -loss dB."""
    trace = trace or Trace()
    if not math.isfinite(loss) or loss <= 0:
        raise ValueError(f"loss must be a positive number of dB, not {loss}")

    def excess(length):
        return loss_db(replace(trace, length=length), freq) - loss

    low, high = 1e-3, 1.0
    while excess(high) < 0:
        high *= 2
        if high > 100:
            raise ValueError(f"no trace up to 100 m loses {loss} dB")
    if excess(low) > 0:
        raise ValueError(f"the end caps alone lose more than {loss} dB")
    return replace(trace, length=brentq(excess, low, high, xtol=1e-7))


@functools.cache
def variant(name="nominal"):
    if name not in VARIANT_LOSS_DB:
        raise ValueError(f"unknown channel {name}; known: {', '.join(VARIANT_LOSS_DB)}")
    return solve_length(VARIANT_LOSS_DB[name])


def nominal():
    return variant("nominal")


# pulse response

def pulse_from_transfer(transfer, ui, edge=EDGE, samples_per_ui=SAMPLES_PER_UI, span=PULSE_SPAN):
    """Response to one symbol of 1 V (the voltage it would put across a matched load).

    The symbol is a trapezoid starting at t = 0 with linear edges of `edge` (0 to 100%) and
    its 50% points one UI apart. transfer(freq) gives the complex gain at positive frequencies.
    """
    for name, value in (("ui", ui), ("edge", edge), ("span", span)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if ui <= 0 or edge < 0 or edge >= ui or span < 8 * ui:
        raise ValueError("pulse needs ui > 0, 0 <= edge < ui and a span of at least 8 UI")
    if int(samples_per_ui) != samples_per_ui or samples_per_ui < 8:
        raise ValueError("samples_per_ui must be a whole number of at least 8")
    step = ui / samples_per_ui
    count = 2 ** math.ceil(math.log2(span / step))
    freq = np.fft.rfftfreq(count, step)

    # DC taken just above zero, where the line formulas stay finite
    gain = np.empty(freq.size, dtype=complex)
    gain[1:] = transfer(freq[1:])
    gain[0] = np.real(transfer(np.array([freq[1] * 1e-3]))[0])
    if not np.all(np.isfinite(gain)):
        raise ValueError("transfer function is not finite on the pulse grid")

    symbol = ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * (ui + edge))
    volts = np.fft.irfft(gain * symbol, count) / step
    return np.arange(count) * step, volts


def pulse_response(ui, trace=None, edge=EDGE, samples_per_ui=SAMPLES_PER_UI, span=PULSE_SPAN):
    """Pulse response of the channel between 50 ohm per side source and load, both end caps in."""
    trace = trace or nominal()
    return pulse_from_transfer(lambda freq: sdd21(freq, trace), ui, edge, samples_per_ui, span)


def cursors(time, volts, ui, pre=1, post=4):
    """Peak of a pulse response and its samples one UI apart: (peak time, [h-pre .. h+post])."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError("cursors need matching time and voltage vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))) or np.any(np.diff(time) <= 0):
        raise ValueError("pulse response must be finite with rising time")
    if not ui > 0:
        raise ValueError("ui must be positive")
    peak = int(np.argmax(volts))
    if volts[peak] <= 0:
        raise ValueError("pulse response has no positive peak")
    instants = time[peak] + ui * np.arange(-pre, post + 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("a cursor falls outside the pulse response")
    return float(time[peak]), np.interp(instants, time, volts)


# command line

def summary(trace, ui=500e-12):
    time, volts = pulse_response(ui, trace)
    peak, taps = cursors(time, volts, ui)
    lines = {
        "length_m": trace.length,
        "loss_db_1ghz": loss_db(trace),
        "delay_ns": trace.delay() * 1e9,
        "peak_ns": peak * 1e9,
        "cursor_v": taps[1],
        "pre_fraction": taps[0] / taps[1],
    }
    for index in range(1, 5):
        lines[f"h{index}_fraction"] = taps[index + 1] / taps[1]
    return lines


def plot(path, trace, spice_folder=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from . import spice_channel

    freq = np.logspace(7, np.log10(4e9), 301)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(freq / 1e9, 20 * np.log10(np.abs(sdd21(freq, trace))), lw=2, label="scikit-rf model")
    if spice_folder is not None:
        spice_freq, spice_gain = spice_channel.ac_response(trace, freq, spice_folder)
        axes.semilogx(spice_freq / 1e9, 20 * np.log10(np.abs(spice_gain)), "--", lw=1.5, label="SPICE ladder (ngspice ac)")
    loss = loss_db(trace)
    axes.axvline(LOSS_FREQUENCY / 1e9, color="gray", lw=0.8)
    axes.axhline(-NOMINAL_LOSS_DB, color="gray", lw=0.8)
    axes.plot([LOSS_FREQUENCY / 1e9], [-loss], "ko", ms=4)
    axes.annotate(f"{-loss:.2f} dB at 1 GHz", (1.0, -loss), xytext=(0.06, -20), fontsize=9,
                  arrowprops={"arrowstyle": "-", "lw": 0.6})
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|Sdd21| (dB)")
    axes.set_title(f"Board channel, {trace.length:.3f} m, 200 fF per side at each end", fontsize=10)
    axes.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=9, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def write_spice(path, trace=None, rx_cap=False, **options):
    from . import spice_channel
    return spice_channel.write_spice(path, trace or nominal(), rx_cap=rx_cap, **options)


# Each variant's ladder as committed. A fit's digits follow the host's floating-point
# kernels, so every bench takes these files and tests hold them to fresh fits.
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
NOMINAL_SPICE = CASES / "channel_nominal.sp"


def committed_spice(name="nominal"):
    if name not in VARIANT_LOSS_DB:
        raise ValueError(f"unknown channel {name}; known: {', '.join(VARIANT_LOSS_DB)}")
    return CASES / f"channel_{name}.sp"


def copy_spice(path, name="nominal"):
    """The committed channel subcircuit of a variant, without the rx end cap, at `path`."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(committed_spice(name).read_text())


def copy_nominal_spice(path):
    copy_spice(path, "nominal")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", default="nominal", choices=sorted(VARIANT_LOSS_DB))
    parser.add_argument("--spice", metavar="OUT", help="write the SPICE subcircuit")
    parser.add_argument("--rx-cap", action="store_true", help="add the rx end cap to the SPICE subcircuit")
    parser.add_argument("--plot", metavar="PNG", help="plot |Sdd21| with the SPICE ac response")
    parser.add_argument("--compare", action="store_true", help="compare the SPICE pulse response with the model")
    parser.add_argument("--folder", default="build/channel", help="run folder for ngspice")
    args = parser.parse_args(argv)
    trace = variant(args.variant)

    if args.spice:
        write_spice(args.spice, trace, rx_cap=args.rx_cap)
    if args.plot:
        plot(args.plot, trace, args.folder)
    if args.compare:
        from . import spice_channel
        result = spice_channel.compare(trace, 500e-12, args.folder)
        result["spice_loss_db_1ghz"] = spice_channel.spice_loss_db(trace, args.folder)
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
    if not (args.spice or args.plot or args.compare):
        for name, value in summary(trace).items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
