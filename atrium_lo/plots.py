# ============================================================================
# plots.py  datasheet plots from bench raw files
# ============================================================================
"""Plots of bench waveforms for the datasheet and the README.

`python3 -m atrium_lo.plots wakeup RAW PNG` plots LO2 I and Q after
power-down release, with READY.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from atrium_lo import raw
from atrium_lo.figures import RELEASE, differential


def wakeup(raw_path, png_path):
    plot = raw.read(raw_path)
    t, i = differential(plot, "lo2_ip", "lo2_in")
    _, q = differential(plot, "lo2_qp", "lo2_qn")
    ready = plot["v(ready)"].real
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, height_ratios=[3, 1])
    after = (t - RELEASE) * 1e9
    top.plot(after, i * 1e3, linewidth=0.4, label="LO2 I")
    top.plot(after, q * 1e3, linewidth=0.4, label="LO2 Q")
    top.set_ylabel("differential (mV)")
    top.legend(loc="upper left")
    top.grid(alpha=0.3)
    bottom.plot(after, ready, color="black", linewidth=0.8)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time after PD release (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "wakeup":
        raise SystemExit("usage: python3 -m atrium_lo.plots wakeup RAW PNG")
    wakeup(sys.argv[2], sys.argv[3])
