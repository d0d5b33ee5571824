# ============================================================================
# figures.py  bench figures from ngspice raw files
# ============================================================================
"""Turns the raw files of the transient benches into the figures they print.

Each function takes a raw plot and returns an ordered dict of figures. The
benches call them through `python3 -m atrium_lo.figures BENCH` as their post
script, which reads $SIGNOFF_DIR and prints `name = value` lines.
"""

import os
import sys
from collections import OrderedDict
from pathlib import Path

import numpy as np

from atrium_lo import measure, raw

# The wakeup bench powers the macro up in power-down, precharges the IREF
# pin, and releases PD at 5 ns with a 100 ps edge.
RELEASE = 5e-9
RELEASE_MID = RELEASE + 50e-12
F_VCO_NOMINAL = 38.4e9
RATIO_TOLERANCE = 0.005
TRAPEZOID = getattr(np, "trapezoid", None) or np.trapz


def differential(plot, positive, negative):
    return plot["time"].real, plot[f"v({positive})"].real - plot[f"v({negative})"].real


# ----------------------------------------------------------------------------
# Ratios and quadrature
# ----------------------------------------------------------------------------
def check_outputs(plot, band, start, stop):
    """Frequencies of every output pair, whether each runs at its ratio, and I/Q order."""
    found = OrderedDict()
    t, vco = differential(plot, "xdut.vcop", "xdut.vcon")
    f_vco = measure.frequency(t, vco, start, stop)
    found["f_vco_ghz"] = f_vco / 1e9
    expected = {"lo1": f_vco / 2, "lo2": f_vco * (3 / 8 if band else 1 / 4)}
    good = True
    for name in ("lo1", "lo2"):
        t, i = differential(plot, f"{name}_ip", f"{name}_in")
        _, q = differential(plot, f"{name}_qp", f"{name}_qn")
        for side, signal in (("i", i), ("q", q)):
            frequency = measure.frequency(t, signal, start, stop)
            found[f"f_{name}_{side}_ghz"] = frequency / 1e9
            good &= abs(frequency / expected[name] - 1) < RATIO_TOLERANCE
        periods = int((stop - start) * expected[name]) - 1
        phase = measure.iq_phase(t, i, q, expected[name], periods, stop)
        found[f"{name}_iq_phase_deg"] = phase
        good &= 45 < phase < 135
    return found, good


def start_time(t, v, final_swing, share=0.5, cycles=4):
    """Time after release from which every cycle swings at least share of the final swing."""
    times, swings = measure.cycle_swings(t, v, start=RELEASE)
    low = np.nonzero(swings < share * final_swing)[0]
    if len(low) and low[-1] + cycles >= len(swings):
        raise measure.MeasureError("the output never settles above half its final swing")
    return (times[low[-1] + 1] if len(low) else times[0]) - RELEASE


# ----------------------------------------------------------------------------
# Wake-up bench
# ----------------------------------------------------------------------------
# Vectors that the wakeup bench writes: those read below, and the timing
# diagram's PD, EN, bias lines and VCO tank.
WAKEUP_NODES = [
    "v(lo2_ip)", "v(lo2_in)", "v(lo2_qp)", "v(lo2_qn)", "v(lo1_ip)", "v(lo1_in)", "v(lo1_qp)", "v(lo1_qn)",
    "v(xdut.vcop)", "v(xdut.vcon)", "v(xdut.tp)", "v(xdut.tn)", "v(vcc)", "v(vddl)", "v(iref)", "v(ready)",
    "v(pd)", "v(xdut.en)", "v(xdut.bt)", "v(xdut.bs)", "i(vcc_source)", "i(vddl_source)",
    "v(xdut.xchain.d1ip)", "v(xdut.xchain.d1in)", "v(xdut.xchain.d2ip)", "v(xdut.xchain.d2in)",
    "v(xdut.xchain.d3p)", "v(xdut.xchain.d3n)", "v(xdut.xchain.mip)", "v(xdut.xchain.min)",
]


def wakeup(plot, band, lv_pairs=()):
    figures = OrderedDict()
    final_start, final_stop = RELEASE + 80e-9, RELEASE + 90e-9

    # LO2 valid time, worse of I and Q
    times = []
    for side in ("i", "q"):
        t, v = differential(plot, f"lo2_{side}p", f"lo2_{side}n")
        valid, _, _ = measure.valid_time(t, v, RELEASE)
        figures[f"t_valid_{side}_ns"] = valid * 1e9
        times.append(valid)
    figures["t_valid_ns"] = max(times) * 1e9

    # Power from both rails
    t = plot["time"].real
    keep = (t >= final_start) & (t <= final_stop)
    vcc = plot["v(vcc)"].real[keep].mean()
    vddl = plot["v(vddl)"].real[keep].mean()
    icc = -TRAPEZOID(plot["i(vcc_source)"].real[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    iddl = -TRAPEZOID(plot["i(vddl_source)"].real[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    figures["icc_ma"] = icc * 1e3
    figures["iddl_ma"] = iddl * 1e3
    figures["power_mw"] = (icc * vcc + iddl * vddl) * 1e3

    # Swings, ratios and order
    swings = OrderedDict()
    for name in ("lo1_i", "lo1_q", "lo2_i", "lo2_q"):
        t, v = differential(plot, f"{name}p", f"{name}n")
        _, cycle = measure.cycle_swings(t, v, final_start, final_stop)
        swings[name] = cycle.mean()
        figures[f"swing_{name}_mvpp"] = cycle.mean() * 1e3
    checks, good = check_outputs(plot, band, final_start, final_stop)
    figures.update(checks)
    figures["outputs_ok"] = int(good)
    figures["lo_swing_min_mvpp"] = min(swings.values()) * 1e3 if good else 0.0

    # Block swings and divider start times
    blocks = {"vco_buffer": "xdut.vco", "div1": "xdut.xchain.d1i", "div2": "xdut.xchain.d2i",
              "div3": "xdut.xchain.d3", "mixer": "xdut.xchain.mi"}
    for block, node in blocks.items():
        if block == "div3" and not band:
            continue
        t, v = differential(plot, f"{node}p", f"{node}n")
        final_swing = measure.swing(t, v, final_start, final_stop)
        figures[f"swing_{block}_mvpp"] = final_swing * 1e3
        if block.startswith("div"):
            figures[f"start_{block}_ns"] = start_time(t, v, final_swing) * 1e9

    # IREF pin, in power-down and running
    t = plot["time"].real
    iref = plot["v(iref)"].real
    figures["iref_pd_v"] = iref[(t > RELEASE - 1e-9) & (t < RELEASE)].mean()
    figures["iref_run_v"] = iref[(t >= final_start) & (t <= final_stop)].mean()

    # LO2 image at the pins, upper band
    if band:
        levels = []
        for side in ("i", "q"):
            t, v = differential(plot, f"lo2_{side}p", f"lo2_{side}n")
            base = figures[f"f_lo2_{side}_ghz"] * 1e9 / 3
            levels.append(measure.spur_dbc(t, v, base, 3 * base, base, 10, final_stop))
        figures["lo2_image_dbc"] = measure.worst(levels)[0]

    # Largest voltage across an lv device
    if lv_pairs:
        stress = 0.0
        for first, second in lv_pairs:
            a = plot[f"v({first})"].real if first != "0" else 0.0
            b = plot[f"v({second})"].real if second != "0" else 0.0
            stress = max(stress, float(np.max(np.abs(a - b))))
        figures["lv_stress_v"] = stress
    return figures


# ----------------------------------------------------------------------------
# Spectrum bench
# ----------------------------------------------------------------------------
F_SOURCE = 38.4e9
FFT_PERIODS = 10


def spectrum(plot, band):
    figures = OrderedDict()
    stop = plot["time"].real[-1]
    base = F_SOURCE / 8
    wanted = F_SOURCE * (3 / 8 if band else 1 / 4)

    # LO2 image at the pins and at the mixer output, worse of I and Q
    if band:
        pins, mixer = [], []
        for side in ("i", "q"):
            t, v = differential(plot, f"lo2_{side}p", f"lo2_{side}n")
            pins.append(measure.spur_dbc(t, v, base, wanted, base, FFT_PERIODS, stop))
            t, v = differential(plot, f"xchain.m{side}p", f"xchain.m{side}n")
            mixer.append(measure.spur_dbc(t, v, base, wanted, base, FFT_PERIODS, stop))
        figures["image_mixer_dbc"] = measure.worst(mixer)[0]
        figures["image_dbc"] = measure.worst(pins)[0]

        # third and fifth harmonics of the 4.8 GHz drive, and the quadrature
        # error they can set at most
        t, v = differential(plot, "xchain.d3p", "xchain.d3n")
        first, third, fifth = np.abs(measure.tones(t, v, base, FFT_PERIODS, stop, [base, 3 * base, 5 * base]))
        figures["div3_h3"] = third / first
        figures["div3_h5"] = fifth / first
        figures["div3_systematic_rad"] = 2 * figures["div3_h3"] / 3 + 2 * figures["div3_h5"]

    # quadrature and swing at the pins
    t, i = differential(plot, "lo2_ip", "lo2_in")
    _, q = differential(plot, "lo2_qp", "lo2_qn")
    periods = FFT_PERIODS * int(round(wanted / base))
    phase = measure.iq_phase(t, i, q, wanted, periods, stop)
    figures["iq_phase_deg"] = phase
    figures["quad_error_deg"] = phase - 90.0
    figures["swing_lo2_mvpp"] = min(measure.swing(t, i, stop - FFT_PERIODS / base, stop),
                                    measure.swing(t, q, stop - FFT_PERIODS / base, stop)) * 1e3
    for name in ("lo2_i", "lo2_q"):
        t, v = differential(plot, f"{name}p", f"{name}n")
        figures[f"f_{name}_ghz"] = measure.frequency(t, v, stop - FFT_PERIODS / base, stop) / 1e9
    return figures


# ----------------------------------------------------------------------------
# DIV2 mismatch bench
# ----------------------------------------------------------------------------
F_DIV2 = 9.6e9
DIV2_PERIODS = 20


def div2_mismatch(plot, band):
    figures = OrderedDict()
    stop = plot["time"].real[-1]
    start = stop - DIV2_PERIODS / F_DIV2

    # quadrature and swing at the quads, behind the polyphase filter
    t, i = differential(plot, "lip", "lin")
    _, q = differential(plot, "lqp", "lqn")
    phase = measure.iq_phase(t, i, q, F_DIV2, DIV2_PERIODS, stop)
    figures["div2_iq_phase_deg"] = phase
    figures["div2_quad_error_deg"] = phase - 90.0
    figures["div2_swing_mvpp"] = min(measure.swing(t, i, start, stop), measure.swing(t, q, start, stop)) * 1e3
    figures["f_div2_ghz"] = measure.frequency(t, i, start, stop) / 1e9

    # the same at DIV2's own outputs, ahead of the filter
    t, i = differential(plot, "d2ip", "d2in")
    _, q = differential(plot, "d2qp", "d2qn")
    figures["latch_quad_error_deg"] = measure.iq_phase(t, i, q, F_DIV2, DIV2_PERIODS, stop) - 90.0
    figures["latch_swing_mvpp"] = min(measure.swing(t, i, start, stop), measure.swing(t, q, start, stop)) * 1e3

    # quadrature at the LO2 pins, over the same window
    wanted = F_DIV2 * (3 / 2 if band else 1)
    t, i = differential(plot, "lo2_ip", "lo2_in")
    _, q = differential(plot, "lo2_qp", "lo2_qn")
    periods = int(round(DIV2_PERIODS * wanted / F_DIV2))
    figures["lo2_quad_error_deg"] = measure.iq_phase(t, i, q, wanted, periods, stop) - 90.0

    # DIV2's supply current
    t = plot["time"].real
    keep = t >= start
    figures["icc_div2_ma"] = -TRAPEZOID(plot["i(vcc_div2)"].real[keep], t[keep]) / (t[keep][-1] - t[keep][0]) * 1e3
    return figures


# ----------------------------------------------------------------------------
# Command line, as a bench's post script
# ----------------------------------------------------------------------------
def main(argv):
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    band = int(float(os.environ.get("SIGNOFF_BAND", argv[2] if len(argv) > 2 else 1)))
    plot = raw.read(folder / f"{bench}.raw")
    if bench == "spectrum":
        figures = spectrum(plot, band)
    elif bench == "div2_mismatch":
        figures = div2_mismatch(plot, band)
    else:
        raise SystemExit(f"no figures for bench {bench}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
