#!/usr/bin/env python3
"""Datasheet plots from the runs that made the figures."""

import argparse
import csv
import math
import sys
from pathlib import Path

NOISE_FREQUENCY = 20e3
NOISE_LIMIT_NV = 30
GAIN_LIMITS_DB = (59, 61)
# out - ref swings to the rail while the bias starts, so the scale is set after it
TRANSIENT_VIEW_FROM_S = 100e-6


class PlotError(Exception):
    pass


# readers

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    rows = path.read_text().splitlines()
    if not rows:
        raise PlotError(f"{path}: empty")
    header = rows[0].split()
    if header != list(names):
        raise PlotError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number row") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: garbled row")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if len(scale) < 10:
        raise PlotError(f"{path}: only {len(scale)} rows")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotError(f"{path}: {names[0]} does not rise from row to row")
    return columns


def read_transient(path):
    columns = read_columns(path, ("time", "dout", "done", "code"))
    codes = columns["code"]
    if any(code != round(code) or not 0 <= code <= 63 for code in codes):
        raise PlotError(f"{path}: code column holds values that are not 6-bit codes")
    return columns


def read_spectrum(path):
    return read_columns(path, ("frequency", "inoise_spectrum"))


def at_frequency(frequencies, values, frequency):
    """Log-log interpolation of a spectrum."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise PlotError(f"{frequency:g} Hz is outside the spectrum ({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    for k in range(1, len(frequencies)):
        if frequencies[k] >= frequency:
            low, high = frequencies[k - 1], frequencies[k]
            share = math.log(frequency / low) / math.log(high / low)
            return values[k - 1] * (values[k] / values[k - 1]) ** share
    raise PlotError("interpolation fell off the spectrum")


def read_csv(path, needed):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise PlotError(f"{path}: empty")
        missing = [name for name in needed if name not in reader.fieldnames]
        if missing:
            raise PlotError(f"{path}: no column {' '.join(missing)}")
        rows = list(reader)
    return rows


def number(text, path, line):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{path}:{line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line}: {text} is not finite")
    return value


def read_gains(path, row="gain"):
    """(corner, dB, netlist) of one row of a signoff values file, in file order."""
    found = []
    for line, entry in enumerate(read_csv(path, ("row", "where", "value", "unit", "netlist")), 2):
        if entry["row"] != row:
            continue
        if entry["unit"] != "dB":
            raise PlotError(f"{path}:{line}: {row} in {entry['unit']}, expected dB")
        found.append((entry["where"], number(entry["value"], path, line), entry["netlist"]))
    if not found:
        raise PlotError(f"{path}: no row {row}")
    return found


# plots

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def ticker():
    import matplotlib.ticker
    return matplotlib.ticker


def save(pyplot, fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    pyplot.close(fig)


def plot_transient(source, out):
    data = read_transient(source)
    pyplot = plotting()
    fig, (top, middle, bottom) = pyplot.subplots(3, 1, sharex=True, figsize=(6.4, 4.8),
                                                 gridspec_kw={"height_ratios": [3, 1, 1.5]})
    time_ms = [t * 1e3 for t in data["time"]]
    dout_mv = [v * 1e3 for v in data["dout"]]
    top.plot(time_ms, dout_mv, linewidth=0.6)
    top.set_ylabel("out - ref (mV)")
    shown = [v for t, v in zip(data["time"], dout_mv) if t >= TRANSIENT_VIEW_FROM_S]
    if not shown:
        raise PlotError(f"{source}: the transient ends before {TRANSIENT_VIEW_FROM_S * 1e3:g} ms")
    margin = 0.08 * (max(shown) - min(shown)) + 1
    top.set_ylim(min(shown) - margin, max(shown) + margin)
    middle.plot(time_ms, data["done"], linewidth=0.8, color="tab:green")
    middle.set_ylabel("done (V)")
    bottom.step(time_ms, data["code"], where="post", linewidth=0.8, color="tab:red")
    bottom.set_ylabel("trim code")
    bottom.set_ylim(-2, 66)
    bottom.set_xlabel("time (ms)")
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
    save(pyplot, fig, out)
    return f"{len(time_ms)} points, {time_ms[0]:g} to {time_ms[-1]:g} ms"


def plot_noise(source, out):
    data = read_spectrum(source)
    frequencies = data["frequency"]
    density = [value * 1e9 for value in data["inoise_spectrum"]]
    at_20k = at_frequency(frequencies, density, NOISE_FREQUENCY)
    pyplot = plotting()
    fig, axis = pyplot.subplots(figsize=(6.4, 3.2))
    axis.loglog(frequencies, density, linewidth=1)
    axis.axhline(NOISE_LIMIT_NV, color="tab:red", linewidth=0.8, linestyle="--")
    axis.plot([NOISE_FREQUENCY], [at_20k], "o", color="tab:red", markersize=4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.yaxis.set_major_formatter(ticker().FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker().FormatStrFormatter("%g"))
    axis.grid(True, which="both", linewidth=0.3)
    save(pyplot, fig, out)
    return f"{at_20k:.2f} nV/rtHz at 20 kHz"


def plot_corners(source, out):
    gains = read_gains(source)
    pyplot = plotting()
    fig, axis = pyplot.subplots(figsize=(6.4, 3.0))
    labels = [where for where, _, _ in gains]
    axis.plot(range(len(gains)), [value for _, value, _ in gains], "o")
    for limit in GAIN_LIMITS_DB:
        axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(gains)))
    axis.set_xticklabels(labels, fontsize=8)
    axis.set_ylabel("gain at 60 dB setting (dB)")
    axis.set_ylim(GAIN_LIMITS_DB[0] - 0.5, GAIN_LIMITS_DB[1] + 0.5)
    axis.grid(True, linewidth=0.3)
    save(pyplot, fig, out)
    netlists = sorted({netlist for _, _, netlist in gains})
    return f"{len(gains)} runs, netlist column {', '.join(netlists)}"


PLOTS = {
    "transient": plot_transient,
    "noise": plot_noise,
    "corners": plot_corners,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes one datasheet plot from its run's data.")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("source", help="the run's data file")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        if not args.source:
            raise PlotError(f"no input file given for the {args.plot} plot")
        summary = PLOTS[args.plot](args.source, args.out)
    except PlotError as error:
        print(f"plots: {args.plot}: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {args.plot} from {Path(args.source).resolve()} ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
