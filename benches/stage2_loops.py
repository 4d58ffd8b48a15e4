#!/usr/bin/env python3
"""Loop gains of the second stage at both gains, with and without its outputs held apart."""

import sys
from pathlib import Path

import loops
from loops import BenchError, Element, Subckt

CELL = "stage2"

# feedback side of the outputs, brought out so that DC sources can hold the outputs apart
TAP_NET = {"outp": "outp_tap", "outn": "outn_tap"}

# each output feeds back to the summing node of the other side
FEEDBACK = {"outn": "sump", "outp": "sumn"}

SUPPLIES = ("vdd", "vss", "0", "gnd")

# stage2 ports, its taps, and the bench nets they go to
PORT_NETS = {
    "vdd": "vdd", "vss": "0", "inp": "o1p", "inn": "o1n", "rst2": "rst2", "g20": "g20",
    "vcm": "vcm", "ib_ota": "ib_ota2", "ib_cm": "ib_cm2", "outp": "o2p", "outn": "o2n",
    "outp_tap": "o2p_tap", "outn_tap": "o2n_tap",
}

# cells the bench places next to stage2
BENCH_CELLS = ("stage2", "bias", "vref")

# The outputs are held 160 mV either side of their common mode, the stage's full swing.
HELD_SPLIT = 0.32
SPLIT_TOLERANCE = 0.02

# (name, g20 high, outputs held apart, loops probed), in the order the deck runs them,
# so that g20 only ever falls and the deck never needs the supply's value. The
# differential probe combines its two halves as if they were equal, which they are
# not with the outputs held apart, so only the CMFB loop is probed there.
CASES = (
    ("g20", True, False, loops.LOOPS),
    ("g20_held", True, True, ("cmfb",)),
    ("g0_held", False, True, ("cmfb",)),
    ("g0", False, False, loops.LOOPS),
)

DECK = """\
stage 2 loop gains, double injection at the input pair and the CMFB sink gates
.include {header}
.include {netlist}
.include {cells}

vdd vdd 0 {{vdd}}

* bias and references
ven en_s 0 {{vdd}}
ren en_s en 1k
vbg bg_s 0 {{vdd}}
rbg bg_s bg_ok 1k
xbias vdd 0 en bg_ok vdd vdd ib_ota2 ib_cm2 vdd vdd bias_ok bias
xref vdd 0 vcm vmid vref

* static controls: reset released, gain set by vg20
vhi hi_s 0 {{vdd}}
vlo lo_s 0 0
rrst2 lo_s rst2 100
vg20 g20_s 0 {{vdd}}
rg20 g20_s g20 100

* stage 1 output stand-in, 1 kOhm a side
vs1 s1_s 0 {{0.4*vdd}}
rs1p s1_s o1p 1k
rs1n s1_s o1n 1k

xs2 {stage2_nodes} {cell}_probed

* feedback taps, at zero unless the outputs are held apart
vtap_p o2p o2p_tap dc 0
vtap_n o2n_tap o2n dc 0

* demodulator input: 4.0 MOhm of window resistor a line, its line node, and a
* 1 pF sampling capacitor through its switches
xrwp o2p wp 0 sky130_fd_pr__res_high_po w=0.35 l=4040
xrwn o2n wn 0 sky130_fd_pr__res_high_po w=0.35 l=4040
cw_wp wp 0 30f
cw_wn wn 0 30f
xnsp wp hi_s sp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn wn hi_s sn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cw_sp sp 0 20f
cw_sn sn 0 20f

{probes}
.control
set num_threads=1
save {saves} v(o2p) v(o2n)
{runs}
{readings}set wr_singlescale
set wr_vecnames
wrdata {data} {vectors}
echo "figure done 1"
.endc
.end
"""

CASE_RUN = """\
* {name}
{alters}op
let in_cm = (v(sump_gate)+v(sumn_gate))/2
let out_cm = (v(o2p)+v(o2n))/2
let split = v(o2p)-v(o2n)
echo "figure {name}_in_cm_v $&in_cm"
echo "figure {name}_out_cm_v $&out_cm"
echo "figure {name}_split_v $&split"

{sweeps}"""


def touches_feedback(item, outputs):
    """True for an element that joins an output to anything but the supplies and the other output."""
    nodes = set(item.nodes)
    return bool(nodes & set(outputs)) and bool(nodes - set(outputs) - set(SUPPLIES))


def tapped_cell(subckts, source="netlist"):
    """A copy of the netlist in which stage2's own feedback elements hang from the taps.

    The OTA, the CMFB and the loads stay on the outputs, so a DC source between an
    output and its tap holds the outputs apart without opening or loading any loop.
    """
    cell = subckts.get(CELL)
    if cell is None:
        raise BenchError(f"{source}: no subcircuit {CELL}")
    loops.check_ports(cell, [port for port in PORT_NETS if port not in TAP_NET.values()], source)

    nets = set(cell.ports)
    parsed = []
    for number, words in cell.body:
        if words[0].startswith("."):
            raise BenchError(f"{source}:{number}: {words[0]} inside {CELL} is not supported")
        item = loops.element(words, source, number)
        nets.update(item.nodes)
        parsed.append((number, item))
    for tap in TAP_NET.values():
        if tap in nets:
            raise BenchError(f"{source}: {CELL} already has a net {tap}")

    # In a flat stage, as an extraction gives, the OTA's output devices would go to the taps too.
    blocks = [item for _, item in parsed
              if item.kind == "x" and item.model in subckts and set(item.nodes) & set(TAP_NET)]
    if not blocks:
        raise BenchError(f"{source}: no subcircuit instance of {CELL} drives its outputs, "
                         f"so its feedback cannot be told from the OTA")

    body = []
    joined = set()
    for number, item in parsed:
        if (item.kind != "x" or item.model not in subckts) and touches_feedback(item, TAP_NET):
            for output, summing in FEEDBACK.items():
                if output in item.nodes and summing in item.nodes:
                    joined.add(output)
            item = Element(item.name, [TAP_NET.get(node, node) for node in item.nodes], item.rest)
        body.append((number, [item.name] + item.nodes + item.rest))
    for output, summing in FEEDBACK.items():
        if output not in joined:
            raise BenchError(f"{source}: no element of {CELL} joins {output} to {summing}")

    tapped = dict(subckts)
    tapped[CELL] = Subckt(CELL, cell.ports + list(TAP_NET.values()), cell.params, body, cell.text)
    return tapped


def probed_cell(subckts, source="netlist"):
    """The stage2 subcircuit, taps brought out, flat, with its probed nets brought out as ports."""
    if CELL not in subckts:
        raise BenchError(f"{source}: no subcircuit {CELL}")
    return loops.probed_cell(tapped_cell(subckts, source), CELL, PORT_NETS, source)


def case_runs():
    runs = []
    g20_high = True
    held = False
    for name, high, hold, kinds in CASES:
        alters = ""
        if high != g20_high:
            if high:
                raise BenchError("the cases would raise g20 again")
            alters += "alter @vg20[dc]=0\n"
            g20_high = high
        if hold != held:
            level = HELD_SPLIT / 2 if hold else 0
            alters += f"alter @vtap_p[dc]={level:g}\nalter @vtap_n[dc]={level:g}\n"
            held = hold
        runs.append(CASE_RUN.format(name=name, alters=alters, sweeps=loops.sweeps(kinds)))
    return "\n".join(runs)


def case_readings():
    lines = []
    first = 1
    for name, _, _, kinds in CASES:
        lines.append(loops.readings(first, name + "_", kinds))
        first += loops.SWEEPS_PER_LOOP * len(kinds)
    return "".join(lines)


def weakest(results):
    """Name and figure of the case of least phase margin."""
    if not results:
        raise BenchError("no case was measured")
    return min(results.items(), key=lambda result: result[1])


def measure(freqs, data, figures):
    """Figures of every case, and the worst margins of each loop."""
    out = {}
    found = {kind: {} for kind in loops.LOOPS}
    for name, _, hold, kinds in CASES:
        split = loops.figure(figures, f"{name}_split_v")
        if hold and abs(split - HELD_SPLIT) > SPLIT_TOLERANCE:
            raise BenchError(f"{name}: the outputs are {split:.4f} V apart, not {HELD_SPLIT} V")
        if not hold and abs(split) > SPLIT_TOLERANCE:
            raise BenchError(f"{name}: the outputs are {split:.4f} V apart, not together")
        out[f"{name}_in_cm_v"] = loops.figure(figures, f"{name}_in_cm_v")
        out[f"{name}_out_cm_v"] = loops.figure(figures, f"{name}_out_cm_v")
        if hold:
            out[f"{name}_split_v"] = split

        for kind in kinds:
            try:
                pm, ugf, gain = loops.margins(freqs, loops.LOOP_GAIN[kind](freqs, data, name + "_"))
            except BenchError as error:
                raise BenchError(f"{kind} loop, {name}: {error}") from None
            out[f"loop_gain_{kind}_{name}_db"] = gain
            out[f"ugf_{kind}_{name}_hz"] = ugf
            out[f"pm_{kind}_{name}_deg"] = pm
            found[kind][name] = pm

    for kind in loops.LOOPS:
        out[f"pm_{kind}_deg"] = weakest(found[kind])[1]
    return out


def vector_names():
    return tuple(name for case, _, _, kinds in CASES for name in loops.vectors(case + "_", kinds))


def run():
    header, netlist, folder = loops.signoff_files()

    subckts = loops.parse_netlist(netlist.read_text(), str(netlist))
    extra = loops.missing_cells(subckts, Path.cwd() / "cells", BENCH_CELLS)
    stage = extra.pop(CELL, None)
    if stage is not None:
        subckts = dict(subckts)
        subckts[CELL] = stage
    ports, probed, moved = probed_cell(subckts, str(netlist))

    cells = folder / "stage2_loops_cells.spice"
    cells.write_text(probed + "\n" + "\n".join("\n".join(cell.text) for cell in extra.values()) + "\n")
    nodes = [PORT_NETS.get(port, port) for port in ports]
    data = folder / "stage2_loops.txt"
    deck = folder / "stage2_loops.sp"
    names = vector_names()
    deck.write_text(DECK.format(header=header, netlist=netlist, cells=cells, cell=CELL,
                                stage2_nodes=" ".join(nodes), probes=loops.PROBES,
                                saves=loops.PROBE_SAVES, runs=case_runs(), readings=case_readings(),
                                data=data.name, vectors=" ".join(names)))
    if data.exists():
        data.unlink()

    figures = loops.simulate(deck, folder, "stage2_loops")
    freqs, vectors = loops.read_data(data, names)

    out = {
        "pair_devices": len(moved["sump"]) + len(moved["sumn"]),
        "cmfb_sink_devices": len(moved[loops.CMFB_NET]),
    }
    out.update(measure(freqs, vectors, figures))
    loops.print_figures(out)


def main():
    return loops.main("stage2_loops", run)


if __name__ == "__main__":
    sys.exit(main())
