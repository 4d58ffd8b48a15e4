import pytest

import bench_support  # noqa: F401  (puts benches/ on the path)
import loops


# instance parameters, carried through the flattening

SIZED = """\
.subckt pair vdd tail a b w=2 l=1
xm1 a a tail vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w}
xm2 b a tail vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w}
.ends
.subckt top vdd tail a b c
xone vdd tail a b pair w=40
xtwo vdd tail c b pair
.ends
"""


def sizes(flat):
    return {item.name: dict(word.split("=") for word in item.rest[1:]) for item in flat}


def test_flatten_carries_instance_parameters():
    flat = loops.flatten(loops.parse_netlist(SIZED, "case"), "top", "case")
    found = sizes(flat)
    assert found["xxone_xm1"] == {"w": "40", "l": "1", "ad": "11.6"}
    assert found["xxtwo_xm2"] == {"w": "2", "l": "1", "ad": "0.58"}


def test_flatten_refuses_an_unknown_parameter():
    text = SIZED.replace("pair w=40", "pair width=40")
    with pytest.raises(loops.BenchError, match="width"):
        loops.flatten(loops.parse_netlist(text, "case"), "top", "case")


def test_flatten_refuses_an_expression_it_cannot_evaluate():
    text = SIZED.replace("ad={0.29*w}", "ad={0.29*wide}", 1)
    with pytest.raises(loops.BenchError, match="cannot evaluate"):
        loops.flatten(loops.parse_netlist(text, "case"), "top", "case")
