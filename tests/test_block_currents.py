import pytest

from bench_support import load_bench

bench = load_bench("block_currents")

TOP = """* cut-down top level
.subckt habchop_forced vdd vss inp out done
xbias vdd vss ib bias
xbuf vdd vss inp out ib buf_miller
cw out vss 30f
.ends habchop_forced
"""


def test_each_block_on_its_own_supply():
    text, blocks = bench.split_supplies(TOP, "case")
    lines = text.splitlines()
    assert blocks == ["bias", "buf"]
    assert ".subckt habchop_blocks vdd vss inp out done" in lines
    assert "vsense_bias vdd vdd_bias 0" in lines
    assert "xbias vdd_bias vss ib bias" in lines
    assert "xbuf vdd_buf vss inp out ib buf_miller" in lines
    assert "cw out vss 30f" in lines
    assert lines[-1] == ".ends habchop_blocks"


def test_block_without_vdd_first_fails():
    with pytest.raises(bench.BenchError, match="xbuf does not take vdd"):
        bench.split_supplies(TOP.replace("xbuf vdd vss", "xbuf vss vdd"), "case")


def test_top_without_blocks_fails():
    with pytest.raises(bench.BenchError, match="no block instances"):
        bench.split_supplies(".subckt habchop_forced vdd vss\n.ends habchop_forced\n", "case")


def test_currents_in_microamps():
    figures = {"i_bias": "3.6e-06", "i_buf": "3.1e-05", "i_total": "3.46e-05"}
    assert bench.currents(figures, ["bias", "buf"]) == pytest.approx(
        {"bias_ua": 3.6, "buf_ua": 31.0, "total_ua": 34.6})


def test_current_back_into_the_supply_fails():
    with pytest.raises(bench.BenchError, match="returns current"):
        bench.currents({"i_bias": "-3.6e-06", "i_total": "1e-6"}, ["bias"])


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="i_buf"):
        bench.currents({"i_bias": "3.6e-06", "i_total": "1e-6"}, ["bias", "buf"])
