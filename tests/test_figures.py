# ============================================================================
# test_figures.py  bench figures on synthetic macro waveforms
# ============================================================================
import numpy as np
import pytest

from atrium_lo import figures, raw

STEP = 1e-12
STOP = figures.RELEASE + 90e-9


def macro_plot(band=1, swap_lo2=False, lo1_ratio=0.5, lo2_amplitude=0.3):
    """Waveforms of a macro that wakes at release and runs at its ratios."""
    t = np.arange(0, STOP + STEP / 2, STEP)
    on = np.clip((t - figures.RELEASE) / 10e-9, 0, 1)
    f_vco = 38.4e9
    f_lo2 = f_vco * (3 / 8 if band else 1 / 4)
    plot = raw.Plot("synthetic", "Transient Analysis", "real")
    vectors = {"time": t, "v(vcc)": np.full_like(t, 3.3), "v(vddl)": np.full_like(t, 1.2),
               "i(vcc_source)": np.full_like(t, -0.05), "i(vddl_source)": np.full_like(t, -1e-5)}

    def pair(name, frequency, amplitude, lag):
        signal = amplitude * on * np.cos(2 * np.pi * frequency * t - np.radians(lag))
        vectors[f"v({name}p)"] = 3.0 + signal / 2
        vectors[f"v({name}n)"] = 3.0 - signal / 2

    pair("xdut.vco", f_vco, 0.4, 0)
    vectors["v(xdut.vcop)"] = vectors.pop("v(xdut.vcop)")
    pair("xdut.xchain.d1i", f_vco / 2, 0.6, 0)
    pair("xdut.xchain.d2i", f_vco / 4, 0.6, 0)
    pair("xdut.xchain.d3", f_vco / 8, 0.4, 0)
    pair("xdut.xchain.mi", f_lo2, 0.4, 0)
    vectors["v(iref)"] = np.full_like(t, 1.8)
    pair("lo1_i", f_vco * lo1_ratio, 0.5, 0)
    pair("lo1_q", f_vco * lo1_ratio, 0.5, 90)
    pair("lo2_i", f_lo2, lo2_amplitude, 90 if swap_lo2 else 0)
    pair("lo2_q", f_lo2, lo2_amplitude, 0 if swap_lo2 else 90)
    plot.vectors = vectors
    return plot


def test_good_macro_prints_its_smallest_swing():
    found = figures.wakeup(macro_plot(), band=1)
    assert found["outputs_ok"] == 1
    assert found["lo_swing_min_mvpp"] == pytest.approx(600, rel=0.01)
    assert found["power_mw"] == pytest.approx(165.0, rel=0.01)
    assert 9 < found["t_valid_ns"] < 12


def test_swapped_lo2_quadrature_prints_zero():
    found = figures.wakeup(macro_plot(swap_lo2=True), band=1)
    assert found["lo2_iq_phase_deg"] == pytest.approx(-90, abs=0.5)
    assert found["outputs_ok"] == 0
    assert found["lo_swing_min_mvpp"] == 0


def test_wrong_ratio_prints_zero():
    found = figures.wakeup(macro_plot(lo1_ratio=0.25), band=1)
    assert found["outputs_ok"] == 0
    assert found["lo_swing_min_mvpp"] == 0


def test_band_sets_the_expected_ratio():
    assert figures.wakeup(macro_plot(band=0), band=0)["outputs_ok"] == 1
    assert figures.wakeup(macro_plot(band=0), band=1)["outputs_ok"] == 0


def test_image_and_start_times():
    plot = macro_plot()
    t = plot["time"]
    image = 0.03 * np.cos(2 * np.pi * 4.8e9 * t)
    plot.vectors["v(lo2_ip)"] = plot.vectors["v(lo2_ip)"] + image / 2
    plot.vectors["v(lo2_in)"] = plot.vectors["v(lo2_in)"] - image / 2
    found = figures.wakeup(plot, band=1)
    assert found["lo2_image_dbc"] == pytest.approx(20 * np.log10(0.03 / 0.3), abs=0.1)
    assert found["start_div1_ns"] == pytest.approx(5.0, abs=0.2)
    assert found["iref_run_v"] == pytest.approx(1.8)


# ----------------------------------------------------------------------------
# Spectrum bench
# ----------------------------------------------------------------------------
def spectrum_plot(third, fifth):
    """Chain waveforms over 8 ns with the given harmonics on the 4.8 GHz drive."""
    t = np.arange(0, 8e-9 + STEP / 2, STEP)
    base = figures.F_SOURCE / 8
    plot = raw.Plot("synthetic", "Transient Analysis", "real")
    vectors = {"time": t}

    def pair(name, signal):
        vectors[f"v({name}p)"] = 3.0 + signal / 2
        vectors[f"v({name}n)"] = 3.0 - signal / 2

    drive = 0.2 * (np.cos(2 * np.pi * base * t) + third * np.cos(6 * np.pi * base * t)
                   + fifth * np.cos(10 * np.pi * base * t))
    pair("xchain.d3", drive)
    for side, lag in (("i", 0), ("q", 90)):
        wanted = 0.3 * np.cos(2 * np.pi * 3 * base * t - np.radians(lag))
        image = 0.01 * np.cos(2 * np.pi * base * t)
        pair(f"lo2_{side}", wanted + image)
        pair(f"xchain.m{side}", wanted + image)
    plot.vectors = vectors
    return plot


# ----------------------------------------------------------------------------
# DIV2 mismatch bench
# ----------------------------------------------------------------------------
def div2_plot(quad_lag=92.0, latch_lag=95.0, icc=-4.9e-3):
    """DIV2 bench waveforms: the quads' and the latches' Q lagging I by the given angles."""
    t = np.arange(0, 8e-9 + STEP / 2, STEP)
    plot = raw.Plot("synthetic", "Transient Analysis", "real")
    vectors = {"time": t, "i(vcc_div2)": np.full_like(t, icc)}

    def pair(name, amplitude, lag, frequency=9.6e9):
        signal = amplitude * np.cos(2 * np.pi * frequency * t - np.radians(lag))
        vectors[f"v({name}p)"] = 3.1 + signal / 2
        vectors[f"v({name}n)"] = 3.1 - signal / 2

    pair("li", 0.55, 0)
    pair("lq", 0.55, quad_lag)
    pair("d2i", 0.57, 0)
    pair("d2q", 0.57, latch_lag)
    pair("lo2_i", 0.68, 0)
    pair("lo2_q", 0.68, 90)
    plot.vectors = vectors
    return plot


def test_spectrum_prints_drive_harmonics_and_their_bound():
    found = figures.spectrum(spectrum_plot(third=0.006, fifth=0.0005), band=1)
    assert found["div3_h3"] == pytest.approx(0.006, rel=0.01)
    assert found["div3_h5"] == pytest.approx(0.0005, rel=0.02)
    assert found["div3_systematic_rad"] == pytest.approx(2 * 0.006 / 3 + 2 * 0.0005, rel=0.01)
    assert found["quad_error_deg"] == pytest.approx(0, abs=0.05)
    assert found["image_dbc"] == pytest.approx(20 * np.log10(0.01 / 0.3), abs=0.1)


def test_div2_mismatch_reads_quads_and_latches():
    found = figures.div2_mismatch(div2_plot(), band=0)
    assert found["div2_quad_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert found["latch_quad_error_deg"] == pytest.approx(5.0, abs=0.01)
    assert found["div2_swing_mvpp"] == pytest.approx(1100, rel=0.01)
    assert found["lo2_quad_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert found["icc_div2_ma"] == pytest.approx(4.9)
