# ============================================================================
# test_bench.py  command-bench helpers
# ============================================================================
import pytest

from atrium_lo import bench

LOG = """vce_0000            =  1.250000e+00 at=  2.5e-08
vce_0001            =  1.410000e+00 at=  3.1e-08
vce_0002            =  9.000000e-01 at=  4.0e-08
ready_rise_s        =  5.912000e-08
"""
DEVICES = [("xdut.xa.q1", "div1", "c1", "e1"),
           ("xdut.xa.q2", "div1", "c2", "e2"),
           ("xdut.xb.q1", "bias", "c3", "0")]


def test_difference_handles_ground_on_either_side():
    assert bench.difference("a", "b") == "v(a)-v(b)"
    assert bench.difference("a", "0") == "v(a)"
    assert bench.difference("0", "b") == "0-v(b)"


def test_numbered_values_and_the_largest_of_each_cell():
    values = bench.numbered(LOG, "vce", 3)
    assert values == {0: 1.25, 1: 1.41, 2: 0.9}
    cells = bench.largest_by_cell(values, DEVICES)
    assert cells["div1"] == (1.41, "xdut.xa.q2")
    assert cells["bias"] == (0.9, "xdut.xb.q1")


def test_largest_does_not_depend_on_order():
    values = {0: 1.41, 1: 1.25, 2: 0.9}
    assert bench.largest_by_cell(values, DEVICES)["div1"] == (1.41, "xdut.xa.q1")


def test_a_missing_value_fails():
    with pytest.raises(bench.SimulationError):
        bench.numbered(LOG, "vce", 4)
    with pytest.raises(bench.SimulationError):
        bench.scalar(LOG, "iref_limit_a")
    assert bench.scalar(LOG, "ready_rise_s") == pytest.approx(5.912e-8)


def test_parameters_add_only_what_the_header_lacks(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n.param vddl=1.2\n")
    assert bench.parameters(header, 1) == ".param band=1"
    header.write_text(".param vdd=3.3\n.param band=0.0\n")
    assert bench.parameters(header, 0) == ".param vddl=1.2"
