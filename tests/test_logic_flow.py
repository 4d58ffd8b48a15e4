import math

import pytest

from bench_support import CASES, load_bench

flow = load_bench("flow")


def case(name):
    return (CASES / name).read_text()


# routing and antenna counts

def test_clean_route():
    text = case("flow_route_clean.log")
    assert flow.route_violations(text) == 0
    assert flow.antenna_violations(text) == 0


def test_route_with_violations_left():
    text = case("flow_route_left.log")
    assert flow.route_violations(text) == 3
    assert flow.antenna_violations(text) == 2


def test_truncated_route_fails():
    # the iterations before the cut report 98 and 47 violations
    text = case("flow_route_truncated.log")
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.route_violations(text)
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.antenna_violations(text)


def test_route_without_antenna_check_fails():
    text = case("flow_route_clean.log").replace("[INFO ANT-0002]", "[INFO ANT-9999]")
    with pytest.raises(flow.FlowError, match="antenna check"):
        flow.antenna_violations(text)


# the detailed router's DRC report against its log

def test_clean_report():
    assert flow.report_violations(case("flow_route_drc_clean.rpt")) == 0
    assert flow.checked_route_violations(case("flow_route_clean.log"), case("flow_route_drc_clean.rpt")) == 0


def test_report_with_violations_left():
    # three entries, the last with a comment line
    assert flow.report_violations(case("flow_route_drc_left.rpt")) == 3
    assert flow.checked_route_violations(case("flow_route_left.log"), case("flow_route_drc_left.rpt")) == 3


def test_empty_report_after_violations_fails():
    with pytest.raises(flow.FlowError, match="report is empty, but the routing log ends with 3"):
        flow.checked_route_violations(case("flow_route_left.log"), case("flow_route_drc_clean.rpt"))


def test_report_that_disagrees_with_the_log_fails():
    report = case("flow_route_drc_left.rpt")
    with pytest.raises(flow.FlowError, match="lists 3 violations, the routing log ends with 0"):
        flow.checked_route_violations(case("flow_route_clean.log"), report)

    # the first two of the three entries
    two = "".join(report.splitlines(keepends=True)[:6])
    with pytest.raises(flow.FlowError, match="lists 2 violations, the routing log ends with 3"):
        flow.checked_route_violations(case("flow_route_left.log"), two)


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="line 6 of the DRC report is not a box and layer"):
        flow.report_violations(case("flow_route_drc_garbled.rpt"))


@pytest.mark.parametrize("old, new, message", [
    ("\tsrcs: net:_077_ \n", "", "line 8 of the DRC report is not a list of sources"),
    ("violation type: Short\n", "violation type:\n", "line 1 of the DRC report is not a violation type"),
    ("on Layer met2", "on Layer", "line 6 of the DRC report is not a box and layer"),
    ("( 52.9, 47.47 )", "( 52.9 47.47 )", "line 6 of the DRC report is not a box and layer"),
    ("on Layer li1\n", "on Layer li1\nviolation type: Short\n", "ends inside violation 4, before its list of sources"),
    ("\tbbox = ( 28.06, 61.885 ) - ( 28.2, 62.055 ) on Layer li1\n", "", "ends inside violation 3, before its box"),
])
def test_altered_report_fails(old, new, message):
    text = case("flow_route_drc_left.rpt")
    assert old in text
    with pytest.raises(flow.FlowError, match=message):
        flow.report_violations(text.replace(old, new))


# slack and power

def test_corner_slacks():
    assert flow.worst_slacks(case("flow_sta_slow.log")) == (22.133, 0.628)
    assert flow.worst_slacks(case("flow_sta_fast.log")) == (23.926, 0.126)


def test_typical_power():
    text = case("flow_sta_typical.log")
    assert math.isclose(flow.total_power_uw(text), 1.051286)
    assert flow.annotated_pins(text) == (730, 0)


@pytest.mark.parametrize("values", [
    {"slow": 22.133, "fast": 23.926},
    {"fast": 23.926, "slow": 22.133},
])
def test_worst_setup_either_order(values):
    assert flow.worst(values) == (22.133, "slow")


@pytest.mark.parametrize("values", [
    {"slow": 0.628, "fast": -0.126},
    {"fast": -0.126, "slow": 0.628},
])
def test_worst_hold_either_order(values):
    assert flow.worst(values) == (-0.126, "fast")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst({})


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.628\n", "", "one worst min slack, found 0"),
    ("worst slack max 22.133", "worst slack max 22.1.3", "not a number"),
    ("worst slack max 22.133", "worst slack max INF", "nothing was timed"),
    ("corner slow\n", "corner slow\nworst slack max 1.000\n", "one worst max slack, found 2"),
])
def test_garbled_slack_fails(old, new, message):
    text = case("flow_sta_slow.log")
    assert old in text
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slacks(text.replace(old, new))


def test_garbled_power_fails():
    text = case("flow_sta_typical.log")
    total = "Total                8.198222e-07 2.306088e-07 8.553313e-10 1.051286e-06 100.0%"
    assert total in text
    with pytest.raises(flow.FlowError, match="one power total, found 0"):
        flow.total_power_uw(text.replace(total, total[:40]))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.total_power_uw(text.replace("1.051286e-06", "1.051286e-0x"))


def test_power_without_activity_fails():
    text = case("flow_sta_typical.log")
    with pytest.raises(flow.FlowError, match="annotated no pin"):
        flow.annotated_pins(text.replace("vcd           730", "vcd           0"))
    with pytest.raises(flow.FlowError, match="no activity annotation"):
        flow.annotated_pins(text.replace("unannotated     0\n", ""))


def test_missing_report_fails():
    with pytest.raises(flow.FlowError, match="is missing"):
        flow.required(CASES / "flow_route_missing.log")
    with pytest.raises(flow.FlowError, match="is missing"):
        flow.required(CASES / "flow_route_drc_missing.rpt")
