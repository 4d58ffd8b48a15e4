import pytest

from bench_support import CASES, load_bench

bench = load_bench("drift")


def forced(case):
    return bench.forced_top((CASES / case).read_text(), case)


# top level without its logic

def test_forced_top():
    text, extra = forced("drift_habchop.spice")
    assert extra == ["track", "t6", "t5", "t4", "t3", "t2", "t1", "t0", "half", "g20", "det_on", "short_in",
                     "rst2", "rst1", "strobe", "bank", "sb", "sa", "chop"]
    lines = [line for line in text.splitlines() if line.strip()]
    assert lines[1] == ".subckt habchop_forced vdd vss inp inn clk en g60 out ref done trim_end " + " ".join(extra)
    assert lines[-1] == ".ends habchop_forced"
    assert not any(line.split()[0].lower().startswith(("a", "+", ".model")) for line in lines[2:])
    assert "xtrim vdd vss t6 t5 t4 t3 t2 t1 t0 half tl tr trim_dac" in lines
    assert "cw_out out vss 30f" in lines


@pytest.mark.parametrize("case, message", [
    ("drift_habchop_no_aout.spice", "no aout line"),
    ("drift_habchop_no_t0.spice", "does not drive t0"),
    ("drift_habchop_extra_output.spice", "drives busy, which the forced deck does not"),
])
def test_forced_top_refuses(case, message):
    with pytest.raises(bench.BenchError, match=message):
        forced(case)


def test_forced_top_ports():
    text = (CASES / "drift_habchop.spice").read_text().replace("out ref done", "ref out done", 1)
    with pytest.raises(bench.BenchError, match="the drift decks expect"):
        bench.forced_top(text)


# code and trim levels

def test_trim_levels():
    levels = bench.trim_levels(0b1000110)
    assert levels == {"t6": "{vdd}", "t5": "0", "t4": "0", "t3": "0", "t2": "{vdd}", "t1": "{vdd}", "t0": "0"}
    assert set(bench.trim_levels(1).values()) == {"0", "{vdd}"}
    assert bench.trim_levels(1)["t0"] == "{vdd}"


@pytest.mark.parametrize("code", [-1, 128, 3.0])
def test_trim_levels_refuse(code):
    with pytest.raises(bench.BenchError, match="not a 7-bit code"):
        bench.trim_levels(code)


def test_read_code():
    assert bench.read_code({"code": "3.200000e+01", "code_last": "32"}) == 32


@pytest.mark.parametrize("figures, message", [
    ({"code": "33", "code_last": "32"}, "moved from 33 to 32"),
    ({"code": "31.5", "code_last": "32"}, "not a 7-bit code"),
    ({"code": "128", "code_last": "128"}, "not a 7-bit code"),
    ({"code_last": "32"}, "figure code"),
    ({"code": "nan", "code_last": "32"}, "not finite"),
])
def test_read_code_refuses(figures, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_code(figures)


# drift figure

def test_drift_cold_worse():
    assert bench.drift({-40: 6.7, 27: 0.0, 85: 0.58}) == pytest.approx(0.1)


def test_drift_hot_worse():
    assert bench.drift({-40: 0.67, 27: 0.0, 85: -11.6}) == pytest.approx(0.2)


def test_drift_from_nonzero_reference():
    # slopes are taken from the 27 C offset, not from zero
    assert bench.drift({-40: 3.0, 27: 2.0, 85: 2.58}) == pytest.approx(1 / 67)


def test_drift_missing_temperature():
    with pytest.raises(bench.BenchError, match="no offset at 85 C"):
        bench.drift({-40: 1.0, 27: 0.5})


# templates

def test_fill():
    assert bench.fill(".temp @temp@\n.include @header@", {"temp": -40, "header": "h.spice"}) == ".temp -40\n.include h.spice"


def test_fill_leaves_nothing():
    with pytest.raises(bench.BenchError, match="@t0@"):
        bench.fill("vt0 t0 0 @t0@", {"t5": "0"})


@pytest.mark.parametrize("name", ["drift_search.sp", "drift_forced.sp"])
def test_templates_fill(name):
    template = (bench.BENCHES / name).read_text()
    values = {"header": "h", "netlist": "n", "cells": "c", "temp": 85, "forced_ports": "t5"}
    values.update(bench.trim_levels(32))
    text = bench.fill(template, values)
    assert ".include h" in text
    assert text.splitlines()[0].startswith("drift bench")


def test_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 1


def test_forced_template_drives_every_net():
    lines = [line.split() for line in (bench.BENCHES / "drift_forced.sp").read_text().splitlines()]
    driven = {words[1] for words in lines if len(words) > 3 and words[0].startswith("v") and words[2] == "0"}
    assert set(bench.FORCED_NETS) <= driven


def test_project_top_level():
    text, extra = bench.forced_top((bench.CELLS / "habchop.spice").read_text())
    assert sorted(extra) == sorted(bench.FORCED_NETS)
    netlist = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert not any("d_cosim" in line or "habchop_ctrl" in line for line in netlist)
