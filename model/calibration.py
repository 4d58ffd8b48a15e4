#!/usr/bin/env python3
"""Power-up calibration of the channel model over mismatch draws with fixed seeds."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import habchop_model as model

# the specification's limit on the offset after trim, in uV
LIMIT_UV = 20.0
DRAWS = 1000


def unit_groups(bits):
    """Units of each code bit, LSB first, then the half cell."""
    return [2 ** bit for bit in range(bits)] + [1]


def steered(currents, code, half, bits):
    """Current the DAC sends to tr less the current it sends to tl.

    A bit at 1 sends its units to tr and at 0 to tl; the half cell goes to tl
    while it is on and is dumped while it is off. currents lists every unit,
    bit 0's first and the half cell's last.
    """
    total, start = 0.0, 0
    for bit, count in enumerate(unit_groups(bits)[:-1]):
        group = sum(currents[start:start + count])
        total += group if code >> bit & 1 else -group
        start += count
    if half:
        total -= currents[start]
    return total


def search(level, bits):
    """Successive approximation, MSB first: a bit is kept while the comparator finds out at or below ref.

    level(code, bit) is what the comparator sees when it decides that bit,
    out less ref plus its own offset and noise.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if level(trial, bit) <= 0:
            code = trial
    return code


def draw(figures, seed):
    """One mismatch draw; returns the offset before and after trim in V at the input, and the code."""
    rng = np.random.default_rng(seed)
    gain = figures["gain"]
    bits = figures["bits"]
    units = sum(unit_groups(bits))
    currents = figures["unit_a"] * (1 + figures["unit_sigma"] * rng.standard_normal(units))
    before_out = figures["injection_out_v"] + figures["buffer_sigma_out_v"] * rng.standard_normal()
    comparator = figures["comparator_sigma_out_v"] * rng.standard_normal()
    noise = figures["decision_sigma_out_v"] * rng.standard_normal(bits)
    transresistance = figures["transresistance_ohm"]

    def out(code, half):
        return before_out + transresistance * steered(currents, code, half, bits)

    code = search(lambda trial, bit: out(trial, True) + comparator + noise[bit], bits)
    balanced = out(1 << (bits - 1), True)
    return balanced / gain, out(code, False) / gain, code


def worst(values):
    """Largest magnitude of a list of offsets."""
    if len(values) == 0:
        raise model.ModelError("no draws to take a worst from")
    return max(abs(value) for value in values)


def inputs(params, noisy=True):
    """The model's figures that a draw needs, in volts at out."""
    found = model.gain(params)
    gain = found["total"]
    offset = model.offsets(params, gain)
    density = model.noise(params, found["stage1"], found["stage2"])
    comparator_noise = params["comparator"]["preamp_noise_v"]
    decision = math.sqrt((gain * density["held_v"]) ** 2 + comparator_noise ** 2) if noisy else 0.0
    bits = params["trim"]["bits"]
    if bits != int(bits) or not 1 <= bits <= 12:
        raise model.ModelError(f"trim.bits = {bits!r} is not a bit count")
    return {
        "gain": gain,
        "bits": int(bits),
        "unit_a": params["trim"]["unit_a"],
        "unit_sigma": offset["dac_unit_sigma"],
        "transresistance_ohm": params["buffer"]["trim_transresistance_ohm"],
        "injection_out_v": gain * offset["injection_v"],
        "buffer_sigma_out_v": gain * offset["buffer_sigma_v"],
        "comparator_sigma_out_v": gain * offset["comparator_sigma_v"],
        "decision_sigma_out_v": decision,
    }


def run(params, draws=DRAWS, noisy=True):
    figures = inputs(params, noisy)
    results = [draw(figures, seed) for seed in range(1, draws + 1)]
    before = np.array([result[0] for result in results]) * 1e6
    after = np.array([result[1] for result in results]) * 1e6
    codes = np.array([result[2] for result in results])
    return before, after, codes


def summary(before, after, codes):
    return {
        "draws": len(after),
        "before_sigma_uv": float(np.std(before)),
        "before_worst_uv": worst(before),
        "after_sigma_uv": float(np.std(after)),
        "after_worst_uv": worst(after),
        "yield_pct": 100 * float(np.mean(np.abs(after) <= LIMIT_UV)),
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
    }


def histogram(after_noisy, after_quiet, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    edges = np.linspace(-30, 30, 61)
    axes.hist(after_quiet, bins=edges, alpha=0.6, label="without decision noise")
    axes.hist(after_noisy, bins=edges, alpha=0.6, label="with decision noise")
    for limit in (-LIMIT_UV, LIMIT_UV):
        axes.axvline(limit, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("offset after trim, referred to the input (uV)")
    axes.set_ylabel("draws")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file of a model bench run")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--png", help="histogram of the offset after trim")
    args = parser.parse_args(argv[1:])
    if args.draws < 1:
        print("calibration: --draws must be at least 1", file=sys.stderr)
        return 2
    try:
        params = model.load(args.parameters)
        noisy = summary(*run(params, args.draws, True))
        quiet = summary(*run(params, args.draws, False))
    except model.ModelError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    for label, figures in (("with_noise", noisy), ("without_noise", quiet)):
        for name, value in figures.items():
            print(f"{label}.{name} = {value:.6g}")
    if args.png:
        after_noisy = run(params, args.draws, True)[1]
        after_quiet = run(params, args.draws, False)[1]
        title = (f"{args.draws} draws: yield {noisy['yield_pct']:.1f} % with decision noise, "
                 f"{quiet['yield_pct']:.1f} % without (|offset| <= {LIMIT_UV:g} uV)")
        histogram(after_noisy, after_quiet, Path(args.png), title)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
