#!/usr/bin/env python3
# =============================================================================
# vco_tuning.py  VCO frequency per coarse code and tune search
# =============================================================================

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from atrium_lo.measure import MeasureError, frequency  # noqa: E402
from atrium_lo.raw import RawError, read  # noqa: E402

TARGET_HZ = 38.4e9
VTUNE_FULL = 1.2
VTUNE_LOW = 0.12
VTUNE_HIGH = 1.08
SEARCH_STEPS = 4
TSTOP = 4.0e-9
TMAX = 0.5e-12
WINDOW = 1.5e-9

# Seeded start-up current across the tank. 2 uA rms over 10 ps steps is the
# thermal noise of a 3 mS tank in a 50 GHz band, and it is removed after 2 ns
# because every PWL corner forces a time point.
NOISE_RMS = 2e-6
NOISE_STEP = 10e-12
NOISE_STOP = 2e-9

IREF_SOURCE = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'iref_source.inc')
DIV1_LOAD = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'div1_load.inc')


class SimulationError(RuntimeError):
    pass


def vector(plot, name):
    for key in (name, f'v({name})'):
        if key in plot:
            return plot[key].real
    raise SimulationError(f'vector {name} missing from raw file')


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def noise_source(seed):
    generator = np.random.default_rng(seed)
    steps = int(round(NOISE_STOP / NOISE_STEP))
    values = generator.normal(0.0, NOISE_RMS, steps)
    points = ['0 0']
    for index, value in enumerate(values, start=1):
        points.append(f'{index * NOISE_STEP:.4e} {value:.4e}')
    points.append(f'{NOISE_STOP + NOISE_STEP:.4e} 0')
    return 'inoise tn tp pwl(' + ' '.join(points) + ')'


def netlist_text(path, depth=0):
    text = open(path).read().lower()
    if depth < 3:
        for line in text.splitlines():
            words = line.split()
            if len(words) > 1 and words[0] == '.include':
                child = os.path.join(os.path.dirname(path), words[1].strip('"\''))
                if os.path.exists(child):
                    text += netlist_text(child, depth + 1)
    return text


def missing_lines(header_path, netlist_path, vdd):
    text = open(header_path).read().lower()
    lines = []
    # The passives are listed cells, but a netlist without them still runs.
    if '.subckt transformer_q' not in netlist_text(netlist_path):
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        lines.append(f'.include {os.path.join(root, "circuits", "passives.spice")}')
    if 'vdd' not in text.replace('vddl', ''):
        lines.append(f'.param vdd={vdd}')
    if 'vddl' not in text:
        lines.append('.param vddl=1.2')
    return '\n'.join(lines)


def deck(code, vtune, header, netlist, params, seed):
    coarse0 = 1.2 if code & 1 else 0.0
    coarse1 = 1.2 if code & 2 else 0.0
    return f"""VCO tuning, code {code}, VTUNE {vtune:.4f} V
.include {header}
.include {netlist}
.include {IREF_SOURCE}
.include {DIV1_LOAD}
{params}

* supplies and controls
vcc    vcc    0      {{vdd}}
vddl   vddl   0      {{vddl}}
ven    ensrc  0      {{vdd}}
ren    ensrc  en     1k
venb   enbsrc 0      0
renb   enbsrc enb    1k
vc0    c0src  0      {coarse0}
rc0    c0src  coarse0 1k
vc1    c1src  0      {coarse1}
rc1    c1src  coarse1 1k
vtu    vtsrc  0      {vtune:.5f}
rtu    vtsrc  vtune  1k

* reference and bias block
xiref  iref   iref_source
xbias  iref   bt     bt     bs     bs     en     enb    vcc    0      bias

* oscillator and buffer
xcore  vcc    0      bt     enb    tp     tn     vco_core
xtank  0      vddl   en     vtune  coarse0 coarse1 tp tn  vco_tank
xbuf   vcc    0      bs     tp     tn     vcop   vcon   vco_buffer

* DIV1 with its wires and the inputs it drives in the macro
xload  vcc    0      bs     vcop   vcon   div1_load

* start-up noise
{noise_source(seed)}

.options method=gear reltol=1e-4
.save v(tp) v(tn) v(vcop) v(vcon)
.tran {TMAX:.3e} {TSTOP:.3e} 0 {TMAX:.3e}
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class Bench:
    def __init__(self):
        self.header = os.path.abspath(os.environ['SIGNOFF_HEADER'])
        self.netlist = os.path.abspath(os.environ['SIGNOFF_NETLIST'])
        self.folder = os.path.abspath(os.environ.get('SIGNOFF_DIR', '.'))
        self.seed = int(os.environ.get('SIGNOFF_SEED', '1') or 1)
        vdd = float(os.environ.get('SIGNOFF_VDD', '3.3'))
        self.params = missing_lines(self.header, self.netlist, vdd)
        self.count = 0
        os.makedirs(self.folder, exist_ok=True)

    def run(self, code, vtune):
        self.count += 1
        name = f'tune_{self.count:02d}'
        deck_path = os.path.join(self.folder, name + '.sp')
        raw_path = os.path.join(self.folder, name + '.raw')
        log_path = os.path.join(self.folder, name + '.log')
        with open(deck_path, 'w') as stream:
            stream.write(deck(code, vtune, self.header, self.netlist, self.params, self.seed))
        if os.path.exists(raw_path):
            os.remove(raw_path)
        with open(log_path, 'w') as log:
            result = subprocess.run(['ngspice', '-b', '-r', raw_path, deck_path],
                                    cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0 or not os.path.exists(raw_path):
            raise SimulationError(f'{deck_path}: ngspice failed, see {log_path}')
        try:
            waves = read(raw_path)
        except RawError as error:
            raise SimulationError(str(error)) from None
        time = vector(waves, 'time')
        window = time >= time[-1] - WINDOW
        if window.sum() < 100:
            raise SimulationError(f'{deck_path}: run ended at {time[-1]:.3e} s')
        output = vector(waves, 'vcop')[window] - vector(waves, 'vcon')[window]
        tank = vector(waves, 'tp')[window] - vector(waves, 'tn')[window]
        # A run that does not oscillate reads as 0 Hz, so its figures fail.
        try:
            hertz = frequency(time[window], output)
        except MeasureError:
            hertz = 0.0
        return {
            'frequency': float(hertz),
            'tank_vpp': float(np.ptp(tank)),
            'output_vpp': float(np.ptp(output)),
        }


def choose_code(ranges):
    inside = []
    for code, (low, high) in ranges.items():
        if low <= TARGET_HZ <= high and high > low:
            inside.append((abs((TARGET_HZ - low) / (high - low) - 0.5), code))
    if inside:
        return min(inside)[1]
    return min((min(abs(TARGET_HZ - low), abs(TARGET_HZ - high)), code)
               for code, (low, high) in ranges.items())[1]


def search(bench, code, ends):
    """Tune voltage for the target, or the rail that it would lie beyond."""
    points = sorted(ends.items())
    if not any(min(fa, fb) <= TARGET_HZ <= max(fa, fb)
               for (va, fa), (vb, fb) in zip(points, points[1:])):
        for edge in (0.0, VTUNE_FULL):
            ends[edge] = bench.run(code, edge)['frequency']
        points = sorted(ends.items())
    bracket = None
    for (va, fa), (vb, fb) in zip(points, points[1:]):
        if min(fa, fb) <= TARGET_HZ <= max(fa, fb) and fa != fb:
            bracket = [(va, fa), (vb, fb)]
            break
    if bracket is None:
        # Out of reach: report the rail on the side where the target lies,
        # so that the figure fails rather than sits at 10 or 90%.
        rising = ends[VTUNE_FULL] > ends[0.0]
        above = TARGET_HZ > max(ends.values())
        return (VTUNE_FULL if rising == above else 0.0), False

    # Illinois steps: false position on the bracket, halving the weight of
    # an end kept twice in a row
    (va, fa), (vb, fb) = bracket
    wa = wb = 1.0
    kept = None
    for _ in range(SEARCH_STEPS):
        ga, gb = wa * (fa - TARGET_HZ), wb * (fb - TARGET_HZ)
        middle = va - ga * (vb - va) / (gb - ga)
        fm = bench.run(code, middle)['frequency']
        if (fa - TARGET_HZ) * (fm - TARGET_HZ) <= 0:
            vb, fb, wb = middle, fm, 1.0
            wa = wa / 2 if kept == 'a' else 1.0
            kept = 'a'
        else:
            va, fa, wa = middle, fm, 1.0
            wb = wb / 2 if kept == 'b' else 1.0
            kept = 'b'
    return va + (TARGET_HZ - fa) * (vb - va) / (fb - fa), True


def main():
    bench = Bench()
    ranges = {}
    ends = {}

    # Codes at both tune ends
    for code in range(4):
        low_end = bench.run(code, VTUNE_LOW)
        high_end = bench.run(code, VTUNE_HIGH)
        ends[code] = {VTUNE_LOW: low_end['frequency'], VTUNE_HIGH: high_end['frequency']}
        ranges[code] = (min(ends[code].values()), max(ends[code].values()))
        print(f"f_c{code}_lo_ghz = {low_end['frequency'] / 1e9:.4f}")
        print(f"f_c{code}_hi_ghz = {high_end['frequency'] / 1e9:.4f}")
        print(f"tank_c{code}_lo_vpp = {low_end['tank_vpp']:.4f}")
        print(f"tank_c{code}_hi_vpp = {high_end['tank_vpp']:.4f}")
        print(f"swing_c{code}_lo_mvpp = {low_end['output_vpp'] * 1e3:.1f}")
        print(f"swing_c{code}_hi_mvpp = {high_end['output_vpp'] * 1e3:.1f}")
        sys.stdout.flush()

    # Adjacent codes overlap
    overlap = all(max(ranges[code][0], ranges[code + 1][0])
                  < min(ranges[code][1], ranges[code + 1][1]) for code in range(3))
    print(f'overlap_ok = {int(overlap)}')

    # Tune search on the best code
    code = choose_code(ranges)
    vtune, reached = search(bench, code, dict(ends[code]))
    print(f'code = {code}')
    print(f'reached = {int(reached)}')
    print(f'vtune_v = {vtune:.4f}')
    if reached:
        final = bench.run(code, vtune)
        print(f"f_found_ghz = {final['frequency'] / 1e9:.4f}")
    print(f'vtune_pct = {vtune / VTUNE_FULL * 100:.2f}')


if __name__ == '__main__':
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f'vco_tuning: {error}', file=sys.stderr)
        sys.exit(1)
