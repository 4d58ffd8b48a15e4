#!/usr/bin/env python3
"""Output spectra of the channel model: chopped and unchopped noise, and the ripple's lines."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import habchop_model as model

HARMONICS = 9


def densities(params, freqs):
    """Noise densities at out in V/rtHz: the first stage without chopping, and the held output.

    Without chopping, the input noise is white with its 1/f rise below the
    corner. The held output is a new sample pair once a period, held for the
    period, so its density is flat at the model's held density well below the
    chopper frequency and falls as sinc^2 above it. The bank memory's gentle
    roll-off between the two is left out.
    """
    found = model.gain(params)
    total = found["total"]
    density = model.noise(params, found["stage1"], found["stage2"])
    period = 1 / params["chopper"]["frequency_hz"]
    unchopped = total * np.sqrt(density["white_v2_hz"] * (1 + density["corner_hz"] / freqs))
    held = total * density["held_density"] * np.abs(np.sinc(freqs * period))
    return unchopped, held, density, total


def plot(params, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = np.logspace(1, math.log10(2e5), 400)
    unchopped, held, density, total = densities(params, freqs)
    chop = params["chopper"]["frequency_hz"]
    lines = model.ripple_lines(params, total, HARMONICS)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(freqs, unchopped * 1e6, label="first stage without chopping")
    axes.loglog(freqs, held * 1e6, label="held output, chopped")
    axes.axvline(density["corner_hz"], color="gray", linestyle=":", linewidth=1)
    axes.text(density["corner_hz"] * 1.1, unchopped.max() * 1e6 * 0.6, "1/f corner", fontsize=8)
    axes.set_ylim(1, 3e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density at out (uV/rtHz)")
    lines_axes = axes.twinx()
    lines_axes.vlines([chop * (k + 1) for k in range(HARMONICS)], 1e-3, [line * 1e3 for line in lines],
                      color="C3", linewidth=2, label="ripple lines")
    lines_axes.set_yscale("log")
    lines_axes.set_ylim(1e-3, 1)
    lines_axes.set_ylabel("ripple line at out (mV peak)", color="C3")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file of a model bench run")
    parser.add_argument("--png", help="picture of the spectra")
    args = parser.parse_args(argv[1:])
    try:
        params = model.load(args.parameters)
        freqs = np.array([10.0, 100.0, 1e3, 1e4])
        unchopped, held, density, total = densities(params, freqs)
        lines = model.ripple_lines(params, total, HARMONICS)
    except model.ModelError as error:
        print(f"spectra: {error}", file=sys.stderr)
        return 1

    print(f"white_nv_rthz = {1e9 * math.sqrt(density['white_v2_hz']):.6g}")
    print(f"corner_hz = {density['corner_hz']:.6g}")
    print(f"held_noise_ratio = {density['held_ratio']:.6g}")
    print(f"hold_beta = {density['beta']:.6g}")
    for freq, open_loop, chopped in zip(freqs, unchopped, held):
        print(f"out_unchopped_{freq:g}hz_uv_rthz = {open_loop * 1e6:.6g}")
        print(f"out_held_{freq:g}hz_uv_rthz = {chopped * 1e6:.6g}")
    for harmonic, line in enumerate(lines, 1):
        print(f"ripple_line_{harmonic}_mv = {line * 1e3:.6g}")
    if args.png:
        plot(params, Path(args.png), "channel model at out, 60 dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
