# ============================================================================
# test_tune_search.py  coarse code and VTUNE search of the wakeup bench
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("wakeup", Path(__file__).parent.parent / "benches/wakeup.py")
wakeup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wakeup)
raw = wakeup.raw


class FakeVco:
    """Falling, bent tuning curves, each code 1.2 GHz below the one before;
    with no offset, code 1 reaches the target at 0.5 V. It keeps its
    readings as the Tuner does and counts each setting once."""

    def __init__(self, offset_ghz):
        self.offset = offset_ghz
        self.readings = {}
        self.count = 0

    def curve(self, code, vtune):
        shift = vtune - 0.5
        return (38.4 + self.offset - 1.2 * (code - 1) - 4.0 * shift + 1.5 * shift ** 2) * 1e9

    def frequency(self, code, vtune):
        key = (code, round(vtune, 4))
        if key not in self.readings:
            self.count += 1
            self.readings[key] = self.curve(code, vtune)
        return self.readings[key]

    def points(self, code):
        return [(vtune, hertz) for (each, vtune), hertz in self.readings.items() if each == code]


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


def test_a_search_from_readings_already_made_is_short():
    vco = FakeVco(0.05)
    vco.frequency(1, 0.5)
    vco.frequency(1, 0.47)
    code, vtune, hertz, runs = wakeup.search(vco, 1)
    assert code == 1
    assert abs(hertz / 38.4e9 - 1) < wakeup.TOLERANCE
    assert runs <= 4


def test_a_new_code_starts_from_its_neighbours_curve():
    """The first reading on a new code shifts the last code's curve to it,
    so the new code needs no fresh pair of starting runs."""
    fresh = FakeVco(2.5)
    code, _, _, runs = wakeup.search(fresh)
    assert code == 2
    assert (2, wakeup.VTUNE_START) not in fresh.readings
    assert runs <= 10


class WarmingRuns:
    """Stands in for the tune runs: a VCO 0.12% above its settled 38.4 GHz
    at 11 ns, falling with a 4 ns time constant as it warms."""

    def __init__(self):
        self.stops = []
        self.settings = []

    def settled(self, code, vtune):
        return 38.4e9

    def warming(self, code, vtune):
        return 0.0012

    def __call__(self, folder, name, text):
        words = text.split("\n")[0].replace(",", "").split()
        code, vtune = int(words[4]), float(words[6])
        stop = float(text.split(".tran ")[1].split()[1])
        self.stops.append(stop)
        self.settings.append((code, round(vtune, 4)))
        t = np.arange(0.0, stop, 0.2e-12)
        hertz = self.settled(code, vtune) * (1 + self.warming(code, vtune) * np.exp(-(t - 11e-9) / 4e-9))
        phase = 2 * np.pi * np.cumsum(hertz) * 0.2e-12
        plot = raw.Plot("tune", "tran", "real", {"time": t, "v(vcop)": np.sin(phase), "v(vcon)": -np.sin(phase)})
        return plot, ""


def test_the_first_run_is_long_and_corrects_the_short_ones(monkeypatch):
    runs = WarmingRuns()
    monkeypatch.setattr(wakeup, "run", runs)
    tuner = wakeup.Tuner(Path("."), Path("header"), Path("netlist"), "", 1)
    settled = tuner.frequency(1, 0.6)
    corrected = tuner.frequency(1, 0.61)
    assert runs.stops == pytest.approx([wakeup.SETTLED_STOP, wakeup.TUNE_STOP])
    assert tuner.offset > 0
    assert settled == pytest.approx(38.4e9, rel=1e-4)
    assert 0.0010 < tuner.offset / 38.4e9 < 0.0017
    assert corrected == pytest.approx(settled, rel=1e-6)


class WarmingVco(WarmingRuns):
    """FakeVco's curves, 38.4 GHz settled at 0.5 V on code 1, warming by an
    offset that grows by a third for each 0.1 V of VTUNE."""

    def settled(self, code, vtune):
        shift = vtune - 0.5
        return (38.4 - 1.2 * (code - 1) - 4.0 * shift + 1.5 * shift ** 2) * 1e9

    def warming(self, code, vtune):
        return 0.0012 * (1 + (vtune - 0.5) / 0.3)


def test_a_long_run_confirms_the_setting(monkeypatch):
    runs = WarmingVco()
    monkeypatch.setattr(wakeup, "run", runs)
    tuner = wakeup.Tuner(Path("."), Path("header"), Path("netlist"), "", 1)
    code, vtune, hertz, count = wakeup.tune(tuner)
    assert code == 1
    assert vtune == pytest.approx(0.5, abs=0.005)
    assert abs(hertz / 38.4e9 - 1) < wakeup.TOLERANCE
    assert runs.stops[0] == pytest.approx(wakeup.SETTLED_STOP)
    assert runs.stops[-1] == pytest.approx(wakeup.SETTLED_STOP)
    assert count == len(runs.stops) <= 10


class FlatteningVco(WarmingRuns):
    """A fast corner: the curves flatten toward high VTUNE, the codes lie
    only 0.2 GHz apart, code 1 cannot reach the target inside the middle
    80% of VTUNE, and the warming offset falls eightfold from 0.6 to 1.0 V."""

    def settled(self, code, vtune):
        return (38.35 - 0.2 * (code - 1) + 1.2 * np.exp(-(vtune - 0.35) / 0.25)) * 1e9

    def warming(self, code, vtune):
        return 0.0016 * np.exp(-(vtune - 0.6) / 0.2)


def test_each_setting_is_run_once_and_a_fast_corner_converges(monkeypatch):
    runs = FlatteningVco()
    monkeypatch.setattr(wakeup, "run", runs)
    tuner = wakeup.Tuner(Path("."), Path("header"), Path("netlist"), "", 1)
    code, vtune, hertz, count = wakeup.tune(tuner)
    assert abs(runs.settled(code, vtune) / 38.4e9 - 1) < wakeup.TOLERANCE
    assert wakeup.VTUNE_LOW <= vtune <= wakeup.VTUNE_HIGH
    for number, (setting, stop) in enumerate(zip(runs.settings, runs.stops)):
        if stop == pytest.approx(wakeup.TUNE_STOP):
            assert setting not in runs.settings[:number]
    assert count <= 16


def tune_from(monkeypatch, runs, start):
    """The tune search of a corner whose start setting is given."""
    monkeypatch.setattr(wakeup, "run", runs)
    monkeypatch.setitem(wakeup.START, "corner", start)
    tuner = wakeup.Tuner(Path("."), Path("header"), Path("netlist"), "", 1)
    return wakeup.tune(tuner, "corner")


def test_a_start_on_the_target_takes_one_long_run(monkeypatch):
    runs = WarmingVco()
    code, vtune, hertz, count = tune_from(monkeypatch, runs, (1, 0.5, -4.0e9))
    assert (code, vtune) == (1, 0.5)
    assert runs.stops == pytest.approx([wakeup.SETTLED_STOP])
    assert count == 1


def test_a_moved_start_steps_along_its_slope(monkeypatch):
    runs = WarmingVco()
    code, vtune, hertz, count = tune_from(monkeypatch, runs, (1, 0.44, -3.0e9))
    assert code == 1
    assert abs(runs.settled(code, vtune) / 38.4e9 - 1) < wakeup.TOLERANCE
    assert runs.stops[0] == pytest.approx(wakeup.SETTLED_STOP)
    assert runs.stops[-1] == pytest.approx(wakeup.SETTLED_STOP)
    assert count <= 6


def test_a_start_on_the_wrong_code_still_converges(monkeypatch):
    runs = FlatteningVco()
    code, vtune, hertz, count = tune_from(monkeypatch, runs, (1, 0.7, -1.75e9))
    assert code != 1
    assert abs(runs.settled(code, vtune) / 38.4e9 - 1) < wakeup.TOLERANCE
    assert wakeup.VTUNE_LOW <= vtune <= wakeup.VTUNE_HIGH
    assert count <= 16
