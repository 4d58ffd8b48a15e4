#!/usr/bin/env python3
"""Channel model against the transistors: block runs, capacitor counts, model, short path run."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import loops
from loops import BenchError, Subckt, element, flatten, is_mos, parse_netlist

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# the level above the stages, whose wires load stage 2
TOP_CELL = "habchop"

# cells the bench places next to stage1
BENCH_CELLS = ("stage2", "chopper_in", "ota_fc", "cmfb", "bias", "bandgap", "vref", "phasegen", "sh_demod",
               "buf_miller", "trim_dac", "comp_pre", "strongarm")

# the block, switch and path decks
DECKS = Path(__file__).resolve().parent / "model"

# the calibration logic, whose counts set the demodulator's window
RTL = Path(__file__).resolve().parents[1] / "rtl" / "habchop_ctrl.sv"

# The pseudo-resistor midpoints float, so they are folded into their neighbours.
FLOATING = ("midp", "midn")

# summing node, its partner, input, output that feeds it back, switched feedback plate
STAGE_NETS = {
    "stage1": (("sump", "sumn", "mp", "mn", "outn", "outp", None),
               ("sumn", "sump", "mn", "mp", "outp", "outn", None)),
    "stage2": (("sump", "sumn", "inp", "inn", "outn", "outp", "platep"),
               ("sumn", "sump", "inn", "inp", "outp", "outn", "platen")),
}

# voltages from the output to the summing node at which the feedback switches' current is read
CHAIN_SWEEP = (-0.3, 0.3, 0.01)

# how far apart the OTA's outputs must reach in the split sweep of the switch deck
SPLIT_REACH_V = 0.5

# the kit's typical MIM area capacitance (F/um^2) and edge (um), for the OTA runs' loads
NOMINAL_MIM = (2.0e-15, 0.15)

# least MIM units between a summing node and each of its input and output
MIN_UNITS = 1

CHOP_HZ = 20e3
CLK_PERIOD = 1 / (16 * CHOP_HZ)

# frequencies read from the block sweeps
LOW_HZ = 1.0
GBW_HZ = 1e6
GATE_HZ = 1e7
HOLD_HZ = 1e4
OMEGA = 2 * math.pi * HOLD_HZ

# sane ranges of the parameters, (min, max)
SANE = {
    "mim_area_f_um2": (1.5e-15, 2.5e-15),
    "mim_edge_um": (0.0, 0.5),
    "ota_gain": (1e3, 1e6),
    "ota_gbw_hz": (1e6, 1e9),
    "ota_gate_f": (10e-15, 2e-12),
    "buffer_gain": (100, 1e8),
    "buffer_gbw_hz": (1e4, 1e9),
    "trim_transresistance_ohm": (30e3, 300e3),
    "dac_unit_a": (5e-9, 100e-9),
    "dac_unit_gm_s": (1e-8, 1e-5),
    "hold_c_f": (1e-12, 4e-12),
    "hold_bottom_f": (0.0, 50e-15),
    "hold_top_f": (0.0, 100e-15),
    "hold_xn_f": (0.0, 2e-12),
    "preamp_gain": (3, 100),
    "preamp_noise_v": (1e-6, 5e-3),
    "vcm_v": (0.4, 1.0),
    "vmid_v": (0.5, 1.2),
    "window_rc_s": (1e-6, 50e-6),
    "switch_v2_hz": (1e-19, 1e-16),
    "window_s": (1e-6, 25e-6),
    "stage1_load_f": (0.1e-12, 10e-12),
    "stage2_load_f": (0.1e-12, 10e-12),
}

# columns of the block deck's data file
BLOCK_VECTORS = ("ota1_out", "ota1_in", "ota1_iin", "ota2_out", "ota2_in", "ota2_iin", "mim1_i", "mim2_i",
                 "pre_out", "buf_out", "buf_in", "trim_out", "dac_ref", "hold_out_i", "hold_xn_i", "hold_xn_self",
                 "hold_xn_open", "win_i")


# The path deck's input is + in chopper periods 0 to 3 and - from period 4,
# and the windows track fully in the first two periods of each sign. A period
# holds what the other bank sampled in the period before, read from 20 to 45 us
# into the period, well after the bank swap. Each read bank then remembers only
# a tracked sample of its own sign.
SIGN_PERIOD = 4
TRACK_PERIODS = 2
HOLD_WINDOWS = (("hold_a_plus", 3), ("hold_b_plus", 4), ("hold_a_minus", 7), ("hold_b_minus", 8))
READ_FROM = 20e-6
READ_TO = 45e-6


# netlist reading

def mim_value(item, area, edge, source):
    """Capacitance of one MIM instance from its w and l."""
    size = {}
    for word in item.rest[1:]:
        key, _, value = word.partition("=")
        size[key] = value
    try:
        width = float(size["w"])
        length = float(size["l"])
    except (KeyError, ValueError):
        raise BenchError(f"{source}: {item.name} has no numeric w and l") from None
    if "m" in size or "mult" in size:
        raise BenchError(f"{source}: {item.name} carries a multiplier, which the count cannot take")
    return area * (width + edge) * (length + edge)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


def spice_number(text):
    """A SPICE value such as 2.1e-15, 0.5f or 1.2meg; None if it is not one."""
    match = SPICE_NUMBER.fullmatch(text.lower())
    if match is None:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def plain_value(item, source):
    value = spice_number(item.rest[0]) if item.rest else None
    if value is None:
        raise BenchError(f"{source}: {item.name} has no numeric value")
    if not value >= 0:
        raise BenchError(f"{source}: {item.name} has a negative value")
    return value


def capacitors(flat, area, edge, source):
    """Every capacitor as (net a, net b, admittance at the hold frequency, is a MIM unit)."""
    found = []
    for item in flat:
        if item.kind == "x" and item.model == MIM_MODEL:
            value, unit = mim_value(item, area, edge, source), True
        elif item.kind == "c":
            value, unit = plain_value(item, source), False
        else:
            continue
        found.append((item.nodes[0], item.nodes[1], 1j * OMEGA * value, unit))
    return found


def fold_floating(elements, floating):
    """Star-mesh transform of each floating net into admittances between its neighbours."""
    elements = [element for element in elements if element[0] != element[1]]
    for net in floating:
        star = {}
        rest = []
        for a, b, value, unit in elements:
            if a == net:
                star[b] = star.get(b, 0.0) + value
            elif b == net:
                star[a] = star.get(a, 0.0) + value
            else:
                rest.append((a, b, value, unit))
        total = sum(star.values())
        neighbours = sorted(star)
        for i, first in enumerate(neighbours):
            for second in neighbours[i + 1:]:
                rest.append((first, second, star[first] * star[second] / total, False))
        elements = rest
    return elements


def summing_node(elements, nets, source):
    """Capacitance seen by one summing node, sorted by what the far plate connects to,
    and the conductance across its feedback capacitor."""
    node, partner, into, cross_in, out, cross_out, plate = nets
    side = {"node": node, "cin_f": 0.0, "cin_units": 0, "cross_in_f": 0.0, "cf_f": 0.0, "cf_units": 0,
            "cross_f_f": 0.0, "partner_f": 0.0, "plate_f": 0.0, "plate_units": 0, "ground_f": 0.0,
            "cf_g_s": 0.0}
    for a, b, admittance, unit in elements:
        if node not in (a, b):
            continue
        far = b if a == node else a
        value = admittance.imag / OMEGA
        if far == into:
            side["cin_f"] += value
            side["cin_units"] += unit
        elif far == cross_in:
            side["cross_in_f"] += value
        elif far == out:
            side["cf_f"] += value
            side["cf_units"] += unit
            side["cf_g_s"] += admittance.real
        elif far == cross_out:
            side["cross_f_f"] += value
        elif far == partner:
            side["partner_f"] += value
        elif plate is not None and far == plate:
            side["plate_f"] += value
            side["plate_units"] += unit
        else:
            side["ground_f"] += value
    if side["cin_units"] < MIN_UNITS:
        raise BenchError(f"{source}: no MIM unit between {node} and {into}")
    if side["cf_units"] < MIN_UNITS:
        raise BenchError(f"{source}: no MIM unit between {node} and {out}")
    side["cf_g_s"] = max(side["cf_g_s"], 0.0)
    return side


# DC level of the nets that the switches on the summing nodes and the midpoints
# touch, with the resets released: the reset gates sit at vdd, everything else at vcm
NET_LEVEL = {"sump": "cm_copy", "sumn": "cm_copy", "outp": "cm_copy", "outn": "cm_copy",
             "midp": "cm_copy", "midn": "cm_copy", "platep": "cm_copy", "platen": "cm_copy",
             "rst_b": "vdd", "vdd": "vdd", "vss": "0", "0": "0"}
TERMINALS = ("d", "g", "s", "b")


def own_capacitors(subckts, cell, area, edge, source):
    """Capacitors placed in a cell itself, not in its children, as (net a, net b, farads)."""
    if cell not in subckts:
        raise BenchError(f"{source}: no subcircuit {cell}")
    found = []
    for number, words in subckts[cell].body:
        if words[0].startswith("."):
            continue
        item = element(words, source, number)
        if item.kind == "x" and item.model == MIM_MODEL:
            found.append((item.nodes[0], item.nodes[1], mim_value(item, area, edge, source)))
        elif item.kind == "c":
            found.append((item.nodes[0], item.nodes[1], plain_value(item, source)))
    return found


def output_load(subckts, top, cell, area, edge, source, top_source, loaded_by=None, private=(set(), ())):
    """Differential load on each output of a stage, the mean of its two sides.

    Each output carries its capacitors to fixed nets and twice those across
    both outputs, from the stage's own cell and from the wires of the level
    above. The feedback capacitors to the summing nodes and plates set the
    feedback factor instead, and the OTA and CMFB's own capacitors are part of
    the OTA's measured gain-bandwidth. loaded_by names the stage that the
    outputs drive, whose own capacitors on its inputs count whole, because
    their far plates sit on its summing nodes, which the loop holds still.
    private holds the nets and the net prefixes of the stage's own OTA and CMFB.
    An extracted stage is flat, so the CMFB's feed-forward capacitors to cmc
    appear in it, and they are left out because the OTA runs carry them.
    """
    private_nets, private_prefixes = private
    outputs = ("outp", "outn")
    feedback = {net for nets in STAGE_NETS[cell] for net in nets if net is not None} - set(outputs)
    ports = subckts[cell].ports if cell in subckts else None
    if ports is None or not set(outputs) <= set(ports):
        raise BenchError(f"{source}: {cell} has no ports outp and outn")
    instances = [element(words, top_source, number) for number, words in top.body
                 if not words[0].startswith(".") and words[0].startswith("x")]
    placed = [item for item in instances if item.model == cell]
    if len(placed) != 1:
        raise BenchError(f"{top_source}: expected one instance of {cell}, found {len(placed)}")
    wires = dict(zip(ports, placed[0].nodes))
    top_caps = [(a, b, plain_value(item, top_source)) for number, words in top.body
                if words[0].startswith("c")
                for item in [element(words, top_source, number)] for a, b in [item.nodes]]

    next_caps, next_ports = [], {}
    if loaded_by is not None:
        if loaded_by not in subckts:
            raise BenchError(f"{source}: no subcircuit {loaded_by}")
        driven = [item for item in instances if item.model == loaded_by]
        if len(driven) != 1:
            raise BenchError(f"{top_source}: expected one instance of {loaded_by}, found {len(driven)}")
        next_ports = dict(zip(driven[0].nodes, subckts[loaded_by].ports))
        if not {wires["outp"], wires["outn"]} <= set(next_ports):
            raise BenchError(f"{top_source}: {cell}'s outputs do not reach {loaded_by}")
        next_caps = own_capacitors(subckts, loaded_by, area, edge, source)

    def side(net_inside, net_outside, partner_inside, partner_outside):
        fixed = across = 0.0
        for a, b, value in next_caps:
            port, partner = next_ports[net_outside], next_ports[partner_outside]
            if port not in (a, b):
                continue
            far = b if a == port else a
            if far == partner:
                across += value
            elif far != port:
                fixed += value
        for a, b, value in own_capacitors(subckts, cell, area, edge, source):
            if net_inside not in (a, b):
                continue
            far = b if a == net_inside else a
            if far in private_nets or far.startswith(private_prefixes):
                continue
            if far == partner_inside:
                across += value
            elif far not in feedback and far != net_inside:
                fixed += value
        for a, b, value in top_caps:
            if net_outside not in (a, b):
                continue
            far = b if a == net_outside else a
            if far == partner_outside:
                across += value
            elif far != net_outside:
                fixed += value
        return fixed + 2 * across

    loads = [side("outp", wires["outp"], "outn", wires["outn"]), side("outn", wires["outn"], "outp", wires["outp"])]
    if not min(loads) > 0:
        raise BenchError(f"{source}: {cell} has no capacitance on its outputs")
    return sum(loads) / 2


# the sized cells of each stage, by the instance that places them
SIZED_CELLS = {"ota": "ota_fc", "cmfb": "cmfb"}

# the stages that stand behind each OTA run, and the cells that load their outputs
OTA_STAGES = ("stage1", "stage2")
NEXT_STAGE = {"stage1": "stage2", "stage2": None}


def defaults(cell, source):
    """The parameters of a sized cell and their default values."""
    found = {}
    for word in cell.params:
        key, _, value = word.partition("=")
        number = spice_number(value)
        if number is None:
            raise BenchError(f"{source}: {cell.name} has a default {word} that is not a number")
        found[key] = value
    return found


def instance_sizes(path, stage, cells):
    """Sizes of the OTA and CMFB on a stage's own instance lines, read from its cell file.

    Returns, for each sized cell, the parameters the instance sets (name to value
    as written). An instance that sets none takes the cell's defaults. A stage
    must place exactly one of each, with the cell's port count, and set only
    parameters that the cell declares, each to a plain number.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no cell file {path}")
    source = str(path)
    found = parse_netlist(path.read_text(), source)
    if stage not in found:
        raise BenchError(f"{source} does not define {stage}")
    sizes = {}
    for role, model in SIZED_CELLS.items():
        if model not in cells:
            raise BenchError(f"no subcircuit {model} to size {stage}'s {role}")
        declared = defaults(cells[model], source)
        placed = [(number, item) for number, words in found[stage].body if words[0].startswith("x")
                  for item in [element(words, source, number)] if item.model == model]
        if len(placed) != 1:
            raise BenchError(f"{source}: expected one instance of {model} in {stage}, found {len(placed)}")
        number, item = placed[0]
        if len(item.nodes) != len(cells[model].ports):
            raise BenchError(f"{source}:{number}: {item.name} has {len(item.nodes)} nodes, "
                             f"{model} has {len(cells[model].ports)} ports")
        chosen = {}
        for word in item.rest[1:]:
            key, _, value = word.partition("=")
            if key not in declared:
                raise BenchError(f"{source}:{number}: {item.name} sets {key}, which {model} does not take")
            if spice_number(value) is None or not spice_number(value) > 0:
                raise BenchError(f"{source}:{number}: {item.name} sets {key} to {value!r}, not a positive number")
            if key in chosen:
                raise BenchError(f"{source}:{number}: {item.name} sets {key} twice")
            chosen[key] = value
        sizes[role] = chosen

    # the CMFB's diode mirrors the OTA's own CMFB sinks one to one
    ota = dict(defaults(cells[SIZED_CELLS["ota"]], source), **sizes["ota"])
    cmfb = dict(defaults(cells[SIZED_CELLS["cmfb"]], source), **sizes["cmfb"])
    for mine, theirs in (("load_w", "cmsink_w"), ("load_l", "cmsink_l")):
        if mine in cmfb and theirs in ota and spice_number(cmfb[mine]) != spice_number(ota[theirs]):
            raise BenchError(f"{source}: {stage}'s CMFB has {mine}={cmfb[mine]} but its OTA "
                             f"{theirs}={ota[theirs]}, so the mirror is not one to one")
    return sizes


def private_nets(path, stage):
    """Nets that only a stage's OTA and CMFB touch, and the prefixes of their inner nets once flattened."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no cell file {path}")
    source = str(path)
    found = parse_netlist(path.read_text(), source)
    if stage not in found:
        raise BenchError(f"{source} does not define {stage}")
    inside, outside, names = set(), set(found[stage].ports), []
    for number, words in found[stage].body:
        if words[0].startswith("."):
            continue
        item = element(words, source, number)
        if item.kind == "x" and item.model in SIZED_CELLS.values():
            inside.update(item.nodes)
            names.append(item.name + "_")
        else:
            outside.update(item.nodes)
    return inside - outside, tuple(names)


def ota_lines(sizes, loads):
    """Deck lines of one OTA and CMFB for each stage, with the stage's sizes and load.

    The OTA of stage N runs between oinN_p/n and ooutN_p/n with its CMFB on ocmcN,
    biased from ib_otaN and ib_cmN, and cl_otaN is its load on each output.
    """
    lines = []
    for stage in OTA_STAGES:
        tag = stage[-1]
        ota = " ".join(f"{key}={value}" for key, value in sizes[stage]["ota"].items())
        cmfb = " ".join(f"{key}={value}" for key, value in sizes[stage]["cmfb"].items())
        lines += [f".param cl_ota{tag} = {loads[stage]:.6e}",
                  f"xota{tag} vdd 0 oin{tag}_p oin{tag}_n oout{tag}_p oout{tag}_n ocmc{tag} ib_ota{tag} "
                  f"{SIZED_CELLS['ota']} {ota}".rstrip(),
                  f"xocm{tag} vdd 0 oout{tag}_p oout{tag}_n vcm ocmc{tag} ib_cm{tag} "
                  f"{SIZED_CELLS['cmfb']} {cmfb}".rstrip()]
    return lines


def switches(flat, cell):
    """MOS devices with a drain or source on a summing node or a pseudo-resistor midpoint."""
    touched = {nets[0] for nets in STAGE_NETS[cell]} | set(FLOATING)
    return [item for item in flat
            if is_mos(item) and (item.nodes[0] in touched or item.nodes[2] in touched)]


def replicas(devices, summing, prefix, source):
    """Deck lines that copy each switch, its summing-node terminals driven, the others on DC sources.

    The driven terminal is the one on a summing node, or else the one on a midpoint.
    Returns the lines and, for each copy, its driven net and the (vector, expression,
    net) of every other terminal.
    """
    lines, probes = [], []
    for number, item in enumerate(devices):
        ends = (item.nodes[0], item.nodes[2])
        node = next((net for net in ends if net in summing), None) or next(net for net in ends if net in FLOATING)
        name = f"{prefix}{number}"
        lines.append(f"vr{name}_sum r{name}_sum cm_copy dc 0 ac 0")
        nodes, terminals = [], []
        for terminal, net in zip(TERMINALS, item.nodes[:4]):
            if net == node:
                nodes.append(f"r{name}_sum")
                continue
            if net not in NET_LEVEL:
                raise BenchError(f"{source}: {item.name} touches {net}, whose level the bench does not know")
            nodes.append(f"r{name}_{terminal}")
            lines.append(f"vr{name}_{terminal} r{name}_{terminal} {NET_LEVEL[net]} dc 0")
            terminals.append((f"rep_{name}_{terminal}", f"vr{name}_{terminal}#branch", net))
        lines.append(f"xr{name} {' '.join(nodes)} {' '.join(item.rest)}")
        probes.append((node, name, terminals))
    return lines, probes


def chain(devices, cell, prefix, source):
    """Deck lines of one side's feedback switches: summing node held, output on a source, midpoint free."""
    node, _, _, _, out, _, _ = STAGE_NETS[cell][0]
    rename = {node: f"{prefix}_sum", out: f"{prefix}_out"}
    rename.update({net: f"{prefix}_{net}" for net in FLOATING})
    lines = [f"v{prefix}_sum {prefix}_sum cm_copy dc 0", f"v{prefix}_out {prefix}_out cm_copy dc 0"]
    side = [item for item in devices
            if {item.nodes[0], item.nodes[2]} & {node, FLOATING[0]}]
    if not side:
        raise BenchError(f"{source}: {cell} has no switch on {node}")
    for number, item in enumerate(side):
        nodes = []
        for net in item.nodes[:4]:
            if net in rename:
                nodes.append(rename[net])
            elif net in NET_LEVEL:
                nodes.append(NET_LEVEL[net])
            else:
                raise BenchError(f"{source}: {item.name} touches {net}, whose level the bench does not know")
        lines.append(f"x{prefix}_{number} {' '.join(nodes)} {' '.join(item.rest)}")
    return lines


def chain_sweep(prefix, data):
    """Control lines that sweep the output of one chain and write the summing node's current."""
    low, high, step = CHAIN_SWEEP
    return [f"dc v{prefix}_out {low} {high} {step}", f"wrdata {data} v{prefix}_sum#branch"]


def opaque_sized_cells(subckts, source):
    """The subcircuits with parameters (the OTA and CMFB take their sizes so) as empty stubs.

    The counts here need neither cell's inside, because the OTA's gate
    capacitance is measured in the block deck. Each stub keeps its cell's
    parameters, so an instance that sizes it still flattens.
    A stub is allowed only where the cell has no capacitor and no drain or
    source on a port that a stage ties to a summing node or a midpoint.
    """
    stubbed, touched = dict(subckts), {}
    for name, cell in subckts.items():
        if not cell.params:
            continue
        ports = set()
        for number, words in cell.body:
            if words[0].startswith("."):
                continue
            item = element(words, source, number)
            if item.kind == "c" or (item.kind == "x" and item.model == MIM_MODEL):
                ports.update(item.nodes[:2])
            elif is_mos(item):
                ports.update((item.nodes[0], item.nodes[2]))
        touched[name] = ports & set(cell.ports)
        stubbed[name] = Subckt(name, cell.ports, cell.params, [], cell.text)
    for stage in STAGE_NETS:
        if stage not in subckts:
            continue
        watched = {nets[0] for nets in STAGE_NETS[stage]} | set(FLOATING)
        for number, words in subckts[stage].body:
            if words[0].startswith(".") or not words[0].startswith("x"):
                continue
            item = element(words, source, number)
            if item.model not in touched:
                continue
            for port, net in zip(subckts[item.model].ports, item.nodes):
                if net in watched and port in touched[item.model]:
                    raise BenchError(f"{source}: {item.name} in {stage} has a capacitor or a switch on {net}, "
                                     f"inside a cell with parameters")
    return stubbed


def stage_caps(subckts, cell, area, edge, source, switch_caps=()):
    """Both summing nodes of one stage, from its flattened netlist and its switches' capacitance."""
    flat = flatten(subckts, cell, source)
    caps = capacitors(flat, area, edge, source) + list(switch_caps)
    caps = fold_floating(caps, FLOATING)
    return [summing_node(caps, nets, source) for nets in STAGE_NETS[cell]]


def find_device(subckts, cell, source, gate, drain=None, exclude_drain=None):
    """Names and sizes of the MOS devices of a schematic cell with the given gate and drain nets."""
    if cell not in subckts:
        raise BenchError(f"{source}: no subcircuit {cell}")
    found = []
    for number, words in subckts[cell].body:
        if words[0].startswith("."):
            continue
        item = element(words, source, number)
        if not is_mos(item) or item.nodes[1] != gate:
            continue
        if drain is not None and drain not in (item.nodes[0], item.nodes[2]):
            continue
        if exclude_drain is not None and exclude_drain in (item.nodes[0], item.nodes[2]):
            continue
        sizes = dict(word.split("=", 1) for word in item.rest[1:] if "=" in word)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise BenchError(f"{source}: {item.name} in {cell} has no numeric w and l") from None
        found.append((item.name, item.model, width, length))
    if not found:
        where = f" and drain {drain}" if drain else ""
        raise BenchError(f"{source}: no transistor in {cell} has its gate on {gate}{where}")
    return found


def single(devices, what, source):
    if len(devices) != 1:
        raise BenchError(f"{source}: expected one {what}, found {len(devices)}")
    return devices[0]


# kit data

def kit_mismatch(header):
    """Threshold matching constants (V um) of the kit, read from the model files the header includes."""
    constants = {}
    pattern = re.compile(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)")
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include" and words[1].endswith("models_global.spice"):
            path = Path(words[1])
            if not path.is_file():
                raise BenchError(f"no kit file {path}")
            for name, value in pattern.findall(path.read_text()):
                constants[name] = float(value)
    if not constants:
        raise BenchError(f"{header}: no threshold matching constants found in the kit's global models")
    return constants


def matching(constants, model):
    if model not in constants:
        raise BenchError(f"the kit gives no threshold matching constant for {model}")
    return constants[model]


# data

def read_sweep(path, names):
    """Sweep values and real columns of a wrdata file of a DC sweep."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if len(header) != 1 + len(names) or header[1:] != list(names):
        raise BenchError(f"{path.name}: unexpected columns {rows[0]}")
    sweep, columns = [], [[] for _ in names]
    for number, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            raise BenchError(f"{path.name}:{number}: garbled row") from None
        if len(values) != 1 + len(names) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name}:{number}: garbled row")
        sweep.append(values[0])
        for column, value in zip(columns, values[1:]):
            column.append(value)
    if len(sweep) < 4:
        raise BenchError(f"{path.name}: only {len(sweep)} points")
    return sweep, columns


def read_real(path, name):
    """Frequency and one real column of a wrdata file."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    if rows[0].split() != ["frequency", name]:
        raise BenchError(f"{path.name}: unexpected columns {rows[0]}")
    freqs, values = [], []
    for number, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        try:
            freq, value = (float(word) for word in row.split())
        except ValueError:
            raise BenchError(f"{path.name}:{number}: garbled row") from None
        if not (math.isfinite(freq) and math.isfinite(value)):
            raise BenchError(f"{path.name}:{number}: not finite")
        freqs.append(freq)
        values.append(value)
    if len(freqs) < 10:
        raise BenchError(f"{path.name}: only {len(freqs)} frequencies")
    return freqs, values


def at(freqs, values, freq):
    """The value at the sweep point nearest to freq, which must lie within 2% of it."""
    k = min(range(len(freqs)), key=lambda index: abs(math.log(freqs[index] / freq)))
    if abs(freqs[k] / freq - 1) > 0.02:
        raise BenchError(f"the sweep has no point at {freq:g} Hz")
    return freqs[k], values[k]


def capacitance(freqs, currents, freq, drive=1.0):
    point, current = at(freqs, currents, freq)
    return abs(current.imag) / (2 * math.pi * point * drive)


def admittance(freqs, currents, freq):
    """Admittance from a driven terminal of 1 V to one held at DC, scaled to OMEGA.

    A gate held at a rail can read a slightly negative conductance (its leakage
    moves with the drain), so only a size beyond any switch of this design fails.
    """
    point, current = at(freqs, currents, freq)
    if abs(current) > 1e-6:
        raise BenchError(f"a switch copy reads an admittance of {abs(current):.3g} S at {point:g} Hz")
    return complex(current.real, OMEGA * current.imag / (2 * math.pi * point))


def sane(name, value):
    low, high = SANE[name]
    if not math.isfinite(value) or not low <= value <= high:
        raise BenchError(f"{name} = {value:.4g} is outside its sane range {low:g} to {high:g}")
    return value


def noise_fit(freqs, density):
    """White floor and 1/f corner of an input noise density in V/rtHz."""
    _, floor = at(freqs, density, 1e5)
    _, low = at(freqs, density, 100.0)
    white = floor ** 2
    corner = 100.0 * (low ** 2 - white) / white
    if not (white > 0 and corner > 0):
        raise BenchError("the OTA's noise shows no 1/f part at 100 Hz")
    return white, corner


# the bench

def cell_text(subckts, names):
    return "\n".join("\n".join(subckts[name].text) for name in names) + "\n"


def blocks(netlist, folder, subckts, extra, constants, stage_switches, otas):
    """Runs the block deck; returns the measured parameters and the switches' capacitors by stage."""
    source = str(netlist)
    everything = dict(subckts)
    everything.update(extra)

    # devices whose operating point the mismatch needs, found by their nets
    pair = single(find_device(everything, "buf_miller", source, "inp"), "buffer input device", source)
    load = single(find_device(everything, "buf_miller", source, "tr", drain="tl"), "buffer mirror device", source)
    tail = single(find_device(everything, "buf_miller", source, "nb", drain="s1"), "buffer tail", source)
    pre = single(find_device(everything, "comp_pre", source, "inp"), "preamplifier input device", source)
    latch = single(find_device(everything, "strongarm", source, "inp"), "latch input device", source)
    diodes = find_device(everything, "trim_dac", source, "iref", drain="iref")
    units = find_device(everything, "trim_dac", source, "iref", exclude_drain="iref")
    unit = units[0]
    if any((model, width, length) != unit[1:] for _, model, width, length in units):
        raise BenchError(f"{source}: the DAC's units are not all alike")

    gm_lines = []
    for label, (name, model, _, _) in (("buffer_load", load), ("buffer_tail", tail), ("buffer_pair", pair)):
        gm_lines.append(f"let {label}_gm = @m.xbuf.{name}.m{model}[gm]")
        gm_lines.append(f'echo "figure {label}_gm_s $&{label}_gm"')

    replica_lines, probes = [], {}
    for stage, devices in stage_switches.items():
        summing = {nets[0] for nets in STAGE_NETS[stage]}
        lines, probes[stage] = replicas(devices, summing, f"{stage[-1]}_", source)
        replica_lines += lines
    chain_lines, sweep_lines, chain_data = [], [], {}
    for stage, devices in stage_switches.items():
        prefix = f"c{stage[-1]}"
        chain_data[stage] = folder / f"model_{prefix}.txt"
        chain_lines += chain(devices, stage, prefix, source)
        sweep_lines += chain_sweep(prefix, chain_data[stage].name)
    split_data = folder / "model_split.txt"
    replica_on = [f"alter @vr{name}_sum[acmag]=1" for stage in probes for _, name, _ in probes[stage]]
    replica_reads = [(vector, expression) for stage in probes for _, _, terminals in probes[stage]
                     for vector, expression, _ in terminals]
    replica_names = tuple(vector for vector, _ in replica_reads)

    cells = folder / "model_blocks_cells.spice"
    cells.write_text(cell_text(extra, sorted(extra)))
    data = folder / "model_blocks.txt"
    replica_data = folder / "model_replicas.txt"
    noise_data = folder / "model_noise.txt"
    chopper_data = folder / "model_chopper_noise.txt"
    for path in (data, replica_data, noise_data, chopper_data, split_data, *chain_data.values()):
        if path.exists():
            path.unlink()

    reads = [f"let {vector} = ac1.{expression}" for vector, expression in replica_reads]
    reads.append(f"wrdata {replica_data.name} {' '.join(replica_names)}")
    figures = run_deck("blocks", folder, cells, {"parts": replica_lines, "op": gm_lines, "drive": replica_on,
                                                 "reads": reads, "otas": otas})
    run_deck("switches", folder, cells, {"parts": chain_lines, "sweeps": sweep_lines, "otas": otas})
    freqs, vectors = loops.read_data(data, BLOCK_VECTORS)
    replica_freqs, replica_vectors = loops.read_data(replica_data, replica_names)
    if replica_freqs != freqs:
        raise BenchError("the replica data and the block data have different sweeps")
    vectors.update(replica_vectors)
    noise_freqs, noise = read_real(noise_data, "inoise_spectrum")

    def ratio(top, bottom, freq):
        point, value = at(freqs, [t / b for t, b in zip(vectors[top], vectors[bottom])], freq)
        return abs(value), point

    out = {}

    # MIM area and edge from the two squares
    small = capacitance(freqs, vectors["mim1_i"], HOLD_HZ)
    large = capacitance(freqs, vectors["mim2_i"], HOLD_HZ)
    sides = deck_params("blocks")
    side1, side2 = sides["side1"], sides["side2"]
    root_area = (math.sqrt(large) - math.sqrt(small)) / (side2 - side1)
    out["mim_area_f_um2"] = sane("mim_area_f_um2", root_area ** 2)
    out["mim_edge_um"] = sane("mim_edge_um", math.sqrt(small) / root_area - side1)

    # each stage's OTA
    for stage in OTA_STAGES:
        tag = f"ota{stage[-1]}"
        gain, _ = ratio(f"{tag}_out", f"{tag}_in", LOW_HZ)
        out[f"{stage}_ota_gain"] = sane("ota_gain", gain)
        gain_high, point = ratio(f"{tag}_out", f"{tag}_in", GBW_HZ)
        out[f"{stage}_ota_gbw_hz"] = sane("ota_gbw_hz", gain_high * point)
        out[f"{stage}_ota_gate_f"] = sane("ota_gate_f", capacitance(freqs, vectors[f"{tag}_iin"], GATE_HZ, 0.5))
    white, corner = noise_fit(noise_freqs, noise)
    out["ota_white_v2_hz"] = white
    out["ota_corner_hz"] = corner
    out["ota_chop_v2_hz"] = at(noise_freqs, noise, CHOP_HZ)[1] ** 2

    # the chopper's switches, thermal only, read at the chopper frequency
    chopper_freqs, chopper = read_real(chopper_data, "inoise_spectrum")
    out["switch_v2_hz"] = sane("switch_v2_hz", at(chopper_freqs, chopper, CHOP_HZ)[1] ** 2)

    # buffer and DAC
    gain, _ = ratio("buf_out", "buf_in", LOW_HZ)
    out["buffer_gain"] = sane("buffer_gain", gain)
    gain_high, point = ratio("buf_out", "buf_in", 1e5)
    out["buffer_gbw_hz"] = sane("buffer_gbw_hz", gain_high * point)
    _, trim = at(freqs, vectors["trim_out"], LOW_HZ)
    out["trim_transresistance_ohm"] = sane("trim_transresistance_ohm", abs(trim))
    steered = abs(loops.figure(figures, "dac_tl_a")) + abs(loops.figure(figures, "dac_tr_a"))
    out["dac_unit_a"] = sane("dac_unit_a", steered / len(units))
    _, reference = at(freqs, vectors["dac_ref"], LOW_HZ)
    out["dac_unit_gm_s"] = sane("dac_unit_gm_s", 1 / (len(diodes) * abs(reference)))
    out["dac_units"] = len(units)

    # hold bank
    bank = capacitance(freqs, vectors["hold_xn_i"], HOLD_HZ)
    out_total = capacitance(freqs, vectors["hold_out_i"], HOLD_HZ)
    xn_closed = capacitance(freqs, vectors["hold_xn_self"], HOLD_HZ)
    xn_open = capacitance(freqs, vectors["hold_xn_open"], HOLD_HZ)
    out["hold_c_f"] = sane("hold_c_f", bank)
    out["hold_top_f"] = sane("hold_top_f", out_total - bank)
    out["hold_bottom_f"] = sane("hold_bottom_f", xn_closed - bank - xn_open)
    out["hold_xn_f"] = sane("hold_xn_f", xn_open)

    # window RC, from the series impedance of one sampling loop driven differentially
    _, current = at(freqs, vectors["win_i"], HOLD_HZ)
    if current == 0:
        raise BenchError("no current flows through the demodulator's sampling loop")
    impedance = -1 / current
    if not (impedance.real > 0 and impedance.imag < 0):
        raise BenchError(f"the sampling loop reads {impedance:.4g} Ohm, not a resistance in series with a capacitor")
    out["window_rc_s"] = sane("window_rc_s", impedance.real / (OMEGA * -impedance.imag))

    # comparator
    _, pre_out = at(freqs, vectors["pre_out"], 1e4)
    out["preamp_gain"] = sane("preamp_gain", abs(pre_out))
    output_noise = loops.figure(figures, "preamp_output_noise_v")
    out["preamp_noise_v"] = sane("preamp_noise_v", output_noise / out["preamp_gain"])

    # operating point
    out["vdd_v"] = loops.figure(figures, "vsupply")
    out["vcm_v"] = sane("vcm_v", loops.figure(figures, "vcm_v"))
    out["vmid_v"] = sane("vmid_v", loops.figure(figures, "vmid_v"))
    for label in ("buffer_load", "buffer_tail", "buffer_pair"):
        value = loops.figure(figures, f"{label}_gm_s")
        if not value > 0:
            raise BenchError(f"{label}_gm_s = {value:g} is not positive")
        out[f"{label}_gm_s"] = value

    # kit matching, sigma of one device's threshold
    def sigma_vt(device):
        _, model, width, length = device
        return matching(constants, model) / math.sqrt(width * length)

    out["sigma_vt_buffer_pair_v"] = sigma_vt(pair)
    out["sigma_vt_buffer_load_v"] = sigma_vt(load)
    out["sigma_vt_buffer_tail_v"] = sigma_vt(tail)
    out["sigma_vt_preamp_v"] = sigma_vt(pre)
    out["sigma_vt_latch_v"] = sigma_vt(latch)
    out["sigma_vt_dac_unit_v"] = sigma_vt(unit)

    switch_caps = {stage: [(node, net, admittance(freqs, vectors[vector], HOLD_HZ), False)
                           for node, _, terminals in probes[stage] for vector, _, net in terminals]
                   for stage in probes}

    # current from the output into the summing node's source
    for stage, path in chain_data.items():
        volts, columns = read_sweep(path, (f"vc{stage[-1]}_sum#branch",))
        rows = [(value, amp) for value, amp in zip(volts, columns[0]) if abs(value) > 1e-9]
        if any(amp * value <= 0 for value, amp in rows):
            raise BenchError(f"{stage}: the feedback switches carry current against the voltage across them")
        out[f"{stage}_chain_v"] = [value for value, _ in rows]
        out[f"{stage}_chain_a"] = [amp for _, amp in rows]

    names = tuple(f"split{stage[-1]}_{end}" for stage in OTA_STAGES for end in ("out", "in"))
    _, columns = read_sweep(split_data, names)
    for number, stage in enumerate(OTA_STAGES):
        split_out, split_in = columns[2 * number], columns[2 * number + 1]
        if max(split_out) < SPLIT_REACH_V - 0.02 or min(split_out) > -SPLIT_REACH_V + 0.02:
            raise BenchError(f"{stage}'s OTA outputs reach only {min(split_out):.3g} to "
                             f"{max(split_out):.3g} V apart")
        out[f"{stage}_ota_split_out_v"] = split_out
        out[f"{stage}_ota_split_in_v"] = split_in
    return out, switch_caps


def stimulus(timing):
    """Deck lines of the input's sign and of the logic signals on the logic's counts."""
    flip = f"tstart + {16 * SIGN_PERIOD}*tclk"
    track_end = f"{16 * TRACK_PERIODS}*tclk"
    return [
        f"vsig det_s inn pwl(0 {{vsig}} {{{flip}}} {{vsig}} {{{flip} + 1u}} {{-vsig}})",
        f"vchop chop_s 0 pulse(0 {{vdd}} {{tstart + {timing['chop']}*tclk}} 150p 150p {{8*tclk - 150e-12}} {{16*tclk}})",
        f"vsa sa_s 0 pulse(0 {{vdd}} {{tstart + {timing['sa']}*tclk}} 150p 150p "
        f"{{{timing['width']}*tclk - 150e-12}} {{16*tclk}})",
        f"vsb sb_s 0 pulse(0 {{vdd}} {{tstart + {timing['sb']}*tclk}} 150p 150p "
        f"{{{timing['width']}*tclk - 150e-12}} {{16*tclk}})",
        f"vbank bank_s 0 pulse(0 {{vdd}} {{tstart + {timing['bank']}*tclk}} 150p 150p {{16*tclk - 150e-12}} {{32*tclk}})",
        f"vtrack track_s 0 pwl(0 {{vdd}} {{tstart + {track_end}}} {{vdd}} {{tstart + {track_end} + 150p}} 0 "
        f"{{{flip}}} 0 {{{flip} + 150p}} {{vdd}} {{{flip} + {track_end}}} {{vdd}} {{{flip} + {track_end} + 150p}} 0)",
    ]


def path_run(folder, extra, timing):
    """Runs the short chopped transient; returns the hold readings in volts."""
    params = deck_params("path")
    period = 1 / CHOP_HZ
    start = params["tstart"]
    if start + HOLD_WINDOWS[-1][1] * period + READ_TO > params["tstop"] + 1e-12:
        raise BenchError("the path deck stops before its last read")
    reads = []
    for name, number in HOLD_WINDOWS:
        begin = start + number * period + READ_FROM
        stop = start + number * period + READ_TO
        reads.append(f"meas tran {name} avg dout from={begin:.6e} to={stop:.6e}")
        reads.append(f'echo "figure {name} $&{name}"')
    cells = folder / "model_path_cells.spice"
    cells.write_text(cell_text(extra, sorted(extra)))
    figures = run_deck("path", folder, cells, {"reads": reads, "stimulus": stimulus(timing)})
    return {name: loops.figure(figures, name) for name, _ in HOLD_WINDOWS}


# decks

def deck_params(name):
    """The plain numeric .param lines of a deck under benches/model."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if match and spice_number(match.group(2)) is not None:
            found[match.group(1)] = spice_number(match.group(2))
    return found


def run_deck(name, folder, cells, parts):
    """Runs benches/model/NAME.sp in the run folder, with its generated parts as include files.

    Each part is a list of lines, reached by the deck as $MODEL_<PART>; the cells
    that the supplied netlist lacks are $MODEL_CELLS.
    """
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise BenchError(f"no deck {deck}")
    env = {"MODEL_CELLS": str(cells.resolve())}
    for part, lines in parts.items():
        path = folder / f"model_{name}_{part}.spice"
        path.write_text("\n".join(lines) + "\n")
        env[f"MODEL_{part.upper()}"] = str(path.resolve())
    return loops.simulate(deck, folder, f"model_{name}", env)


WINDOW_COUNTS = ("SA_FIRST", "SA_LAST", "SB_FIRST", "SB_LAST")


def logic_counts(text, source, names):
    """Counts of the logic, by their localparam names."""
    counts = {}
    for name in names:
        match = re.search(rf"localparam\s+logic\s*\[3:0\]\s*{name}\s*=\s*4'd(\d+)\s*;", text)
        if match is None:
            raise BenchError(f"{source}: no count {name}")
        counts[name] = int(match.group(1))
    return counts


def logic_window(text, source):
    """Sample window in clk periods from the logic's SA and SB counts, which must agree."""
    counts = logic_counts(text, source, WINDOW_COUNTS)
    sa = counts["SA_LAST"] - counts["SA_FIRST"] + 1
    sb = counts["SB_LAST"] - counts["SB_FIRST"] + 1
    if sa != sb or sa < 1:
        raise BenchError(f"{source}: the sa and sb windows span {sa} and {sb} clk periods")
    return sa


# the chopper phase register: its clk edge, and the count bit it takes
CHOP_REGISTER = re.compile(r"always_ff\s*@\(\s*(posedge|negedge)\s+clk\b[^)]*\)\s*begin"
                           r"(?:(?!always_ff).)*?\bchop\s*<=\s*~\s*(count|count_next)\[3\]\s*;", re.S)


def logic_timing(text, source):
    """Window and bank times in clk periods from count 0's rising edge, and the chopper edge.

    The bench knows two forms of the chopper register, both flipping in
    counts 0 and 8: chop <= ~count_next[3] on the rising edge, which flips as
    the count enters them, and chop <= ~count[3] on the falling edge, half a
    clk period into them. Each window must lie inside its half period, sb
    half a chopper period after sa.
    """
    counts = logic_counts(text, source, WINDOW_COUNTS + ("BANK_COUNT",))
    width = logic_window(text, source)
    register = CHOP_REGISTER.search(text)
    if register is None:
        raise BenchError(f"{source}: no chopper register of the form chop <= ~count[3] on a clk edge")
    forms = {("posedge", "count_next"): 0.0, ("negedge", "count"): 0.5}
    if register.groups() not in forms:
        raise BenchError(f"{source}: chop <= ~{register.group(2)}[3] on the {register.group(1)} of clk "
                         f"does not flip as the count enters 0 and 8")
    edge = forms[register.groups()]
    if counts["SB_FIRST"] - counts["SA_FIRST"] != 8:
        raise BenchError(f"{source}: sb opens {counts['SB_FIRST'] - counts['SA_FIRST']} clk periods after sa, not 8")
    opening = counts["SA_FIRST"] - edge
    if opening <= 0 or opening + width > 8:
        raise BenchError(f"{source}: the sa window at counts {counts['SA_FIRST']} to {counts['SA_LAST']} "
                         f"crosses a chopper edge")
    if any(first <= counts["BANK_COUNT"] < first + width for first in (counts["SA_FIRST"], counts["SB_FIRST"])):
        raise BenchError(f"{source}: the bank swaps at count {counts['BANK_COUNT']}, inside a window")
    return {"chop": edge, "sa": counts["SA_FIRST"], "sb": counts["SB_FIRST"], "width": width,
            "bank": counts["BANK_COUNT"], "open": opening}


def run_model(parameters):
    """Runs the model on the parameter file; returns its printed figures."""
    script = Path(__file__).resolve().parents[1] / "model" / "habchop_model.py"
    result = subprocess.run([sys.executable, str(script), str(parameters)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model refused {parameters}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "model_gain_db" not in figures:
        raise BenchError("the model printed no model_gain_db")
    return figures


def transistor_gain(holds, vsig):
    """Gain from all four holds, and the two banks' gains apart, in dB."""
    plus = holds["hold_a_plus"] + holds["hold_b_plus"]
    minus = holds["hold_a_minus"] + holds["hold_b_minus"]
    gains = ((plus - minus) / (4 * vsig),
             (holds["hold_a_plus"] - holds["hold_a_minus"]) / (2 * vsig),
             (holds["hold_b_plus"] - holds["hold_b_minus"]) / (2 * vsig))
    for gain in gains:
        if not gain > 0:
            raise BenchError(f"the path run gives a gain of {gain:.4g}, so the path is broken or inverted")
    return tuple(20 * math.log10(gain) for gain in gains)


def parameters(header, netlist, folder):
    """Reads the netlists and runs the block deck; returns the parameter dictionary and the bench cells."""
    source = str(netlist)
    subckts = parse_netlist(netlist.read_text(), source)
    if "stage1" not in subckts:
        raise BenchError(f"{source}: no subcircuit stage1")
    # stage 2 comes from its own file, which the netlist does not carry
    extra = loops.missing_cells(subckts, Path.cwd() / "cells", BENCH_CELLS)
    everything = dict(subckts)
    everything.update(extra)
    everything = opaque_sized_cells(everything, source)
    constants = kit_mismatch(header)
    stage_switches = {cell: switches(flatten(everything, cell, source), cell) for cell in STAGE_NETS}

    # each stage's OTA and CMFB sizes, from its own instance lines
    sized = dict(subckts)
    sized.update(extra)
    sizes = {stage: instance_sizes(Path.cwd() / "cells" / f"{stage}.spice", stage, sized) for stage in OTA_STAGES}

    # each stage's load: its own output capacitors, the wires above, and the next stage's input
    top_path = Path.cwd() / "cells" / f"{TOP_CELL}.spice"
    if not top_path.is_file():
        raise BenchError(f"no top cell {top_path}")
    top = parse_netlist(top_path.read_text(), str(top_path))
    if TOP_CELL not in top:
        raise BenchError(f"{top_path} does not define {TOP_CELL}")

    private = {stage: private_nets(Path.cwd() / "cells" / f"{stage}.spice", stage) for stage in OTA_STAGES}

    def loads(area, edge):
        return {stage: sane(f"{stage}_load_f", output_load(everything, top[TOP_CELL], stage, area, edge, source,
                                                           str(top_path), NEXT_STAGE[stage], private[stage]))
                for stage in OTA_STAGES}

    # The block runs take the MIM capacitance that they measure themselves, so the
    # OTAs are loaded at the kit's typical value and the model scales each
    # gain-bandwidth to the stage's load at the corner.
    deck_loads = loads(*NOMINAL_MIM)
    otas = ota_lines(sizes, deck_loads)

    measured, switch_caps = blocks(netlist, folder, subckts, extra, constants, stage_switches, otas)
    if not RTL.is_file():
        raise BenchError(f"no logic source {RTL}")
    timing = logic_timing(RTL.read_text(), str(RTL))
    window = sane("window_s", timing["width"] * CLK_PERIOD)
    bits = math.log2(measured["dac_units"])
    if bits != int(bits):
        raise BenchError(f"the DAC has {measured['dac_units']} units, not a power of two")
    bits = int(bits)
    area, edge = measured["mim_area_f_um2"], measured["mim_edge_um"]
    stage_loads = loads(area, edge)

    def stage_table(stage):
        return {"sides": stage_caps(everything, stage, area, edge, source, switch_caps[stage]),
                "ota_gain": measured[f"{stage}_ota_gain"], "ota_gbw_hz": measured[f"{stage}_ota_gbw_hz"],
                "ota_load_f": deck_loads[stage], "load_f": stage_loads[stage],
                "gate_f": measured[f"{stage}_ota_gate_f"], "plates_in_loop": False,
                "switch_volts": measured[f"{stage}_chain_v"], "switch_amps": measured[f"{stage}_chain_a"],
                "ota_out_v": measured[f"{stage}_ota_split_out_v"], "ota_in_v": measured[f"{stage}_ota_split_in_v"],
                "ota_sizes": sizes[stage]}

    temp = os.environ.get("SIGNOFF_TEMP")
    corner = {"name": os.environ.get("SIGNOFF_CORNER", ""), "vdd_v": measured["vdd_v"],
              "temp_c": float(temp) if temp else None}
    params = {
        "corner": corner,
        "chopper": {"frequency_hz": CHOP_HZ, "clock_hz": 1 / CLK_PERIOD, "input_v": deck_params("path")["vsig"]},
        "stage1": stage_table("stage1"),
        "stage2": stage_table("stage2"),
        "hold": {"bank_f": measured["hold_c_f"], "bottom_f": measured["hold_bottom_f"],
                 "top_f": measured["hold_top_f"], "xn_f": measured["hold_xn_f"],
                 "load_f": 10.03e-12, "vcm_v": measured["vcm_v"], "ref_v": measured["vmid_v"]},
        "buffer": {"gain": measured["buffer_gain"], "gbw_hz": measured["buffer_gbw_hz"],
                   "trim_transresistance_ohm": measured["trim_transresistance_ohm"],
                   "load_gm_s": measured["buffer_load_gm_s"], "tail_gm_s": measured["buffer_tail_gm_s"]},
        "trim": {"bits": bits, "unit_a": measured["dac_unit_a"], "units": measured["dac_units"],
                 "unit_gm_s": measured["dac_unit_gm_s"]},
        "demod": {"window_s": window, "open_s": timing["open"] * CLK_PERIOD, "tau_s": measured["window_rc_s"]},
        "logic": timing,
        "comparator": {"preamp_gain": measured["preamp_gain"], "preamp_noise_v": measured["preamp_noise_v"]},
        "noise": {"ota_white_v2_hz": measured["ota_white_v2_hz"], "ota_corner_hz": measured["ota_corner_hz"],
                  "ota_chop_v2_hz": measured["ota_chop_v2_hz"], "switch_v2_hz": measured["switch_v2_hz"]},
        "mismatch": {name[len("sigma_vt_"):]: value for name, value in measured.items()
                     if name.startswith("sigma_vt_")},
        "mim": {"area_f_um2": area, "edge_um": edge},
    }
    return params, extra


def fewest(sides, key):
    """The smaller unit count of a stage's two summing nodes."""
    return min(side[key] for side in sides)


def run():
    header, netlist, folder = loops.signoff_files()
    params, extra = parameters(header, netlist, folder)
    parameter_file = folder / "model_parameters.json"
    try:
        parameter_file.write_text(json.dumps(params, indent=1, allow_nan=False) + "\n")
    except ValueError:
        raise BenchError("a parameter is not finite, so no parameter file is written") from None

    model = run_model(parameter_file)
    holds = path_run(folder, extra, params["logic"])
    gain_db, bank_a_db, bank_b_db = transistor_gain(holds, params["chopper"]["input_v"])

    out = {
        "gain_error_db": abs(model["model_gain_db"] - gain_db),
        "model_gain_db": model["model_gain_db"],
        "transistor_gain_db": gain_db,
        "transistor_bank_a_db": bank_a_db,
        "transistor_bank_b_db": bank_b_db,
        "transistor_offset_uv": 1e6 * sum(holds.values()) / 4 / 10 ** (gain_db / 20),
        "cin1_units": fewest(params["stage1"]["sides"], "cin_units"),
        "cf1_units": fewest(params["stage1"]["sides"], "cf_units"),
        "cin2_units": fewest(params["stage2"]["sides"], "cin_units"),
        "cf2_units": fewest(params["stage2"]["sides"], "cf_units"),
    }
    out["window_us"] = 1e6 * params["demod"]["window_s"]
    out["window_open_us"] = 1e6 * params["demod"]["open_s"]
    out["window_rc_us"] = 1e6 * params["demod"]["tau_s"]
    out["stage1_load_pf"] = 1e12 * params["stage1"]["load_f"]
    out["stage2_load_pf"] = 1e12 * params["stage2"]["load_f"]
    for name in ("stage1_gain_db", "stage2_gain_db", "hold_gain_db", "trim_step_uv", "trim_span_uv",
                 "offset_sigma_uv", "comparator_offset_sigma_uv", "decision_noise_uv", "ripple_mv",
                 "corner_hz", "noise_nv_rthz", "white_nv_rthz", "switch_nv_rthz", "held_noise_ratio",
                 "held_density_nv_rthz",
                 "hold_beta", "step_periods", "injection_offset_uv", "held_noise_ratio_g40",
                 "flicker_20k_nv_rthz", "flicker_weight", "flicker_weight_plain", "delivered_nv",
                 "stage2_bandwidth_khz"):
        if name not in model:
            raise BenchError(f"the model printed no {name}")
        out[name] = model[name]
    loops.print_figures(out)


def main():
    return loops.main("model", run)


if __name__ == "__main__":
    sys.exit(main())
