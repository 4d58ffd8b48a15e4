import re

import pytest

from bench_support import CASES, devices, load_bench

import loops  # noqa: E402  (bench_support puts benches/ on the path)

bench = load_bench("stage2_loops")


def probed_text(text, source="netlist"):
    return bench.probed_cell(loops.parse_netlist(text, source), source)


def probed(case):
    path = CASES / case
    return probed_text(path.read_text(), str(path))



# splice and taps

def test_small_stage_splice():
    ports, text, moved = probed("stage2_loops_small.spice")
    assert moved == {"sump": ["xxa_xinp"], "sumn": ["xxa_xinn"], "cmc": ["xxa_xsinkn", "xxa_xsinkp"]}
    assert ports == ["vdd", "vss", "inp", "inn", "rst2", "g20", "vcm", "ib_ota", "ib_cm", "outp", "outn",
                     "outp_tap", "outn_tap", "sump", "sumn", "cmc", "sump_gate", "sumn_gate", "cmc_gate"]

    found = devices(text)
    assert found["xxa_xinp"][1:5] == ["xa_foldn", "sump_gate", "xa_tail", "vdd"]
    assert found["xxa_xinn"][1:5] == ["xa_foldp", "sumn_gate", "xa_tail", "vdd"]
    assert found["xxa_xsinkn"][1:5] == ["xa_foldn", "cmc_gate", "vss", "vss"]
    assert found["xxs_xdiode"][1:5] == ["cmc", "cmc", "vss", "vss"]

    # feedback elements hang from the taps
    assert found["xcfp"][1:3] == ["sump", "outn_tap"]
    assert found["xcfn"][1:3] == ["sumn", "outp_tap"]
    assert found["xswp"][1:5] == ["platep", "g20", "outn_tap", "vss"]
    assert found["xprbp"][1:5] == ["outn_tap", "midp", "midp", "midp"]
    assert found["xrsp"][1:5] == ["sump", "rst_b", "outn_tap", "outn_tap"]
    assert found["xrsn"][1:5] == ["sumn", "rst_b", "outp_tap", "outp_tap"]
    assert found["cwfp"][1:] == ["sump", "outn_tap", "0.5f"]

    # the OTA, the CMFB and the loads stay on the outputs
    assert found["xxa_xcasn"][1:5] == ["outn", "vss", "xa_foldn", "vss"]
    assert found["xxa_xcasp"][1:5] == ["outp", "vss", "xa_foldp", "vss"]
    assert found["xxs_xsp"][1:5] == ["xs_dump", "outp", "ib_cm", "vdd"]
    assert found["xccmp"][1:3] == ["outp", "vss"]
    assert found["cwop"][1:3] == ["outp", "vss"]
    assert found["xparkp"][1:5] == ["platep", "g20", "vcm", "vss"]
    assert found["xcinp"][1:3] == ["sump", "inp"]


def small():
    return (CASES / "stage2_loops_small.spice").read_text()


@pytest.mark.parametrize("case, message", [
    ("stage2_loops_no_cmc.spice", "no net cmc"),
    ("stage2_loops_garbled.spice", "stage2 has no .ends"),
])
def test_splice_refuses(case, message):
    with pytest.raises(loops.BenchError, match=message):
        probed(case)


@pytest.mark.parametrize("changes, message", [
    # feedback wired to its own side
    ([("xcfp sump outn", "xcfp sump outp"), ("xrsp sump rst_b outn outn", "xrsp sump rst_b outp outp"),
      ("cwfp sump outn", "cwfp sump outp")], "joins outn to sump"),
    ([("xinp foldn inp tail", "xinp foldn vss tail")], "no transistor has its gate on sump"),
    ([("outp outn\n", "outp outn outp_tap\n")], "has ports the bench does not know: outp_tap"),
    ([("xprp sump midp", "xprp outp_tap midp")], "already has a net outp_tap"),
    ([("cmc ib_ota ota\n", "cmc ib_ota ota_lost\n")], "ota_lost"),
])
def test_broken_stage(changes, message):
    text = small()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    with pytest.raises(loops.BenchError, match=message):
        probed_text(text)


def test_flat_stage_refused():
    flat = "\n".join(line for line in small().splitlines()
                     if not line.startswith(("xa ", "xs ")))
    flat = flat.replace("xccmp outp vss", "xcasp outp vss foldp vss sky130_fd_pr__nfet_01v8 w=4 l=1\nxccmp outp vss")
    with pytest.raises(loops.BenchError, match="feedback cannot be told from the OTA"):
        probed_text(flat)


def test_missing_stage():
    with pytest.raises(loops.BenchError, match="no subcircuit stage2"):
        bench.probed_cell(loops.parse_netlist(small().replace("stage2", "stage3")))


# instance parameters

def test_instance_parameters_written_out():
    ports, text, moved = probed("stage2_loops_params.spice")
    assert moved["sump"] == ["xxa_xinp"]
    found = devices(text)
    assert found["xxa_xinp"][5:] == ["sky130_fd_pr__pfet_01v8_lvt", "w=2.5", "l=1"]
    assert found["xxa_xinn"][5:] == ["sky130_fd_pr__pfet_01v8_lvt", "w=2.5", "l=1"]
    # defaults where the instance sets nothing, expressions evaluated
    assert found["xxa_xsinkn"][5:] == ["sky130_fd_pr__nfet_01v8", "w=2", "l=4", "ad=0.58", "pd=4.58"]
    assert "{" not in text


@pytest.mark.parametrize("old, new, message", [
    ("ota pair_w=2.5\n", "ota pair_l=2.5\n", "sets pair_l, which ota does not take"),
    ("ota pair_w=2.5\n", "ota pair_w=wide\n", "parameter pair_w=wide is not a number"),
    ("w={pair_w} l=1\nxinn", "w={pair_w**2} l=1\nxinn", "cannot evaluate"),
    ("w={pair_w} l=1\nxinn", "w={size} l=1\nxinn", "cannot evaluate"),
])
def test_instance_parameters_refused(old, new, message):
    text = (CASES / "stage2_loops_params.spice").read_text()
    assert old in text
    with pytest.raises(loops.BenchError, match=message):
        probed_text(text.replace(old, new, 1))


# deck

def test_case_sweeps_line_up_with_readings():
    runs = bench.case_runs()
    sweeps = len(re.findall(r"^ac ", runs, re.MULTILINE))
    assert sweeps == 12
    plots = sorted({int(number) for number in re.findall(r"= ac(\d+)\.", bench.case_readings())})
    assert plots == list(range(1, sweeps + 1))
    assert runs.count("alter @vg20[dc]=0") == 1
    assert runs.count("alter @vtap_p[dc]=0.16") == 1
    assert runs.count("alter @vtap_p[dc]=0\n") == 1

    # each case reads its own sweeps: g20 1 to 4, the held cases 5 and 6, 7 and 8, g0 9 to 12
    readings = bench.case_readings()
    assert "let g20_d1_vp = ac1.v(sump)" in readings
    assert "let g20_c2_i = ac4.vprobe_c#branch" in readings
    assert "let g20_held_c1_v = ac5.v(cmc)" in readings
    assert "let g0_held_c2_v = ac8.v(cmc)" in readings
    assert "let g0_d2_in = ac10.vprobe_n#branch" in readings
    assert "let g0_c2_i = ac12.vprobe_c#branch" in readings
    assert "g20_held_d1_vp" not in readings


# worst of the cases

def test_weakest_either_order():
    assert bench.weakest({"g20": 62.0, "g0": 41.0}) == ("g0", 41.0)
    assert bench.weakest({"g0": 41.0, "g20": 62.0}) == ("g0", 41.0)
    assert bench.weakest({"g0": 62.0, "g20": 41.0}) == ("g20", 41.0)
    with pytest.raises(loops.BenchError, match="no case"):
        bench.weakest({})


def two_pole(freqs, gain, pole1, pole2):
    return [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freqs]


def readings_of(loop):
    """Probe readings of a loop whose driven side has no source impedance: v1 = T/(1+T)."""
    load = 1e-4
    v1 = [value / (1 + value) for value in loop]
    i1 = [-load / (1 + value) for value in loop]
    zero = [0j] * len(loop)
    return v1, i1, zero, zero


def synthetic(loops_by_case):
    """Readings and operating point figures for every case, from the loop gains wanted."""
    data = {}
    figures = {}
    for name, _, hold, kinds in bench.CASES:
        figures[f"{name}_split_v"] = str(bench.HELD_SPLIT if hold else 0.0)
        figures[f"{name}_in_cm_v"] = "0.73"
        figures[f"{name}_out_cm_v"] = "0.73"
        for kind in kinds:
            v1, i1, v2, i2 = readings_of(loops_by_case[kind, name])
            if kind == "diff":
                # half a volt a side of voltage injection, one unit a side of current
                data.update({
                    f"{name}_d1_vp": [0.5 * value for value in v1], f"{name}_d1_vn": [-0.5 * value for value in v1],
                    f"{name}_d1_ip": [0.5 * value for value in i1], f"{name}_d1_in": [-0.5 * value for value in i1],
                    f"{name}_d2_vp": v2, f"{name}_d2_vn": v2, f"{name}_d2_ip": i2, f"{name}_d2_in": i2,
                })
            else:
                data.update({f"{name}_c1_v": v1, f"{name}_c1_i": i1, f"{name}_c2_v": v2, f"{name}_c2_i": i2})
    return data, figures


@pytest.mark.parametrize("swap", [False, True])
def test_measure_takes_the_worst_case(swap):
    freqs = [10 ** (1 + k / 40) for k in range(321)]
    steady = two_pole(freqs, 1000, 1e3, 1e8)
    weak = two_pole(freqs, 1000, 1e3, 1e6)
    strong_margin = loops.margins(freqs, steady)[0]
    weak_margin = loops.margins(freqs, weak)[0]
    assert strong_margin - weak_margin > 20

    first, second = (weak, steady) if swap else (steady, weak)
    wanted = {
        ("diff", "g20"): first, ("diff", "g0"): second,
        ("cmfb", "g20"): steady, ("cmfb", "g20_held"): first, ("cmfb", "g0_held"): steady,
        ("cmfb", "g0"): second,
    }
    data, figures = synthetic(wanted)
    out = bench.measure(freqs, data, figures)

    assert out["pm_diff_g20_deg"] == pytest.approx(weak_margin if swap else strong_margin)
    assert out["pm_diff_g0_deg"] == pytest.approx(strong_margin if swap else weak_margin)
    assert out["pm_diff_deg"] == pytest.approx(weak_margin)
    assert out["pm_cmfb_deg"] == pytest.approx(weak_margin)
    assert out["g20_held_split_v"] == bench.HELD_SPLIT
    assert "pm_diff_g20_held_deg" not in out


def test_measure_refuses_a_split_that_did_not_hold():
    freqs = [10 ** (1 + k / 40) for k in range(321)]
    loop = two_pole(freqs, 1000, 1e3, 1e8)
    data, figures = synthetic({(kind, name): loop for name, _, _, kinds in bench.CASES for kind in kinds})
    figures["g0_held_split_v"] = "0.25"
    with pytest.raises(loops.BenchError, match="g0_held: the outputs are 0.2500 V apart"):
        bench.measure(freqs, data, figures)


def test_measure_refuses_a_loop_that_never_crosses():
    freqs = [10 ** (1 + k / 40) for k in range(321)]
    loop = two_pole(freqs, 1000, 1e3, 1e8)
    wanted = {(kind, name): loop for name, _, _, kinds in bench.CASES for kind in kinds}
    wanted["cmfb", "g20_held"] = [value / 1e4 for value in loop]
    data, figures = synthetic(wanted)
    with pytest.raises(loops.BenchError, match="cmfb loop, g20_held: loop gain is below unity"):
        bench.measure(freqs, data, figures)


def test_missing_operating_point_figure():
    freqs = [10 ** (1 + k / 40) for k in range(321)]
    loop = two_pole(freqs, 1000, 1e3, 1e8)
    data, figures = synthetic({(kind, name): loop for name, _, _, kinds in bench.CASES for kind in kinds})
    del figures["g0_out_cm_v"]
    with pytest.raises(loops.BenchError, match="g0_out_cm_v"):
        bench.measure(freqs, data, figures)


# data and environment

def test_data_with_other_columns_fails():
    with pytest.raises(loops.BenchError, match="unexpected columns"):
        loops.read_data(CASES / "stage1_loops_short_data.txt", bench.vector_names())


def test_bench_outside_signoff_exits_nonzero(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
