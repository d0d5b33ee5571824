# ============================================================================
# test_measure.py  measurements on signals with known answers
# ============================================================================
import numpy as np
import pytest

from atrium_lo import measure

STEP = 0.5e-12


def sine(frequency, amplitude=0.3, phase_deg=0.0, stop=20e-9, start=0.0):
    t = np.arange(start, stop, STEP)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + np.radians(phase_deg))


# ----------------------------------------------------------------------------
# Frequency and swing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [9.6e9, 14.4e9, 19.2e9, 38.4e9])
def test_frequency_of_known_sine(frequency):
    t, v = sine(frequency, phase_deg=17)
    assert measure.frequency(t, v) == pytest.approx(frequency, rel=1e-5)


def test_frequency_catches_a_factor_of_two():
    t, v = sine(9.6e9)
    assert measure.frequency(t, v) != pytest.approx(19.2e9, rel=0.01)
    assert measure.frequency(t, np.sign(v)) == pytest.approx(9.6e9, rel=1e-3)


def test_rise_and_fall_crossings_are_half_a_period_apart():
    t, v = sine(10e9, phase_deg=90)
    rise = measure.crossings(t, v, edge="rise")
    fall = measure.crossings(t, v, edge="fall")
    assert rise[0] == pytest.approx(75e-12, abs=1e-14)
    assert fall[0] == pytest.approx(25e-12, abs=1e-14)


def test_swing_is_peak_to_peak():
    t, v = sine(10e9, amplitude=0.25)
    assert measure.swing(t, v) == pytest.approx(0.5, rel=1e-3)


def test_frequency_without_crossings_fails():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(measure.MeasureError, match="crossings"):
        measure.frequency(t, np.full_like(t, 0.1))


# ----------------------------------------------------------------------------
# Spur and I/Q phase
# ----------------------------------------------------------------------------
def test_spur_level_of_known_two_tone():
    t = np.arange(0, 5.01e-9, STEP)
    v = 0.3 * np.sin(2 * np.pi * 14.4e9 * t) + 0.03 * np.sin(2 * np.pi * 4.8e9 * t + 1)
    level = measure.spur_dbc(t, v, 4.8e9, 14.4e9, base=4.8e9, periods=10, stop=5e-9)
    assert level == pytest.approx(-20.0, abs=0.05)


def test_spur_levels_in_both_orders():
    t = np.arange(0, 5.01e-9, STEP)
    small = 0.3 * np.sin(2 * np.pi * 14.4e9 * t) + 0.01 * np.sin(2 * np.pi * 4.8e9 * t)
    large = 0.3 * np.sin(2 * np.pi * 14.4e9 * t) + 0.06 * np.sin(2 * np.pi * 4.8e9 * t)
    levels = [measure.spur_dbc(t, v, 4.8e9, 14.4e9, 4.8e9, 10, 5e-9) for v in (small, large)]
    assert measure.worst(levels) == (pytest.approx(20 * np.log10(0.2), abs=0.01), 1)
    assert measure.worst(levels[::-1]) == (pytest.approx(20 * np.log10(0.2), abs=0.01), 0)


def test_spur_off_the_grid_fails():
    t, v = sine(14.4e9, stop=5.01e-9)
    with pytest.raises(measure.MeasureError, match="no bin"):
        measure.spur_dbc(t, v, 5e9, 14.4e9, 4.8e9, 10, 5e-9)


def test_iq_phase_and_its_sign():
    t, i = sine(14.4e9, phase_deg=90, stop=5.01e-9)
    _, q = sine(14.4e9, phase_deg=3, stop=5.01e-9)
    assert measure.iq_phase(t, i, q, 14.4e9, 24, 5e-9) == pytest.approx(87.0, abs=0.01)
    assert measure.iq_phase(t, q, i, 14.4e9, 24, 5e-9) == pytest.approx(-87.0, abs=0.01)


def test_fft_window_before_data_fails():
    t, v = sine(14.4e9, stop=1e-9)
    with pytest.raises(measure.MeasureError, match="starts"):
        measure.spur_dbc(t, v, 4.8e9, 14.4e9, 4.8e9, 10, 1e-9)


# ----------------------------------------------------------------------------
# Wake-up time
# ----------------------------------------------------------------------------
def wake_signal(settle, frequency=14.4e9, release=5e-9, stop=100e-9):
    """LO2 that appears at release + 10 ns, then ramps to full amplitude and, 1% low at first, to full frequency by release + settle."""
    t = np.arange(0, stop, STEP)
    after = np.clip(t - release, 0, None)
    amplitude = 0.3 * np.clip((after - 10e-9) / (settle - 10e-9), 0, 1)
    offset = 0.01 * np.clip(1 - after / settle, 0, 1)
    phase = 2 * np.pi * np.cumsum(frequency * (1 - offset)) * STEP
    return t, amplitude * np.sin(phase)


@pytest.mark.parametrize("settle", [30e-9, 45e-9])
def test_valid_time_follows_settling(settle):
    t, v = wake_signal(settle)
    valid, final_frequency, final_swing = measure.valid_time(t, v, release=5e-9)
    assert final_frequency == pytest.approx(14.4e9, rel=1e-4)
    assert final_swing == pytest.approx(0.6, rel=0.01)
    amplitude_settled = 10e-9 + 0.9 * (settle - 10e-9)
    assert valid == pytest.approx(amplitude_settled + 24 / 14.4e9, abs=0.3e-9)


def test_valid_time_catches_a_late_frequency_step():
    t, v = wake_signal(30e-9)
    step = (t > 60e-9) & (t < 61e-9)
    v = v.copy()
    v[step] = 0.0
    valid, _, _ = measure.valid_time(t, v, release=5e-9)
    assert valid > 55e-9


def test_valid_time_without_final_window_fails():
    t, v = wake_signal(30e-9, stop=60e-9)
    with pytest.raises(measure.MeasureError, match="final window"):
        measure.valid_time(t, v, release=5e-9)


def test_fft_window_after_data_fails():
    t, v = sine(14.4e9, stop=3e-9)
    with pytest.raises(measure.MeasureError, match="ends"):
        measure.spur_dbc(t, v, 4.8e9, 14.4e9, 4.8e9, 10, 3.5e-9)


def test_fft_window_takes_a_last_point_just_past_its_end():
    t, v = sine(14.4e9, amplitude=0.3, stop=3e-9)
    t = np.append(t, 3e-9 + 5e-16)
    v = np.append(v, 0.3 * np.sin(2 * np.pi * 14.4e9 * t[-1]))
    amplitude, = np.abs(measure.tones(t, v, 4.8e9, 10, t[-1] - 5e-16, [14.4e9]))
    assert amplitude == pytest.approx(0.3, rel=1e-3)
