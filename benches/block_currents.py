#!/usr/bin/env python3
"""Supply current of each block of habchop at its reading state, from a short transient."""

import sys
from pathlib import Path

import drift
import loops
from loops import BenchError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

# logic outputs as they stand while out is read: done, detector on, code at mid
# scale, half cell off, chopper held in phase c1, no window open
READING = {"done": "{vdd}", "trim_end": "0", "track": "0", "t6": "{vdd}", "t5": "0", "t4": "0", "t3": "0",
           "t2": "0", "t1": "0", "t0": "0", "half": "0", "g20": "{vdd}", "det_on": "{vdd}", "short_in": "0",
           "rst2": "0", "rst1": "0", "strobe": "0", "bank": "0", "sb": "0", "sa": "0", "chop": "{vdd}"}

DECK = """block currents of habchop at its reading state
.include {header}
.include {netlist}
.include {cells}

vsup vdd 0 {{vdd}}
rinn inn 0 20
xdet inp vg inn 0 sky130_fd_pr__nfet_01v8 w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vgate vg 0 0.9
ven en 0 {{vdd}}
rclk clk 0 1k
rg60 g60 vdd 1k
{drives}
xtop vdd 0 inp inn clk en g60 out ref {ports} habchop_blocks
cload out 0 10p

* A latch can rest metastable at an operating point, so the currents are read
* as averages once a short transient has settled.
.control
set num_threads=1
tran 10n 40u
{prints}
echo "figure done 1"
.endc
.end
"""


def split_supplies(text, source):
    """habchop_forced with each block on a supply of its own, through a 0 V source.

    Returns the cell text and the block instance names, in the order of the netlist.
    """
    lines = text.splitlines()
    out, blocks = [], []
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
            out.append(line.replace(".subckt habchop_forced", ".subckt habchop_blocks", 1))
            continue
        if words and words[0].lower().startswith(".ends"):
            inside = False
            out.append(".ends habchop_blocks")
            continue
        if inside and words and words[0].lower().startswith("x"):
            name = words[0][1:]
            if len(words) < 3 or words[1] != "vdd":
                raise BenchError(f"{source}: {words[0]} does not take vdd as its first node")
            out.append(f"vsense_{name} vdd vdd_{name} 0")
            out.append(" ".join([words[0], f"vdd_{name}"] + words[2:]))
            blocks.append(name)
            continue
        out.append(line)
    if not blocks:
        raise BenchError(f"{source}: no block instances in habchop")
    return "\n".join(out) + "\n", blocks


def currents(figures, blocks):
    """Each block's current in uA, and their sum, from the echoed figures."""
    found = {f"{name}_ua": loops.figure(figures, f"i_{name}") * 1e6 for name in blocks}
    for name, value in found.items():
        if value < -0.01:
            raise BenchError(f"{name} reads {value:.3g} uA, a block that returns current to the supply")
    found["total_ua"] = loops.figure(figures, "i_total") * 1e6
    return found


def run():
    header, netlist, folder = loops.signoff_files()
    leaves = drift.cell_text(netlist)
    forced, extra = drift.forced_top((CELLS / "habchop.spice").read_text())
    missing = [net for net in ["done", "trim_end"] + extra if net not in READING]
    if missing:
        raise BenchError(f"no reading level for {' '.join(missing)}")
    top, blocks = split_supplies(forced, "habchop.spice")
    cells = folder / "block_currents_cells.spice"
    cells.write_text(leaves + top)

    ports = ["done", "trim_end"] + extra
    drives = "\n".join(f"vlogic_{net} {net} 0 {READING[net]}" for net in ports)
    prints = [f"meas tran i_{name} avg i(v.xtop.vsense_{name}) from=20u to=40u" for name in blocks]
    prints += [f'echo "figure i_{name} $&i_{name}"' for name in blocks]
    prints += ["meas tran i_supply avg i(vsup) from=20u to=40u", "let i_total = -i_supply",
               'echo "figure i_total $&i_total"']
    deck = folder / "block_currents.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, cells=cells, drives=drives,
                                ports=" ".join(ports), prints="\n".join(prints)))
    loops.print_figures(currents(loops.simulate(deck, folder, "block_currents"), blocks))


def main():
    return loops.main("block_currents", run)


if __name__ == "__main__":
    sys.exit(main())
