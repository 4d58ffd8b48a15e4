"""Loop-gain probes for the amplifier stages: netlist splice, Tian's formula and margins."""

import ast
import cmath
import math
import operator
import os
import re
import subprocess
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
MOS_MODEL = re.compile(r"(^|_)[np]fet(_|$)")

# nets opened by the probes, and the new nets that take the moved gates
PAIR_NETS = ("sump", "sumn")
CMFB_NET = "cmc"
GATE_NET = {"sump": "sump_gate", "sumn": "sumn_gate", "cmc": "cmc_gate"}
PROBED_NETS = PAIR_NETS + (CMFB_NET,)

# A drawn pair may be split into fingers or a common-centroid array, but
# more devices than this on one net means the netlist is not what we think.
PAIR_LIMIT = 64
SINK_LIMIT = 16

SWEEP = "dec 40 10 1g"


class BenchError(Exception):
    pass


class Subckt:
    def __init__(self, name, ports, params, body, text):
        self.name = name
        self.ports = ports
        self.params = params
        self.body = body
        self.text = text


class Element:
    def __init__(self, name, nodes, rest):
        self.name = name
        self.nodes = nodes
        self.rest = rest

    @property
    def kind(self):
        return self.name[0]

    @property
    def model(self):
        return self.rest[0] if self.rest else ""

    def line(self):
        return " ".join([self.name] + self.nodes + self.rest)


# netlist reading

TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|=|[^\s=]+")


def tokens(line):
    raw = TOKEN.findall(line)
    merged = []
    k = 0
    while k < len(raw):
        if raw[k] == "=":
            if not merged or k + 1 >= len(raw):
                raise BenchError(f"dangling '=' in: {line}")
            merged[-1] = merged[-1] + "=" + raw[k + 1]
            k += 2
        else:
            merged.append(raw[k])
            k += 1
    return merged


def logical_lines(text, source):
    """Joins continuations and drops comments; returns (line number, text) pairs."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[$;]|^[$;]", stripped)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def parse_netlist(text, source="netlist"):
    """Subcircuits of a SPICE netlist by lower-case name."""
    subckts = {}
    current = None
    for number, line in logical_lines(text, source):
        words = tokens(line.lower())
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise BenchError(f"{source}:{number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise BenchError(f"{source}:{number}: .subckt with no name")
            ports = []
            params = []
            for word in words[2:]:
                if word == "params:":
                    continue
                (params if "=" in word else ports).append(word)
            current = Subckt(words[1], ports, params, [], [])
            current.text.append(line)
        elif head == ".ends":
            if current is None:
                raise BenchError(f"{source}:{number}: .ends with no .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise BenchError(f"{source}:{number}: .ends {words[1]} closes {current.name}")
            current.text.append(line)
            if current.name in subckts:
                raise BenchError(f"{source}: {current.name} is defined twice")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.text.append(line)
            current.body.append((number, words))
    if current is not None:
        raise BenchError(f"{source}: {current.name} has no .ends")
    return subckts


def element(words, source, number):
    name = words[0]
    kind = name[0]
    plain = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if kind == "x":
        if len(plain) < 2:
            raise BenchError(f"{source}:{number}: {name} has no nodes or no subcircuit")
        return Element(name, plain[:-1], [plain[-1]] + params)
    if kind == "m":
        if len(plain) < 5:
            raise BenchError(f"{source}:{number}: {name} needs four nodes and a model")
        return Element(name, plain[:4], plain[4:] + params)
    if kind in "crld":
        if len(plain) < 3:
            raise BenchError(f"{source}:{number}: {name} needs two nodes and a value or model")
        return Element(name, plain[:2], plain[2:] + params)
    raise BenchError(f"{source}:{number}: {name}: element type '{kind}' is not expected in a cell netlist")


# flattening

BRACED = re.compile(r"\{([^}]*)\}")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, values, source):
    """Value of an arithmetic expression over a cell's parameters."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in values:
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise BenchError(f"{source}: cannot evaluate {{{expression}}}")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise BenchError(f"{source}: cannot evaluate {{{expression}}}") from None
    return walk(tree)


def written_out(word, values, source):
    """A word with each braced expression replaced by its value."""
    return BRACED.sub(lambda found: f"{evaluate(found.group(1), values, source):.6g}", word)


def parameter_values(words, values, source):
    """Parameter words name=value as numbers, values in braces taken over the given parameters."""
    out = {}
    for word in words:
        name, _, value = word.partition("=")
        try:
            out[name] = float(written_out(value, values, source))
        except ValueError:
            raise BenchError(f"{source}: parameter {word} is not a number") from None
    return out


def flatten(subckts, top, source="netlist"):
    """Elements of one subcircuit, its own subcircuits expanded; inner net n of x1 becomes x1_n.
    Instance parameters are carried, so every size comes out as a number."""
    if top not in subckts:
        raise BenchError(f"{source}: no subcircuit {top}")
    flat = []

    def expand(cell, nets, prefix, stack, values):
        if cell.name in stack:
            raise BenchError(f"{source}: {cell.name} instantiates itself")

        def net(node):
            if node in nets:
                return nets[node]
            if node in ("0", "gnd"):
                return "0"
            return prefix + node

        for number, words in cell.body:
            if words[0].startswith("."):
                raise BenchError(f"{source}:{number}: {words[0]} inside {cell.name} is not supported")
            item = element(words, source, number)
            nodes = [net(node) for node in item.nodes]
            path = prefix + item.name
            if item.kind == "x" and item.model in subckts:
                child = subckts[item.model]
                if len(item.nodes) != len(child.ports):
                    raise BenchError(f"{source}:{number}: {item.name} has {len(item.nodes)} nodes, "
                                     f"{child.name} has {len(child.ports)} ports")
                inner = parameter_values(child.params, {}, source)
                given = parameter_values(item.rest[1:], values, source)
                unknown = sorted(set(given) - set(inner))
                if unknown:
                    raise BenchError(f"{source}:{number}: {item.name} sets {' '.join(unknown)}, "
                                     f"which {child.name} does not take")
                inner.update(given)
                expand(child, dict(zip(child.ports, nodes)), path + "_", stack + [cell.name], inner)
                continue
            item.rest = [written_out(word, values, source) for word in item.rest]
            if item.kind == "x" and not item.model.startswith(KIT_PREFIX):
                raise BenchError(f"{source}:{number}: {item.name} instantiates {item.model}, "
                                 f"which is neither in the netlist nor a device of the kit")
            name = item.name if not prefix else item.kind + path
            flat.append(Element(name, nodes, item.rest))

    cell = subckts[top]
    expand(cell, {port: port for port in cell.ports}, "", [], parameter_values(cell.params, {}, source))
    names = [item.name for item in flat]
    if len(set(names)) != len(names):
        raise BenchError(f"{source}: flattening {top} gives two elements of one name")
    return flat


def is_mos(item):
    if item.kind == "m":
        return True
    return item.kind == "x" and MOS_MODEL.search(item.model) is not None


# splice

def splice(flat, ports, cell, source="netlist"):
    """Moves the probed gates to their new nets; returns the moved names by net."""
    nets = set(ports)
    for item in flat:
        nets.update(item.nodes)
    for net in PROBED_NETS:
        if net not in nets:
            raise BenchError(f"{source}: {cell} has no net {net}")
        if net in ports:
            raise BenchError(f"{source}: {net} is a port of {cell}, so the probe cannot open it")
        if GATE_NET[net] in nets:
            raise BenchError(f"{source}: {cell} already has a net {GATE_NET[net]}")

    moved = {net: [] for net in PROBED_NETS}
    diodes = []
    for item in flat:
        if not is_mos(item):
            continue
        drain, gate, source_node = item.nodes[0], item.nodes[1], item.nodes[2]
        if gate in PAIR_NETS:
            moved[gate].append(item.name)
            item.nodes[1] = GATE_NET[gate]
        elif gate == CMFB_NET:
            # extraction may write a diode's channel either way round
            if CMFB_NET in (drain, source_node):
                diodes.append(item.name)
            else:
                moved[CMFB_NET].append(item.name)
                item.nodes[1] = GATE_NET[CMFB_NET]

    for net in PAIR_NETS:
        count = len(moved[net])
        if count == 0:
            raise BenchError(f"{source}: no transistor has its gate on {net}")
        if count > PAIR_LIMIT:
            raise BenchError(f"{source}: {count} transistors have their gates on {net}, "
                             f"more than the {PAIR_LIMIT} expected of the input pair")
    count = len(moved[CMFB_NET])
    if count == 0:
        raise BenchError(f"{source}: no transistor but the CMFB diode has its gate on {CMFB_NET}")
    if count > SINK_LIMIT:
        raise BenchError(f"{source}: {count} transistors have their gates on {CMFB_NET}, "
                         f"more than the {SINK_LIMIT} expected of the CMFB sinks")
    if not diodes:
        raise BenchError(f"{source}: no diode-connected transistor drives {CMFB_NET}")
    return moved


def check_ports(cell, known, source="netlist"):
    unknown = [port for port in cell.ports if port not in known]
    if unknown:
        raise BenchError(f"{source}: {cell.name} has ports the bench does not know: {' '.join(unknown)}")
    missing = [port for port in known if port not in cell.ports]
    if missing:
        raise BenchError(f"{source}: {cell.name} lacks ports {' '.join(missing)}")


def probed_cell(subckts, name, known_ports, source="netlist"):
    """The named subcircuit, flat, with its probed nets brought out as ports."""
    cell = subckts.get(name)
    if cell is None:
        raise BenchError(f"{source}: no subcircuit {name}")
    check_ports(cell, known_ports, source)

    flat = flatten(subckts, name, source)
    moved = splice(flat, cell.ports, name, source)
    inner = list(PROBED_NETS)
    ports = cell.ports + inner + [GATE_NET[net] for net in inner]
    lines = [f".subckt {name}_probed {' '.join(ports)}"]
    lines += [item.line() for item in flat]
    lines.append(f".ends {name}_probed")
    return ports, "\n".join(lines) + "\n", moved


def missing_cells(subckts, cells_dir, names):
    """Subcircuits the bench needs that the netlist lacks, read from the cell files."""
    extra = {}
    wanted = list(names)
    while wanted:
        name = wanted.pop()
        if name in subckts or name in extra or name.startswith(KIT_PREFIX):
            continue
        path = cells_dir / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"subcircuit {name} is neither in the netlist nor in {path}")
        found = parse_netlist(path.read_text(), str(path))
        if name not in found:
            raise BenchError(f"{path} does not define {name}")
        extra[name] = found[name]
        for number, words in found[name].body:
            if words[0].startswith("x"):
                wanted.append(element(words, str(path), number).model)
    return extra


# loop gain arithmetic

def tian(v1, i1, v2, i2):
    """Loop gain from a voltage injection (v1, i1) and a current injection (v2, i2).

    v is the driven-side node voltage and i the current through the probe's
    voltage source towards the moved gates, both per unit of injection.
    """
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def differential(vp, vn, ip, i_n):
    """Differential voltage and current of a balanced pair of probe readings."""
    return vp - vn, (ip - i_n) / 2


def unwrap(phases):
    out = []
    for phase in phases:
        if out:
            while phase - out[-1] > 180:
                phase -= 360
            while phase - out[-1] < -180:
                phase += 360
        out.append(phase)
    return out


def crossings(freqs, loop):
    """(frequency, phase margin) at every fall of |T| through 1."""
    mags = [abs(value) for value in loop]
    if min(mags) <= 0:
        raise BenchError("loop gain is zero at some frequency")
    phases = unwrap([math.degrees(cmath.phase(value)) for value in loop])
    found = []
    for k in range(1, len(freqs)):
        if mags[k - 1] >= 1 > mags[k]:
            db0 = 20 * math.log10(mags[k - 1])
            db1 = 20 * math.log10(mags[k])
            share = db0 / (db0 - db1)
            log_f = math.log10(freqs[k - 1]) + share * (math.log10(freqs[k]) - math.log10(freqs[k - 1]))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            found.append((10 ** log_f, 180 + phase))
    return found


def worst(found):
    """The crossing of least phase margin."""
    if not found:
        raise BenchError("the loop gain never falls through unity")
    return min(found, key=lambda crossing: crossing[1])


def margins(freqs, loop):
    """Phase margin, unity-gain frequency and low-frequency loop gain in dB."""
    if abs(loop[0]) < 1:
        raise BenchError(f"loop gain is below unity at {freqs[0]:g} Hz")

    # the phase is unwrapped from the first point, which must be negative feedback
    start = math.degrees(cmath.phase(loop[0]))
    if abs(start) >= 90:
        raise BenchError(f"loop gain has a phase of {start:.0f} deg at {freqs[0]:g} Hz, "
                         f"so the loop is not negative feedback there")
    ugf, pm = worst(crossings(freqs, loop))
    return pm, ugf, 20 * math.log10(abs(loop[0]))


# probes and sweeps in the bench decks

PROBES = """\
* Differential probe, antisymmetric: the n side runs at 180 degrees. The same
* probe driven in common mode would measure the loop through the pair's own
* common-mode gain, which the tail source holds far below unity, and not the
* CMFB loop, so that loop gets its own probe at the sink gates.
vprobe_p sump sump_gate dc 0 ac 0
vprobe_n sumn sumn_gate dc 0 ac 0 180
iprobe_p 0 sump dc 0 ac 0
iprobe_n 0 sumn dc 0 ac 0 180

* CMFB probe, between the CMFB diode and the OTA's sinks
vprobe_c cmc cmc_gate dc 0 ac 0
iprobe_c 0 cmc dc 0 ac 0
"""

PROBE_SAVES = "v(sump) v(sumn) v(cmc) v(sump_gate) v(sumn_gate) vprobe_p#branch vprobe_n#branch vprobe_c#branch"

# sweeps of each loop, voltage injection then current injection
SWEEPS = {
    "diff": """\
* differential, voltage then current
alter @vprobe_p[acmag]=0.5
alter @vprobe_n[acmag]=0.5
ac {sweep}
alter @vprobe_p[acmag]=0
alter @vprobe_n[acmag]=0
alter @iprobe_p[acmag]=1
alter @iprobe_n[acmag]=1
ac {sweep}
alter @iprobe_p[acmag]=0
alter @iprobe_n[acmag]=0
""",
    "cmfb": """\
* CMFB, voltage then current
alter @vprobe_c[acmag]=1
ac {sweep}
alter @vprobe_c[acmag]=0
alter @iprobe_c[acmag]=1
ac {sweep}
alter @iprobe_c[acmag]=0
""",
}

# readings of those sweeps: (vector, sweep, ngspice expression)
READINGS = {
    "diff": (
        ("d1_vp", 0, "v(sump)"), ("d1_vn", 0, "v(sumn)"),
        ("d1_ip", 0, "vprobe_p#branch"), ("d1_in", 0, "vprobe_n#branch"),
        ("d2_vp", 1, "v(sump)"), ("d2_vn", 1, "v(sumn)"),
        ("d2_ip", 1, "vprobe_p#branch"), ("d2_in", 1, "vprobe_n#branch"),
    ),
    "cmfb": (
        ("c1_v", 0, "v(cmc)"), ("c1_i", 0, "vprobe_c#branch"),
        ("c2_v", 1, "v(cmc)"), ("c2_i", 1, "vprobe_c#branch"),
    ),
}

LOOPS = ("diff", "cmfb")
SWEEPS_PER_LOOP = 2


def sweeps(kinds=LOOPS, sweep=SWEEP):
    return "\n".join(SWEEPS[kind].format(sweep=sweep) for kind in kinds)


def vectors(prefix="", kinds=LOOPS):
    return tuple(prefix + name for kind in kinds for name, _, _ in READINGS[kind])


def readings(first, prefix="", kinds=LOOPS):
    """let lines copying the readings of the sweeps into the last plot; first is the first ac plot's number."""
    lines = []
    for k, kind in enumerate(kinds):
        plot = first + SWEEPS_PER_LOOP * k
        lines += [f"let {prefix}{name} = ac{plot + sweep}.{expression}"
                  for name, sweep, expression in READINGS[kind]]
    return "\n".join(lines) + "\n"


# ngspice

# ngspice reports these and still exits 0 in batch mode
FAILURES = re.compile(r"\berror\b|aborted|singular matrix|no convergence|non-convergence|"
                      r"without convergence|timestep too small|could not find|unknown subckt|"
                      r"no such vector", re.IGNORECASE)


def failures(log):
    """Lines of an ngspice log that report a failure."""
    return [line.strip() for line in log.splitlines() if FAILURES.search(line)]


def simulate(deck, folder, name, env=None):
    """Runs one deck in batch mode; returns the 'figure NAME VALUE' lines it echoed.

    env adds variables to the environment, for decks that include files by them.
    """
    environ = dict(os.environ, **env) if env else None
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env=environ)
    log = result.stdout + result.stderr
    log_path = folder / f"{name}.log"
    log_path.write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log_path}")
    return log_figures(log)


def log_figures(log):
    """The 'figure NAME VALUE' lines of a finished ngspice log, which must report no failure."""
    failed = failures(log)
    if failed:
        raise BenchError("ngspice reported: " + " | ".join(failed[:5]))
    figures = dict(re.findall(r"^figure (\w+) (\S+)$", log, re.MULTILINE))
    if "done" not in figures:
        raise BenchError("ngspice stopped before the end of the control section")
    return figures


def figure(figures, name):
    try:
        value = float(figures[name])
    except (KeyError, ValueError):
        raise BenchError(f"no operating point figure {name}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def read_data(path, names):
    """Frequency and complex columns of the wrdata file, by vector name."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    if header != expected:
        raise BenchError(f"{path.name}: unexpected columns {' '.join(header)}")
    freqs = []
    data = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            raise BenchError(f"{path.name}:{number}: not a number row") from None
        if len(values) != len(expected) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name}:{number}: garbled row")
        freqs.append(values[0])
        for k, name in enumerate(names):
            data[name].append(complex(values[1 + 2 * k], values[2 + 2 * k]))
    if len(freqs) < 10:
        raise BenchError(f"{path.name}: only {len(freqs)} frequencies")
    return freqs, data


def diff_loop(freqs, data, prefix=""):
    def column(name):
        return data[prefix + name]

    loop = []
    for k in range(len(freqs)):
        v1, i1 = differential(column("d1_vp")[k], column("d1_vn")[k], column("d1_ip")[k], column("d1_in")[k])
        v2, i2 = differential(column("d2_vp")[k], column("d2_vn")[k], column("d2_ip")[k], column("d2_in")[k])
        loop.append(tian(v1, i1, v2, i2))
    return loop


def cmfb_loop(freqs, data, prefix=""):
    def column(name):
        return data[prefix + name]

    return [tian(column("c1_v")[k], column("c1_i")[k], column("c2_v")[k], column("c2_i")[k])
            for k in range(len(freqs))]


LOOP_GAIN = {"diff": diff_loop, "cmfb": cmfb_loop}


# signoff's side

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; signoff runs this bench")
    return value


def signoff_files():
    """PDK header, supplied netlist and run folder that signoff hands a command bench."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    return header, netlist, folder


def print_figures(out):
    for name, value in out.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(name, run):
    try:
        run()
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
