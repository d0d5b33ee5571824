#!/usr/bin/env python3
# =============================================================================
# wakeup.py  VCO tune search, then whole-macro wake-up
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from atrium_lo import figures, measure, noise, probes, raw  # noqa: E402
from atrium_lo.bench import (CPU_SECONDS, ROOT, STDCELLS, SimulationError, difference,  # noqa: E402
                             environment, largest_by_cell, macro_files, numbered, parameters,
                             run, scalar)

TARGET_HZ = 38.4e9
VTUNE_FULL = 1.2
VTUNE_LOW = 0.12
VTUNE_HIGH = 1.08
VTUNE_START = 0.6
VTUNE_SECOND = 0.35
TOLERANCE = 2e-4
SEARCH_RUNS = 8
CODES = (0, 1, 2, 3)
START_CODE = 1
NEAR_VTUNE = 0.1

# Where each locked corner's search starts: the code and VTUNE found in the
# sign-off run at 342304a, with the settled slope there (GHz per volt, from
# its last two readings at that code). A first long run at that setting
# reads the settled frequency at once; where the design has moved it, a step
# along the slope follows, then the search of old. A corner not listed
# starts from START_CODE and VTUNE_START.
START = {
    "tt": (1, 0.5236, -5.0e9),
    "ss": (1, 0.2759, -2.7e9),
    "ss_cold": (1, 0.3759, -4.6e9),
    "ff": (3, 0.7283, -1.75e9),
}
PRIOR_SPAN = 0.2

# Tune runs power up in the running state, kicked while the bias rises, so
# only the VCO's start-up and thermal settling come before the frequency,
# which is read late.
TUNE_STOP = 11e-9
TUNE_WINDOW = 2e-9

# The VCO's devices are still warming at 11 ns: at tt the frequency falls
# by another 0.12% before it settles near 25 ns. The first tune run of a
# corner runs to 25 ns and reads both windows; their difference corrects
# every later short run to its settled frequency. The difference moves with
# VTUNE (at ss 70 MHz at 0.6 V, 5 MHz at 0.28 V), so a second long run at
# the setting found renews it there; each reading takes the offset drawn
# linearly in VTUNE between the long runs, and the search resumes from the
# readings if the target is then missed.
SETTLED_STOP = 25e-9
CONFIRM_RUNS = 2
TUNE_KICK_START = 2e-9
TUNE_KICK_LENGTH = 3e-9

# Every run powers up from zero (uic): the kit's HBT self-heating network
# lets no operating point converge at ff with the devices off or cold.
# 100 uA alone takes some 15 ns to charge the IREF pin (0.68 pF) to its
# power-down level, which in use it reached long before a release. The
# whole run adds 1 mA for 0.8 ns once VCC is up, which brings the pin
# within 25 mV of that level by the release at 5 ns (bias block alone at
# tt, ss and ss_cold: +14, +25 and -18 mV); the source's clamp still holds
# it below 2.3 V. The tune runs start it at about its running level
# instead, so that the bias comes up at once.
POWER_UP = """vcc_source   vcc    0      pwl(0 0 1n {vdd})
vddl_source  vddl   0      pwl(0 0 1n {vddl})"""
IREF_RUNNING = ".ic v(iref)=1.8"

RELEASE = figures.RELEASE
WAKE_STOP = RELEASE + 90e-9
VCE_FROM = RELEASE + 20e-9

# Integration settings shared by the tune runs and the whole run, because
# the method alone moves the VCO frequency by about 0.2%. Plain trapezoidal
# integration rings on the bias turn-on at ss_cold and stops with a time
# step too small, so xmu takes it 2% toward backward Euler. The solver is
# ngspice's default Sparse: KLU stopped the run at ff and -40 C in
# power-down at a CLK edge, where the off devices' conductances are tiny,
# and Sparse gives the same figures at tt to within 0.01% for 10% more CPU.
OPTIONS = ".options method=trap xmu=0.49 reltol=1e-3"


# The trapezoidal phase error grows with the square of the step, so the tune
# runs, whose few devices would let the step grow to 1.3 ps, take the step
# that the whole macro's own accuracy sets (0.65 to 0.7 ps at tt). Left to
# their own step they read the VCO 0.6% below the whole run.
TMAX = "0.7p"

# -----------------------------------------------------------------------------
# Tune search: VCO, bias, buffer and DIV1 with its own loads
# -----------------------------------------------------------------------------
def tune_deck(header, netlist, params, code, vtune, seed, stop=TUNE_STOP):
    return f"""VCO tune run, code {code}, VTUNE {vtune:.4f} V
.include {header}
.include {netlist}
.include {STDCELLS}
.include {ROOT / 'benches/iref_source.inc'}
.include {ROOT / 'benches/div1_load.inc'}
{params}
{OPTIONS}

{POWER_UP}
{IREF_RUNNING}
xiref      iref   iref_source
ven        en     0      {{vdd}}
venb       enb    0      0
vc0        c0src  0      {1.2 if code & 1 else 0}
rc0        c0src  coarse0 1k
vc1        c1src  0      {1.2 if code & 2 else 0}
rc1        c1src  coarse1 1k
vtu        vtsrc  0      {vtune:.5f}
rtu        vtsrc  vtune  1k

xbias      iref   bt     bt     bs     bs     en     enb    vcc    0      bias
xcore      vcc    0      bt     enb    tp     tn     vco_core
xtank      0      vddl   en     vtune  coarse0 coarse1 tp   tn     vco_tank
xvbuf      vcc    0      bs     tp     tn     vcop   vcon   vco_buffer

* DIV1 with its wires and the inputs it drives in the macro
xload      vcc    0      bs     vcop   vcon   div1_load

{noise.sources({"tank": ("tp", "tn")}, TUNE_KICK_START, TUNE_KICK_LENGTH, seed)}

.tran {TMAX} {stop:.4g} 0 {TMAX} uic
.control
save v(vcop) v(vcon) v(tp) v(tn)
run
write tune.raw
.endc
.end
"""


class Tuner:
    """Settled VCO frequency at a code and VTUNE. Long runs read both the
    11 ns and the settled window, and their difference (the thermal offset)
    corrects the short runs; each setting is run once, and its 11 ns reading
    is kept, so that a renewed offset corrects the readings already made."""

    def __init__(self, folder, header, netlist, params, seed):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.params, self.seed = params, seed
        self.count = 0
        self.readings = {}
        self.longs = []

    def is_long(self, code, vtune):
        """Whether a long run was made at this setting."""
        return any(run[0] == code and round(run[1], 4) == round(vtune, 4) for run in self.longs)

    @property
    def offset(self):
        """Thermal offset of the latest long run."""
        return self.longs[-1][2] if self.longs else None

    def offset_at(self, code, vtune):
        """Offset at a setting, drawn linearly in VTUNE between the long runs
        of that code, or of every code where it has none, and held past the
        end ones: it moves strongly with VTUNE, and a step in it would bend
        the corrected curve."""
        runs = [run for run in self.longs if run[0] == code] or self.longs
        if len({run[1] for run in runs}) < 2:
            return min(runs, key=lambda run: abs(run[1] - vtune))[2]
        tunes, offsets = zip(*sorted((run[1], run[2]) for run in runs))
        return float(np.interp(vtune, tunes, offsets))

    def frequency(self, code, vtune):
        """Settled frequency: the first run is long, later ones short."""
        key = (code, round(vtune, 4))
        if key not in self.readings:
            self._run(code, vtune, long=not self.longs)
        return self.corrected(code, vtune)

    def settled(self, code, vtune):
        """A long run at the found setting, which renews the offset there."""
        self._run(code, vtune, long=True)
        return self.corrected(code, vtune)

    def corrected(self, code, vtune):
        short = self.readings[(code, round(vtune, 4))]
        return short - self.offset_at(code, vtune) if short > 0 else 0.0

    def points(self, code):
        """Readings made at a code, in the order run, each corrected."""
        return [(vtune, self.corrected(code, vtune))
                for (each, vtune) in self.readings if each == code]

    def _run(self, code, vtune, long):
        self.count += 1
        name = f"tune_{self.count:02d}"
        stop = SETTLED_STOP if long else TUNE_STOP
        text = tune_deck(self.header, self.netlist, self.params, code, vtune, self.seed, stop)
        plot, _ = run(self.folder, name, text.replace("write tune.raw", f"write {name}.raw"))
        t, v = figures.differential(plot, "vcop", "vcon")
        try:
            short = measure.frequency(t, v, TUNE_STOP - TUNE_WINDOW, TUNE_STOP)
            late = measure.frequency(t, v, stop - TUNE_WINDOW, stop)
        except measure.MeasureError:
            short = late = 0.0
        if long:
            if late <= 0:
                raise SimulationError(f"code {code}: the VCO does not run in a long tune run")
            self.longs.append((code, vtune, short - late))
        key = (code, round(vtune, 4))
        self.readings.pop(key, None)
        self.readings[key] = short
        print(f"tune run {self.count}: code {code}, VTUNE {vtune:.4f} V, {short / 1e9:.4f} GHz at "
              f"{TUNE_STOP * 1e9:.0f} ns, {self.corrected(code, vtune) / 1e9:.4f} GHz settled"
              f"{' (long run)' if long else ''}", file=sys.stderr)


def start_of(corner):
    """Start code and prior (code, VTUNE, slope) of a corner's search."""
    if corner in START:
        return START[corner][0], START[corner]
    return START_CODE, None


def prior_shape(prior):
    """A straight curve through the start setting along its slope."""
    _, vtune, slope = prior
    return [(vtune + step, TARGET_HZ + slope * step)
            for step in (-PRIOR_SPAN, 0.0, PRIOR_SPAN)]


def tune(tuner, corner=None):
    """Search with short runs, then confirm the setting with a long run,
    unless the setting found was itself a long run. Its
    renewed offset corrects the readings already made at that code, and the
    search goes on from them if the target is then missed: the offset moves
    strongly with VTUNE (at ss from 70 MHz at 0.6 V to 5 MHz at 0.28 V)."""
    first, prior = start_of(corner)
    code, vtune, hertz, _ = search(tuner, first, prior)
    for _ in range(CONFIRM_RUNS):
        if not tuner.is_long(code, vtune):
            hertz = tuner.settled(code, vtune)
        if abs(hertz / TARGET_HZ - 1) < TOLERANCE:
            break
        code, vtune, hertz, _ = search(tuner, code, prior)
    return code, vtune, hertz, tuner.count


def next_vtune(points):
    """Inverse quadratic interpolation through the three points nearest the
    target, which follows the varactor's bent curve; a secant step through
    the last two where the three give no single answer."""
    (v0, f0), (v1, f1) = points[-2], points[-1]
    secant = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
    if len(points) < 3:
        return secant
    nearest = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:3]
    (va, fa), (vb, fb), (vc, fc) = nearest
    if len({fa, fb, fc}) < 3:
        return secant
    target = TARGET_HZ
    guess = (va * (target - fb) * (target - fc) / ((fa - fb) * (fa - fc))
             + vb * (target - fa) * (target - fc) / ((fb - fa) * (fb - fc))
             + vc * (target - fa) * (target - fb) / ((fc - fa) * (fc - fb)))
    low, high = min(va, vb, vc), max(va, vb, vc)
    span = high - low
    return guess if low - span <= guess <= high + span else secant


def linear(xs, ys, x):
    """Piecewise-linear interpolation, extended past the ends along the end
    segments."""
    order = np.argsort(xs)
    xs, ys = np.asarray(xs, float)[order], np.asarray(ys, float)[order]
    if x <= xs[0]:
        return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    if x >= xs[-1]:
        return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return float(np.interp(x, xs, ys))


def shape_step(shape, vtune, hertz):
    """VTUNE at which a neighbouring code's curve, moved to pass through
    this reading, reaches the target. The codes' curves differ by a shift
    that changes little along VTUNE, so the neighbour's shape carries the
    bend of the varactor that a secant step misses."""
    tunes, freqs = zip(*shape)
    shift = hertz - linear(tunes, freqs, vtune)
    return linear(freqs, tunes, TARGET_HZ - shift)


def neighbour_shape(tuner, code):
    """Readings of the code read most, if another code has at least three."""
    best = max((tuner.points(other) for other in CODES if other != code), key=len)
    return best if len(best) >= 3 else None


def search(tuner, code=START_CODE, prior=None):
    """Coarse code and VTUNE at which the VCO runs at the target. A code with
    three readings of its own takes secant and inverse quadratic steps; one
    with fewer takes its neighbour's curve moved through its latest reading,
    until its last two readings lie close; a prior (code, VTUNE, slope)
    gives its code a first reading at that VTUNE and a straight curve in
    place of a neighbour's. When the solution lies outside
    the middle 80% of VTUNE, the neighbouring code toward it takes over:
    more coarse capacitance lowers the frequency."""
    visited = set()
    while code in CODES and code not in visited:
        visited.add(code)
        points = tuner.points(code)
        shape = neighbour_shape(tuner, code) if len(points) < 3 else None
        if prior and prior[0] == code and len(points) < 3 and not shape:
            shape = prior_shape(prior)
            if not points:
                points = [(prior[1], tuner.frequency(code, prior[1]))]
        if shape and not points:
            points = [(shape[-1][0], tuner.frequency(code, shape[-1][0]))]
        elif not shape and len(points) < 2:
            for vtune in (VTUNE_START, VTUNE_SECOND):
                tuner.frequency(code, vtune)
            points = tuner.points(code)
        wanted = None
        for _ in range(SEARCH_RUNS):
            v1, f1 = points[-1]
            if f1 <= 0 or (len(points) > 1 and (points[-2][1] <= 0 or points[-2][1] == f1)):
                raise SimulationError(f"code {code}: the VCO does not run or does not tune")
            if abs(f1 / TARGET_HZ - 1) < TOLERANCE:
                wanted = v1
                break
            near = len(points) > 1 and abs(points[-2][0] - v1) < NEAR_VTUNE
            wanted = shape_step(shape, v1, f1) if shape and not near else next_vtune(points)
            if not VTUNE_LOW / 2 <= wanted <= VTUNE_FULL - VTUNE_LOW / 2:
                break
            points.append((wanted, tuner.frequency(code, wanted)))
        vtune, hertz = points[-1]
        if abs(hertz / TARGET_HZ - 1) < TOLERANCE and VTUNE_LOW <= vtune <= VTUNE_HIGH:
            return code, vtune, hertz, tuner.count
        if VTUNE_LOW <= wanted <= VTUNE_HIGH:
            raise SimulationError(f"code {code}: the search did not converge in {SEARCH_RUNS} steps")
        curve = shape if shape and len(shape) > len(points) else points
        falling = (curve[-1][1] - curve[0][1]) * (curve[-1][0] - curve[0][0]) < 0
        below = wanted < VTUNE_LOW
        code += -1 if below == falling else 1
    raise SimulationError("no coarse code reaches 38.4 GHz inside the middle 80% of VTUNE")


# -----------------------------------------------------------------------------
# Whole macro
# -----------------------------------------------------------------------------
def wake_deck(header, netlist, params, top, code, vtune, stress):
    return f"""Whole-macro wake-up, code {code}, VTUNE {vtune:.4f} V
.include {header}
.include {netlist}
.include {STDCELLS}
.include {top}
.include {ROOT / 'benches/iref_source.inc'}
.include {ROOT / 'benches/noise_wakeup.inc'}
{params}
{OPTIONS}

* supplies and reference
{POWER_UP}
xiref        iref   iref_source
ipre         0      iref   pwl(0 0 1n 0 1.05n 1m 1.85n 1m 1.9n 0)

* logic pins through 1 kohm and 20 fF, with 100 ps edges
vtune_source vtsrc  0      {vtune:.5f}
rtune        vtsrc  vtune  1k
vcoarse0     c0src  0      {"{vddl}" if code & 1 else 0}
vcoarse1     c1src  0      {"{vddl}" if code & 2 else 0}
rcoarse0     c0src  coarse0 1k
rcoarse1     c1src  coarse1 1k
* CLK low at the release, its first rise 1.95 ns after the release's midpoint
vclk         clksrc 0      pulse(0 {{vddl}} 7n 100p 100p 4.9n 10n)
vrst         rstsrc 0      {{vddl}}
vpd          pdsrc  0      pwl(0 {{vddl}} {RELEASE:.4g} {{vddl}} {RELEASE + 100e-12:.4g} 0)
vband        bandsrc 0     {{vddl*band}}
rclk         clksrc clk    1k
rrst         rstsrc rst_n  1k
rpd          pdsrc  pd     1k
rband        bandsrc band  1k
cclk         clk    0      20f
crst         rst_n  0      20f
cpd          pd     0      20f
cband        band   0      20f

* macro and pin loads
* 50 fF on each LO pin. Each swing is the differential peak-to-peak of a
* pair, and the LO swing and image figures hold for this load: a heavier
* load lowers the swing and raises the image.
xdut vcc vddl 0 iref vtune coarse0 coarse1 clk rst_n pd band ready
+ lo1_ip lo1_in lo1_qp lo1_qn lo2_ip lo2_in lo2_qp lo2_qn atrium_lo
cl1 lo1_ip 0 50f
cl2 lo1_in 0 50f
cl3 lo1_qp 0 50f
cl4 lo1_qn 0 50f
cl5 lo2_ip 0 50f
cl6 lo2_in 0 50f
cl7 lo2_qp 0 50f
cl8 lo2_qn 0 50f
crdy ready 0 10f

.tran {TMAX} {WAKE_STOP:.4g} 0 {TMAX} uic
.control
{stress.saves}
{probes.save_lines(figures.WAKEUP_NODES)}
save v.xiref.vlimit#branch
run
rusage totaltime
{stress.measures}
meas tran iref_limit_a avg i(v.xiref.vlimit) from={RELEASE + 80e-9:.4g} to={RELEASE + 90e-9:.4g}
meas tran ready_rise_s when v(ready)=0.6 rise=1
write wakeup.raw {" ".join(figures.WAKEUP_NODES)}
.endc
.end
"""


class StressMeasures:
    """Saves and measures for the largest Vce of every npn13G2 once running,
    and the largest voltage across any lv device from release on, through
    wake-up and operation; the supplies' own power-up ramp is left out."""

    def __init__(self, texts):
        self.devices = probes.hbt_devices(texts)
        self.pairs = probes.lv_pairs(texts)
        nodes = {node for _, _, c, e in self.devices for node in (c, e)}
        nodes |= {node for pair in self.pairs for node in pair}
        self.saves = probes.save_lines(f"v({node})" for node in sorted(nodes - {"0"}))
        lines = []
        for number, (_, _, collector, emitter) in enumerate(self.devices):
            lines.append(f"let delta = {difference(collector, emitter)}")
            lines.append(f"meas tran vce_{number:04d} max delta from={VCE_FROM:.4g} to={WAKE_STOP:.4g}")
        for number, (first, second) in enumerate(self.pairs):
            lines.append(f"let delta = {difference(first, second)}")
            for kind in ("max", "min"):
                lines.append(f"meas tran lv{kind}_{number:04d} {kind} delta from={RELEASE:.4g} to={WAKE_STOP:.4g}")
        self.measures = "\n".join(lines)

    def largest_vce(self, logged):
        return largest_by_cell(numbered(logged, "vce", len(self.devices)), self.devices)

    def lv_stress(self, logged):
        highs = numbered(logged, "lvmax", len(self.pairs))
        lows = numbered(logged, "lvmin", len(self.pairs))
        return max(max(abs(highs[number]), abs(lows[number])) for number in range(len(self.pairs)))


def wake(folder, header, netlist, band, params, seed):
    """Tune search, then the whole macro; returns the printed figures."""
    results = {}
    tuner = Tuner(folder, header, netlist, params, seed)
    code, vtune, hertz, runs = tune(tuner, os.environ.get("SIGNOFF_CORNER"))
    results.update(code=code, vtune_v=vtune, vtune_pct=vtune / VTUNE_FULL * 100,
                   f_tune_ghz=hertz / 1e9, tune_runs=runs,
                   tune_thermal_offset_mhz=tuner.offset / 1e6)

    top, wrapper = macro_files(folder)
    texts = [netlist.read_text(), top.read_text(), wrapper.read_text(), STDCELLS.read_text()]
    stress = StressMeasures(texts)
    plot, logged = run(folder, "wakeup", wake_deck(header, netlist, params, top, code, vtune, stress))
    if plot["time"].real[-1] < WAKE_STOP * 0.999:
        raise SimulationError(f"the whole run ended at {plot['time'].real[-1]:.4g} s")
    results.update(figures.wakeup(plot, band))
    results["lv_stress_v"] = stress.lv_stress(logged)
    results["ready_delay_ns"] = (scalar(logged, "ready_rise_s") - figures.RELEASE_MID) * 1e9
    results["iref_current_ua"] = (100e-6 - scalar(logged, "iref_limit_a")) * 1e6
    blocks = stress.largest_vce(logged)
    for cell, (value, _) in sorted(blocks.items()):
        results[f"vce_max_{cell}_v"] = value
    worst_cell = max(blocks, key=lambda cell: blocks[cell][0])
    results["vce_max_v"] = blocks[worst_cell][0]
    wanted = TARGET_HZ * (3 / 8 if band else 1 / 4)
    results["f_lo2_target_error_pct"] = (results["f_lo2_i_ghz"] * 1e9 / wanted - 1) * 100
    print(f"largest Vce at {blocks[worst_cell][1]}", file=sys.stderr)
    results["cpu_tune_s"] = sum(seconds for name, seconds in CPU_SECONDS.items() if name.startswith("tune"))
    results["cpu_whole_run_s"] = CPU_SECONDS["wakeup"]
    return results


def main():
    folder, header, netlist, band = environment()
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)

    params = parameters(header, band) + "\n.param hbt_selft=1"
    results = wake(folder, header, netlist, band, params, seed)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, raw.RawError, KeyError, OSError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
