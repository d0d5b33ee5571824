#!/usr/bin/env python3
# =============================================================================
# operating_point.py  running-macro operating point and HBT voltages
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from atrium_lo import probes  # noqa: E402
from atrium_lo.bench import (ROOT, STDCELLS, SimulationError, difference, environment,  # noqa: E402
                             largest_by_cell, macro_files, numbered, parameters, run, scalar)

# The sequencer is held in its running state by the kit buffers it drives:
# EN high, the band outputs at the BAND pin, READY high.
HELD_SEQUENCER = """.subckt sequencer_cosim CLK RST_N PD BAND EN_L D3EN_L MDB_L LUP_L READY VDDL VSS
xbuf_en    EN_L    VDDL   VDDL VSS sg13g2_buf_2
xbuf_div3  D3EN_L  BAND   VDDL VSS sg13g2_buf_1
xbuf_mix   MDB_L   BAND   VDDL VSS sg13g2_buf_1
xbuf_load  LUP_L   BAND   VDDL VSS sg13g2_buf_1
xbuf_ready READY   VDDL   VDDL VSS sg13g2_buf_1
.ends sequencer_cosim"""


def deck(header, netlist, params, top, devices):
    lines = []
    for number, (_, _, collector, emitter) in enumerate(devices):
        lines.append(f"let vce_{number:04d} = {difference(collector, emitter)}")
        lines.append(f"echo vce_{number:04d} = $&vce_{number:04d}")
    measures = "\n".join(lines)
    return f"""Running-macro operating point, sequencer outputs held running
.include {header}
.include {netlist}
.include {STDCELLS}
{HELD_SEQUENCER}
.include {top}
.include {ROOT / 'benches/iref_source.inc'}
{params}

vcc_source   vcc    0      {{vdd}}
vddl_source  vddl   0      {{vddl}}
xiref        iref   iref_source
vtune_source vtsrc  0      0.6
rtune        vtsrc  vtune  1k
vcoarse0     coarse0 0     0
vcoarse1     coarse1 0     0
vclk         clk    0      0
vrst         rst_n  0      {{vddl}}
vpd          pd     0      0
vband        band   0      {{vddl*band}}

xdut vcc vddl 0 iref vtune coarse0 coarse1 clk rst_n pd band ready
+ lo1_ip lo1_in lo1_qp lo1_qn lo2_ip lo2_in lo2_qp lo2_qn atrium_lo

.control
op
let icc_ma = -i(vcc_source)*1e3
let iref_pin_v = v(iref)
let iref_limit_ua = i(v.xiref.vlimit)*1e6
echo icc_ma = $&icc_ma
echo iref_pin_v = $&iref_pin_v
echo iref_limit_ua = $&iref_limit_ua
{measures}
.endc
.end
"""


def main():
    folder, header, netlist, band = environment()
    top, wrapper = macro_files(folder, sequencer=False)
    texts = [netlist.read_text(), HELD_SEQUENCER, top.read_text(), STDCELLS.read_text()]
    devices = probes.hbt_devices(texts)

    # The kit's HBT self-heating network lets no operating point converge at
    # ff and -40 C, and there ngspice's fallbacks run on for minutes, so the
    # operating points are taken without it at every corner. The wakeup
    # bench reports the running Vce with self-heating on.
    selft = 0
    params = parameters(header, band) + f"\n.param hbt_selft={selft}"
    _, logged = run(folder, "operating_point", deck(header, netlist, params, top, devices), waves=False)
    print(f"hbt_selft = {selft}")
    if "d_cosim" in logged.lower():
        raise SimulationError("the co-simulated sequencer was loaded in place of the held one")

    print(f"icc_ma = {scalar(logged, 'icc_ma'):.6g}")
    print(f"iref_pin_v = {scalar(logged, 'iref_pin_v'):.6g}")
    print(f"iref_current_ua = {100 - scalar(logged, 'iref_limit_ua'):.6g}")
    cells = largest_by_cell(numbered(logged, "vce", len(devices)), devices)
    for cell, (value, instance) in sorted(cells.items()):
        print(f"vce_max_{cell}_v = {value:.4f}")
        print(f"{cell}: largest Vce at {instance}", file=sys.stderr)
    print(f"vce_max_v = {max(value for value, _ in cells.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"operating_point: {error}", file=sys.stderr)
        sys.exit(1)
