"""Stock OpenROAD flow of the calibration logic on sky130hd, and its routed figures."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = Path("build/flow")
CONFIG = Path("flow/config.mk")
RESULTS = WORK / "results/sky130hd/habchop_ctrl/base"
LOGS = WORK / "logs/sky130hd/habchop_ctrl/base"
REPORTS = WORK / "reports/sky130hd/habchop_ctrl/base"
CORES = 2


class FlowError(Exception):
    pass


# reports

def finished_routing(route_log):
    """The log up to the end of the last detailed routing, and what follows it.

    An antenna repair routes again, so the marker can appear more than once.
    """
    routing, marker, after = route_log.rpartition("[INFO DRT-0198] Complete detail routing.")
    if not marker:
        raise FlowError("detailed routing did not finish in the log")
    return routing, after


def last_count(pattern, text, what):
    counts = re.findall(pattern, text, re.M)
    if not counts:
        raise FlowError(f"no {what} in the routing log")
    return int(counts[-1])


def route_violations(route_log):
    """DRC violations left after the last detailed-routing iteration."""
    routing, _ = finished_routing(route_log)
    return last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", routing,
                      "count of routing violations")


# entries of the detailed router's DRC report: type, sources, an optional comment, box and layer
REPORT_TYPE = re.compile(r"\s*violation type: \S.*")
REPORT_SOURCES = re.compile(r"\s*srcs:.*")
REPORT_COMMENT = re.compile(r"\s*(comment|congestion information): .*")
REPORT_COORDINATE = r"\s*(-?\d+(?:\.\d+)?)\s*"
REPORT_BOX = re.compile(rf"\s*bbox = \({REPORT_COORDINATE},{REPORT_COORDINATE}\)\s*-\s*"
                        rf"\({REPORT_COORDINATE},{REPORT_COORDINATE}\) on Layer \S+\s*")


def report_violations(report):
    """Violations listed in 5_route_drc.rpt, which the router leaves empty when there are none."""
    lines = [(number, line) for number, line in enumerate(report.splitlines(), 1) if line.strip()]
    count = 0
    index = 0

    def expect(pattern, what):
        nonlocal index
        if index >= len(lines):
            raise FlowError(f"the DRC report ends inside violation {count + 1}, before its {what}")
        number, line = lines[index]
        if not pattern.fullmatch(line):
            raise FlowError(f"line {number} of the DRC report is not a {what}: {line.strip()!r}")
        index += 1

    while index < len(lines):
        expect(REPORT_TYPE, "violation type")
        expect(REPORT_SOURCES, "list of sources")
        if index < len(lines) and REPORT_COMMENT.fullmatch(lines[index][1]):
            index += 1
        expect(REPORT_BOX, "box and layer")
        count += 1
    return count


def checked_route_violations(route_log, report):
    """Violations of the last detailed routing, where its log and its DRC report agree."""
    logged = route_violations(route_log)
    listed = report_violations(report)
    if listed != logged:
        if listed == 0:
            raise FlowError(f"the DRC report is empty, but the routing log ends with {logged} violations")
        raise FlowError(f"the DRC report lists {listed} violations, the routing log ends with {logged}")
    return listed


def antenna_violations(route_log):
    """Nets that break the antenna rule in the last check after detailed routing."""
    _, after = finished_routing(route_log)
    return last_count(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", after, "antenna check")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}, so nothing was timed")
    return value


def worst_slacks(sta_log):
    """Setup and hold slack in ns from one corner's OpenSTA session."""
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", sta_log, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one worst {kind} slack, found {len(found)}")
        slacks.append(number(found[0], f"the worst {kind} slack"))
    return tuple(slacks)


def total_power_uw(sta_log):
    """Total of report_power, in uW."""
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", sta_log, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one power total, found {len(found)}")
    return 1e6 * number(found[0][3], "the total power")


def annotated_pins(sta_log):
    """Pins with switching activity from the VCD, and pins without."""
    from_vcd = re.findall(r"^vcd\s+(\d+)$", sta_log, re.M)
    without = re.findall(r"^unannotated\s+(\d+)$", sta_log, re.M)
    if len(from_vcd) != 1 or len(without) != 1:
        raise FlowError("no activity annotation in the power session")
    if int(from_vcd[0]) == 0:
        raise FlowError("the VCD annotated no pin")
    return int(from_vcd[0]), int(without[0])


def worst(values):
    """Smallest slack over the corners, with the corner it came from."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=values.get)
    return values[corner], corner


# tools

def run(command, log, what, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{what} failed with status {result.returncode}, see {log}")
    return Path(log).read_text()


def make_command(flow_home, *targets):
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *targets]


def flow_variable(flow_home, name):
    text = subprocess.run(make_command(flow_home, f"print-{name}"), capture_output=True,
                          text=True).stdout
    found = re.findall(rf"^{name}: (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the flow has no single file in {name}")
    return found[0]


def required(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def simulate(name, sources, defines):
    """The activity testbench on the RTL or on the routed netlist; returns its last report."""
    binary = WORK / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, f'-DVCD_FILE="{WORK / name}.vcd"', "-o", str(binary),
         *map(str, sources), "benches/logic/channel_model.sv", "flow/power_tb.sv"],
        WORK / f"{name}_build.log", f"the {name} build")
    text = run(["vvp", "-n", str(binary)], WORK / f"{name}_run.log", f"the {name} simulation")
    found = re.findall(r"^done \S+, trim \S+$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the {name} simulation printed no final state")
    return found[0]


def main():
    os.chdir(ROOT)
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start = time.monotonic()
    before = os.times()

    run(make_command(flow_home, "finish"), WORK / "flow.log", "the flow")
    odb = required(RESULTS / "6_final.odb")
    required(RESULTS / "6_final.spef")
    drc_report = required(REPORTS / "5_route_drc.rpt").read_text()
    route_log = required(LOGS / "5_2_route.log").read_text()
    routing = checked_route_violations(route_log, drc_report)
    antenna = antenna_violations(route_log)

    # The routed netlist must end the search where the RTL does, which also
    # makes its VCD a fair picture of the activity.
    cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    rtl_state = simulate("power_rtl", [Path("rtl/habchop_ctrl.sv")], [])
    routed_state = simulate("power_routed",
                            [cells / "primitives.v", cells / "sky130_fd_sc_hd.v", RESULTS / "6_final.v"],
                            ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    if routed_state != rtl_state:
        raise FlowError(f"the routed netlist ends with {routed_state}, the RTL with {rtl_state}")

    # one corner loaded at a time
    libraries = {"slow": flow_variable(flow_home, "SLOW_LIB_FILES"),
                 "fast": flow_variable(flow_home, "FAST_LIB_FILES"),
                 "typical": flow_variable(flow_home, "LIB_FILES")}
    setup, hold = {}, {}
    for corner, library in libraries.items():
        env = dict(os.environ, FLOW_RESULTS=str(odb.parent), STA_CORNER=corner, STA_LIB=library)
        if corner == "typical":
            env["STA_VCD"] = str(WORK / "power_routed.vcd")
        log = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "flow/sta.tcl"],
                  WORK / f"sta_{corner}.log", f"OpenSTA at the {corner} corner", env)
        if corner == "typical":
            power = total_power_uw(log)
            annotated, unannotated = annotated_pins(log)
        else:
            setup[corner], hold[corner] = worst_slacks(log)

    wall = time.monotonic() - start
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    setup_worst, setup_corner = worst(setup)
    hold_worst, hold_corner = worst(hold)
    print(f"routed state of the activity run: {routed_state}")
    print(f"activity from the routed netlist's VCD on {annotated} pins, {unannotated} without")
    print(f"routing violations in 5_route_drc.rpt and the routing log: {routing}")
    print(f"routing_drc = {routing}")
    print(f"antenna_nets = {antenna}")
    print(f"violations = {routing + antenna}")
    print(f"setup_slack_ns = {setup_worst:.3f}")
    print(f"setup slack at the {setup_corner} corner")
    print(f"hold_slack_ns = {hold_worst:.3f}")
    print(f"hold slack at the {hold_corner} corner")
    print(f"logic_power_uw = {power:.3f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
