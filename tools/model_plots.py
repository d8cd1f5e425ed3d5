#!/usr/bin/env python3
"""Training trace, bathtub and margin scan from the model.npz that the model bench saves in its run folder."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

TAPS = ("h2", "h3", "h4", "dc", "lev")
FLOOR = 1e-20
STRIDE = 4


def load(path):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"{path} does not exist; run the model bench first")
    return np.load(path)


def training(data, out, title):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6), height_ratios=(3, 2, 1))

    # the second training follows the first, from reset with the codes loaded at the centred instant
    join = int(data["first_cycle"][-1]) + 1
    joined = lambda key: np.concatenate([data[f"first_{key}"], data[key]])[::STRIDE]
    # every fourth cycle keeps the file small and still shows each code's dither
    cycle = np.concatenate([data["first_cycle"], join + data["cycle"]])[::STRIDE]
    for axis, taps in ((axes[0], TAPS[:4]), (axes[1], TAPS[4:])):
        for tap in taps:
            for detector, style in (("a", "-"), ("b", ":")):
                axis.step(cycle, joined(f"{tap}_{detector}"), style, where="post", linewidth=0.8,
                          label=f"{tap} {detector.upper()}")
        axis.set_ylabel("code")
        axis.legend(ncol=4, fontsize=7, loc="upper right")
    axes[0].set_title(title)
    states = list(data["states"])
    axes[2].step(cycle, joined("state"), where="post", color="k")
    axes[2].set_yticks(range(len(states)), states, fontsize=7)
    axes[2].set_xlabel("clk250 cycle (8 bits each), second training after the line")
    for axis in axes:
        axis.axvline(join, color="grey", linestyle="--", linewidth=0.8)
    save(figure, out)


def save(figure, out, tight=True):
    """PNG with a palette of 64 colours, a third of the size of the full-colour one."""
    if tight:
        figure.tight_layout()
    figure.savefig(out, dpi=80)
    Image.open(out).convert("RGB").quantize(64).save(out, optimize=True)


def bathtub(data, out, title):
    figure, axis = plt.subplots(figsize=(6, 4))
    phases = data["phases"] * 1e12
    for detector in ("a", "b"):
        rates = np.maximum(data[f"bathtub_{detector}"], FLOOR)
        axis.semilogy(phases, rates, label=f"detector {detector.upper()}")
    axis.axhline(1e-12, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(FLOOR, 1)
    axis.set_xlabel("sampling phase from the centred instant (ps)")
    axis.set_ylabel("bit error rate (estimate)")
    axis.set_title(title)
    axis.legend()
    save(figure, out)


def margin(data, out, title):
    phases, thresholds = data["margin_phases"] * 1e12, data["margin_thresholds"] * 1e3
    levels = np.arange(-30, 1, 3)
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(10, 4.8), layout="constrained")
    for axis, detector in zip(axes, ("a", "b")):
        grid = data[f"margin_log10_ber_{detector}"].T
        filled = axis.contourf(phases, thresholds, grid, levels=levels, cmap="viridis")
        edge = axis.contour(phases, thresholds, grid, levels=[-12], colors="white", linewidths=1.5, linestyles="solid")
        axis.clabel(edge, fmt={-12: "1e-12"}, fontsize=7)
        axis.plot(0, 0, "r+", markersize=12, markeredgewidth=2, label="centred instant and trained threshold")
        axis.set_title(f"detector {detector.upper()}", fontsize=9)
        axis.set_xlabel("sampling phase from the centred instant (ps)")
    axes[0].set_ylabel("threshold from the trained level (mV)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.colorbar(filled, ax=axes, label="log10 bit error rate (estimate)")
    noise, jitter = float(data["margin_noise_rms"]) * 1e3, float(data["margin_jitter_rms"]) * 1e12
    figure.suptitle(f"{title}\nModel estimate with {noise:g} mV rms noise and {jitter:g} ps rms jitter", fontsize=10)
    save(figure, out, tight=False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("training", "bathtub", "margin"))
    parser.add_argument("npz")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    data = load(args.npz)
    {"training": training, "bathtub": bathtub, "margin": margin}[args.kind](data, args.out, args.title)


if __name__ == "__main__":
    main()
