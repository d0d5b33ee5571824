# ============================================================================
# measure.py  frequency, swing, spur, I/Q phase and wake-up time
# ============================================================================
"""Measurements on transient waveforms, shared by every bench.

Times are in seconds and voltages in volts. Differential signals are passed
as one array (P minus N). A measurement that lacks the data it needs raises
MeasureError instead of returning a number.
"""

import numpy as np


class MeasureError(ValueError):
    pass


def _window(t, v, start=None, stop=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and signal differ in shape")
    keep = np.ones(t.shape, bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if keep.sum() < 3:
        raise MeasureError(f"fewer than three samples between {start} and {stop}")
    return t[keep], v[keep]


# ----------------------------------------------------------------------------
# Zero crossings and frequency
# ----------------------------------------------------------------------------
def crossings(t, v, level=0.0, edge="rise", start=None, stop=None):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _window(t, v, start, stop)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge}")
    v0, v1 = v[index] - level, v[index + 1] - level
    return t[index] + (t[index + 1] - t[index]) * (-v0) / (v1 - v0)


def frequency(t, v, start=None, stop=None, level=0.0, least=3):
    """Mean frequency from the first to the last rising crossing in the window."""
    times = crossings(t, v, level, "rise", start, stop)
    if len(times) < least:
        raise MeasureError(f"{len(times)} rising crossings, {least} needed for a frequency")
    return (len(times) - 1) / (times[-1] - times[0])


def swing(t, v, start=None, stop=None):
    """Peak-to-peak of v over the window."""
    _, v = _window(t, v, start, stop)
    return float(v.max() - v.min())


def cycle_swings(t, v, start=None, stop=None):
    """Crossing times and the peak-to-peak of each cycle between rising crossings."""
    t, v = _window(t, v, start, stop)
    times = crossings(t, v)
    if len(times) < 2:
        raise MeasureError("fewer than two rising crossings, no whole cycle")
    edges = np.searchsorted(t, times)
    swings = np.array([v[a:b].max() - v[a:b].min() if b > a else 0.0 for a, b in zip(edges[:-1], edges[1:])])
    return times, swings


# ----------------------------------------------------------------------------
# Tones by FFT
# ----------------------------------------------------------------------------
def tones(t, v, base, periods, stop, frequencies, points_per_period=256):
    """Complex amplitudes of tones at multiples of base, over a whole number of its periods ending at stop."""
    length = periods / base
    start = stop - length
    # ngspice's last point can lie a rounding step past the requested end
    t, v = _window(t, v, start - 2e-12, stop + 1e-12)
    if t[0] > start + 1e-13:
        raise MeasureError(f"the waveform starts at {t[0]:.4g} s, after the FFT window's start {start:.4g} s")
    if t[-1] < stop - 1e-12:
        raise MeasureError(f"the waveform ends at {t[-1]:.4g} s, before the FFT window's end {stop:.4g} s")
    count = periods * points_per_period
    grid = start + np.arange(count) * (length / count)
    samples = np.interp(grid, t, v)
    spectrum = np.fft.rfft(samples) * 2 / count
    result = []
    for frequency_value in frequencies:
        ratio = frequency_value / base * periods
        bin_index = int(round(ratio))
        if abs(ratio - bin_index) > 1e-6 or bin_index >= len(spectrum):
            raise MeasureError(f"{frequency_value:g} Hz is no bin of {periods} periods of {base:g} Hz")
        result.append(spectrum[bin_index])
    return np.array(result)


def spur_dbc(t, v, spur, wanted, base, periods, stop):
    """Level of the spur against the wanted tone, in dB."""
    spur_amplitude, wanted_amplitude = np.abs(tones(t, v, base, periods, stop, [spur, wanted]))
    if wanted_amplitude <= 0:
        raise MeasureError("the wanted tone is absent")
    return float(20 * np.log10(max(spur_amplitude, 1e-30) / wanted_amplitude))


def iq_phase(t, i, q, frequency_value, periods, stop):
    """Phase of I against Q at the fundamental, in degrees; +90 when Q lags I by a quarter period."""
    amplitude_i, = tones(t, i, frequency_value, periods, stop, [frequency_value])
    amplitude_q, = tones(t, q, frequency_value, periods, stop, [frequency_value])
    if abs(amplitude_i) == 0 or abs(amplitude_q) == 0:
        raise MeasureError("I or Q has no fundamental")
    difference = np.degrees(np.angle(amplitude_i) - np.angle(amplitude_q))
    return float((difference + 180) % 360 - 180)


# ----------------------------------------------------------------------------
# Wake-up time
# ----------------------------------------------------------------------------
def valid_time(t, v, release, final_start=80e-9, final_stop=90e-9, cycles=24, tolerance=1e-3, share=0.9):
    """Time after release at which LO2 is valid, and the final frequency and swing.

    The final frequency and swing are the means over final_start to
    final_stop after release. Windows of `cycles` whole cycles start at every
    rising crossing after release. A window fails when its frequency lies
    outside `tolerance` of the final one, or when its smallest cycle swing is
    under `share` of the final swing. The valid time is the end of the last
    failing window, or the first crossing when none fails.
    """
    times, swings = cycle_swings(t, v, start=release)
    final = (times[:-1] >= release + final_start) & (times[1:] <= release + final_stop)
    if final.sum() < cycles:
        raise MeasureError(f"only {final.sum()} whole cycles in the final window, {cycles} needed")
    final_frequency = frequency(t, v, release + final_start, release + final_stop)
    final_swing = float(swings[final].mean())
    if len(times) < cycles + 1:
        raise MeasureError("fewer cycles after release than one window holds")

    last_failure = None
    for first in range(len(times) - cycles):
        span = times[first + cycles] - times[first]
        window_frequency = cycles / span
        window_swing = swings[first:first + cycles].min()
        if abs(window_frequency / final_frequency - 1) > tolerance or window_swing < share * final_swing:
            last_failure = times[first + cycles]
    valid = (last_failure if last_failure is not None else times[0]) - release
    return float(valid), float(final_frequency), final_swing


def worst(values):
    """Largest of several figures, with the index of the one that set it."""
    values = list(values)
    if not values:
        raise MeasureError("no figure to take the worst of")
    index = int(np.argmax(values))
    return values[index], index
