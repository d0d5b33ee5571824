# ============================================================================
# test_tune_search.py  coarse code and VTUNE search of the wakeup bench
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("wakeup", Path(__file__).parent.parent / "benches/wakeup.py")
wakeup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wakeup)


class FakeVco:
    """Falling, bent tuning curves, each code 1.2 GHz below the one before;
    with no offset, code 1 reaches the target at 0.5 V."""

    def __init__(self, offset_ghz):
        self.offset = offset_ghz
        self.count = 0

    def frequency(self, code, vtune):
        self.count += 1
        shift = vtune - 0.5
        return (38.4 + self.offset - 1.2 * (code - 1) - 4.0 * shift + 1.5 * shift ** 2) * 1e9


def test_finds_vtune_on_the_first_code():
    code, vtune, hertz, runs = wakeup.search(FakeVco(0.0))
    assert code == 1
    assert vtune == pytest.approx(0.5, abs=0.01)
    assert abs(hertz / 38.4e9 - 1) < wakeup.TOLERANCE
    assert runs <= 6


@pytest.mark.parametrize("offset, expected", [(-2.5, 0), (2.5, 2)])
def test_moves_to_the_code_whose_window_holds_the_target(offset, expected):
    code, vtune, hertz, _ = wakeup.search(FakeVco(offset))
    assert code == expected
    assert abs(hertz / 38.4e9 - 1) < wakeup.TOLERANCE
    assert wakeup.VTUNE_LOW <= vtune <= wakeup.VTUNE_HIGH


def test_out_of_reach_fails():
    with pytest.raises(wakeup.SimulationError):
        wakeup.search(FakeVco(-6.0))


def test_a_search_from_a_known_setting_is_short():
    vco = FakeVco(0.05)
    code, vtune, hertz, runs = wakeup.search(vco, 1, 0.5, 0.47)
    assert code == 1
    assert abs(hertz / 38.4e9 - 1) < wakeup.TOLERANCE
    assert runs <= 4
