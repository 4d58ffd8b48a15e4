#!/usr/bin/env python3
"""Seeded input-noise source of the noise_fold record, a PWL voltage source in a deck include."""

import argparse
import sys
from pathlib import Path

import numpy as np

SEED = 2026
DENSITY = 100e-9      # V/rtHz, one-sided
STEP = 0.5e-6         # s between points, white to about 1 MHz
POINTS_PER_LINE = 6


def samples(start, stop, density=DENSITY, step=STEP, seed=SEED):
    """Times and values of the source, zero up to start.

    Straight lines between independent points of variance s^2 have a one-sided
    density of 2 s^2 step at low frequency, so s = density / sqrt(2 step). Their
    spectrum falls as sinc^4, by 0.3 dB at 200 kHz and 7.8 dB at 1 MHz.
    """
    if not 0 < start < stop:
        raise ValueError(f"the noise needs 0 < start < stop, got {start} and {stop}")
    count = int(round((stop - start) / step))
    if count < 2:
        raise ValueError("the noise span holds fewer than two points")
    rng = np.random.default_rng(seed)
    sigma = density / np.sqrt(2 * step)
    values = rng.normal(0.0, sigma, count + 1)
    values[0] = 0.0
    times = start + step * np.arange(count + 1)
    return np.concatenate(([0.0], times)), np.concatenate(([0.0], values))


def source_lines(times, values, plus="noise", minus="inn"):
    lines = ["* seeded input noise, %.0f nV/rtHz, written by benches/noise_fold_source.py" % (DENSITY * 1e9),
             "vnoise %s %s pwl(" % (plus, minus)]
    pairs = ["%.7e %.6e" % (time, value) for time, value in zip(times, values)]
    for first in range(0, len(pairs), POINTS_PER_LINE):
        lines.append("+ " + " ".join(pairs[first:first + POINTS_PER_LINE]))
    lines.append("+ )")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", type=float, required=True, help="noise start, s")
    parser.add_argument("--stop", type=float, required=True, help="noise end, s")
    parser.add_argument("--out", type=Path, required=True, help="include file to write")
    args = parser.parse_args(argv)
    try:
        times, values = samples(args.start, args.stop)
    except ValueError as error:
        print(f"noise_fold_source: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(source_lines(times, values)) + "\n")
    print(f"noise_fold_source: {len(times)} points from {args.start:g} s to {args.stop:g} s in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
