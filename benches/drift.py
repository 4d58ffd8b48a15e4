#!/usr/bin/env python3
"""Offset drift: trim code found at 27 C through the logic, then forced at -40, 27 and 85 C."""

import math
import re
import sys
from pathlib import Path

import loops
from loops import BenchError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"

TEMPS = (-40, 27, 85)

# The offset is referred to the input by the nominal 60 dB. The channel bench
# reads 60.05 to 60.08 dB at the three corners, -40 and 85 C among them, so this
# moves the figure by under 1%.
GAIN = 1000.0

# cells placed around the extracted first stage
CHANNEL_CELLS = ("stage2", "bias", "bandgap", "vref", "phasegen", "sh_demod",
                 "buf_miller", "trim_dac", "comp_pre", "strongarm")
TRIM_NETS = ("t6", "t5", "t4", "t3", "t2", "t1", "t0")
TOP_CODES = 2 ** len(TRIM_NETS)
TOP_PORTS = ["vdd", "vss", "inp", "inn", "clk", "en", "g60", "out", "ref", "done", "trim_end"]
# logic outputs that drift_forced.sp drives from bench sources
FORCED_NETS = TRIM_NETS + ("track", "half", "g20", "det_on", "short_in", "rst2", "rst1", "strobe", "bank", "sb",
                           "sa", "chop")

MARKER = re.compile(r"@\w+@")


# decks

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(MARKER.findall(text)))
    if left:
        raise BenchError(f"template markers left unfilled: {' '.join(left)}")
    return text


def logic_lines(lines, start):
    """Index past an XSPICE line and its continuations."""
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    return end


def forced_top(text, source="habchop.spice"):
    """habchop with its logic taken out; the nets the logic drove become ports."""
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt habchop ")]
    if len(header) != 1:
        raise BenchError(f"{source}: expected one .subckt habchop line, found {len(header)}")
    ports = lines[header[0]].split()[2:]
    if ports != TOP_PORTS:
        raise BenchError(f"{source}: habchop has ports {' '.join(ports)}, the drift decks expect {' '.join(TOP_PORTS)}")

    kept = []
    driven = None
    k = 0
    while k < len(lines):
        line = lines[k]
        words = line.split()
        head = words[0].lower() if words else ""
        if head.startswith("a"):
            end = logic_lines(lines, k)
            if head == "aout":
                joined = " ".join([line] + [part.lstrip()[1:] for part in lines[k + 1:end]])
                groups = re.findall(r"\[([^\]]*)\]", joined)
                if len(groups) != 2:
                    raise BenchError(f"{source}: aout does not have an input and an output vector")
                driven = groups[1].split()
            k = end
            continue
        if head == ".model":
            k += 1
            continue
        kept.append(line)
        k += 1

    if driven is None:
        raise BenchError(f"{source}: no aout line, so the logic's outputs are unknown")
    extra = [net for net in driven if net not in ports]
    missing = [net for net in FORCED_NETS if net not in extra]
    if missing:
        raise BenchError(f"{source}: the logic does not drive {' '.join(missing)}")
    unknown = [net for net in extra if net not in FORCED_NETS]
    if unknown:
        raise BenchError(f"{source}: the logic drives {' '.join(unknown)}, which the forced deck does not")

    body = "\n".join(kept)
    body = body.replace(lines[header[0]], f".subckt habchop_forced {' '.join(ports + extra)}", 1)
    body = re.sub(r"^\.ends habchop\b.*$", ".ends habchop_forced", body, count=1, flags=re.MULTILINE)
    if ".ends habchop_forced" not in body:
        raise BenchError(f"{source}: no .ends habchop")
    return body + "\n", extra


def trim_levels(code):
    if not isinstance(code, int) or not 0 <= code < TOP_CODES:
        raise BenchError(f"trim code {code} is not a {len(TRIM_NETS)}-bit code")
    top = len(TRIM_NETS) - 1
    return {net: "{vdd}" if code >> (top - k) & 1 else "0" for k, net in enumerate(TRIM_NETS)}


def read_code(figures):
    codes = []
    for name in ("code", "code_last"):
        value = loops.figure(figures, name)
        code = round(value)
        if abs(value - code) > 1e-6 or not 0 <= code < TOP_CODES:
            raise BenchError(f"{name} read as {value}, not a {len(TRIM_NETS)}-bit code")
        codes.append(code)
    if codes[0] != codes[1]:
        raise BenchError(f"the code moved from {codes[0]} to {codes[1]} after done")
    return codes[0]


def drift(offsets):
    """uV/C from the offsets in uV by temperature: the larger slope from 27 C."""
    for temp in TEMPS:
        if temp not in offsets or not math.isfinite(offsets[temp]):
            raise BenchError(f"no offset at {temp} C")
    cold = abs(offsets[-40] - offsets[27]) / 67
    hot = abs(offsets[85] - offsets[27]) / 58
    return max(cold, hot)


# runs

def cell_text(netlist):
    subckts = loops.parse_netlist(netlist.read_text(), str(netlist))
    if "stage1" not in subckts:
        raise BenchError(f"{netlist}: no subcircuit stage1")
    extra = loops.missing_cells(subckts, CELLS, CHANNEL_CELLS)
    return "\n".join("\n".join(cell.text) for cell in extra.values()) + "\n"


def run():
    header, netlist, folder = loops.signoff_files()
    leaves = cell_text(netlist)
    top_text = (CELLS / "habchop.spice").read_text()

    search_cells = folder / "drift_search_cells.spice"
    search_cells.write_text(leaves + top_text.replace("$ROOT", str(ROOT)))
    forced, extra = forced_top(top_text)
    forced_cells = folder / "drift_forced_cells.spice"
    forced_cells.write_text(leaves + forced)

    common = {"header": header, "netlist": netlist}
    deck = folder / "drift_search.sp"
    deck.write_text(fill((BENCHES / "drift_search.sp").read_text(), {**common, "cells": search_cells}))
    code = read_code(loops.simulate(deck, folder, "drift_search"))

    offsets = {}
    template = (BENCHES / "drift_forced.sp").read_text()
    for temp in TEMPS:
        name = f"drift_{'m' if temp < 0 else ''}{abs(temp)}"
        values = {**common, "cells": forced_cells, "temp": temp, "forced_ports": " ".join(extra)}
        values.update(trim_levels(code))
        deck = folder / f"{name}.sp"
        deck.write_text(fill(template, values))
        figures = loops.simulate(deck, folder, name)
        offsets[temp] = loops.figure(figures, "out_offset_v") / GAIN * 1e6

    loops.print_figures({
        "trim_code": code,
        "os_m40_uv": offsets[-40],
        "os_27_uv": offsets[27],
        "os_85_uv": offsets[85],
        "uv_per_c": drift(offsets),
    })


def main():
    return loops.main("drift", run)


if __name__ == "__main__":
    sys.exit(main())
