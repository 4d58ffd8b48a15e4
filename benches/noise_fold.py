#!/usr/bin/env python3
"""Held-output noise density of the noise_fold record, referred to the channel input.

The held output is read once a chopper period, as its mean over the middle of each
hold between two bank swaps. Its low-frequency density is 2 T (c0 + 2 c2), where c0
is the variance of the held values and c2 their covariance two periods apart, the
same bank's previous sample, which the window RC carries into the next one.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 50e-6
SKIP = 150e-6                  # after the noise starts, so both banks' memories hold noise
HOLD_FROM, HOLD_TO = 10e-6, 40e-6   # part of each hold read, after the buffer settles
MIN_SAMPLES = 60
COLUMNS = ("time", "dout", "bank", "source")


class FoldError(Exception):
    pass


def read_data(path):
    """Columns of the deck's wrdata file by name."""
    path = Path(path)
    if not path.is_file():
        raise FoldError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise FoldError(f"{path}: header {' '.join(header) or '(empty)'}, expected {' '.join(COLUMNS)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise FoldError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise FoldError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise FoldError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FoldError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time, signal):
    """Times at which a logic signal crosses half its swing, either way."""
    level = (signal.max() + signal.min()) / 2
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def mean_over(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def held_values(time, dout, swaps, start, stop):
    """Held output of every hold that starts at or after start and is read before stop."""
    chosen = [swap for swap in swaps if swap >= start and swap + HOLD_TO <= stop]
    gaps = np.diff(chosen)
    if len(chosen) > 1 and np.any(np.abs(gaps - PERIOD) > 0.02 * PERIOD):
        raise FoldError(f"bank swaps are not {PERIOD * 1e6:g} us apart (gaps of {gaps.min() * 1e6:.2f} to {gaps.max() * 1e6:.2f} us)")
    return np.array([mean_over(time, dout, swap + HOLD_FROM, swap + HOLD_TO) for swap in chosen])


def density(held, vsig, period=PERIOD):
    """Input-referred density, gain, lag-two correlation and sample count of the held values."""
    count = len(held)
    if count < MIN_SAMPLES:
        raise FoldError(f"{count} held values, at least {MIN_SAMPLES} needed")
    gain = float(np.mean(held)) / vsig
    if not gain > 0:
        raise FoldError(f"the held output's mean gives a gain of {gain:g}")
    # each bank about its own mean, which removes the banks' different hold steps
    deviation = held / gain
    deviation[0::2] -= deviation[0::2].mean()
    deviation[1::2] -= deviation[1::2].mean()
    c0 = float(np.sum(deviation ** 2)) / count
    c2 = float(np.sum(deviation[2:] * deviation[:-2])) / count
    power = 2 * period * (c0 + 2 * c2)
    if not (c0 > 0 and power > 0):
        raise FoldError(f"no noise on the held output (c0 {c0:g}, c2 {c2:g})")
    return math.sqrt(power), gain, c2 / c0, count


def fold(path, vsig, source_density):
    data = read_data(path)
    active = np.nonzero(data["source"] != 0)[0]
    if len(active) == 0:
        raise FoldError(f"{path}: the noise source never leaves zero")
    start = data["time"][active[0]] + SKIP
    stop = min(data["time"][active[-1]], data["time"][-1])
    swaps = crossings(data["time"], data["bank"])
    held = held_values(data["time"], data["dout"], swaps, start, stop)
    held_density, gain, lag2, count = density(held, vsig)
    ratio = held_density / source_density
    return {
        "held_nv": held_density * 1e9,
        "ratio": ratio,
        "ratio_se": ratio * 0.5 * math.sqrt(6 / count),
        "lag2_corr": lag2,
        "samples": count,
        "gain_db": 20 * math.log10(gain),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vsig", type=float, required=True, help="detector response, V")
    parser.add_argument("--density", type=float, required=True, help="source density, V/rtHz")
    parser.add_argument("--data", type=Path, help="wrdata file (default: noise_fold.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_fold.txt"
    try:
        figures = fold(path, args.vsig, args.density)
    except FoldError as error:
        print(f"noise_fold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
