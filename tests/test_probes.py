# ============================================================================
# test_probes.py  terminal lists for the stress figures
# ============================================================================
from pathlib import Path

from atrium_lo import probes

MACRO = (Path(__file__).parent / "cases/probe_macro.spice").read_text()


def test_hbt_collectors_and_emitters_follow_the_hierarchy():
    found = probes.hbt_devices([MACRO])
    assert ("xdut.xs1.xq1", "stage", "xdut.mid", "xdut.xs1.tail") in found
    assert ("xdut.xs2.xq1", "stage", "b", "xdut.xs2.tail") in found
    assert ("xdut.xs2.xq2", "stage", "xdut.xs2.tail", "0") in found
    assert len(found) == 4


def test_lv_pairs_map_the_ground_port_to_node_zero():
    pairs = probes.lv_pairs([MACRO])
    assert ("0", "a") in pairs
    assert ("0", "xdut.mid") in pairs
    assert ("b", "vddl") in pairs
    assert all(first != second for first, second in pairs)
    assert len(pairs) == 5


def test_save_lines_drop_ground_and_repeats():
    text = probes.save_lines(["v(a)", "v(0)", "v(a)", "v(b)"], width=1)
    assert text.splitlines() == ["save v(a)", "save v(b)"]
