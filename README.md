# ATRIUM-LO

ATRIUM-LO is a local-oscillator hard macro for IHP SG13G2 microwave radios. One 38.4 GHz VCO gives LO1 at 19.2 GHz and LO2 at 9.6 or 14.4 GHz, both in quadrature. The two LO2 bands come from division and mixing, so the VCO tank is never switched: DIV1 halves the VCO for LO1, DIV2 gives 9.6 GHz I/Q through an RC polyphase filter, DIV3 gives 4.8 GHz, and a matched pair of Gilbert mixers adds 9.6 and 4.8 GHz for the upper band or passes 9.6 GHz single-balanced for the lower band. A SystemVerilog sequencer wakes the macro from power-down and orders band changes.

The analog blocks run from VCC, 3.0 to 3.6 V, and the sequencer and the low side of the level shifters from VDDL, 1.2 V. PD holds the macro in power-down only while VDDL is up, so VDDL must be present whenever VCC is. In RTL simulation the sequencer's state is unknown until RST_N or PD has an edge after time zero, so a testbench starts with RST_N low. Silicon clears on the level of either pin.

```
 VTUNE COARSE[1:0]
   |     |
 +-v-----v------+ 38.4G +----------+     +------+ 19.2G I/Q  +--------------+
 | vco_core     |------>|vco_buffer|---->| div1 |--+-------->| lo1_buffer x2|--> LO1_I, LO1_Q
 | vco_tank     |       +----------+     +------+  |         +--------------+
 +--------------+                                | 19.2G I
                                                 v
                                             +------+ 9.6G I, Q +---------+ (switching quads)
                                             | div2 |---------->|polyphase|--+
                                             +------+           +---------+  v
                                                 | 9.6G I          +-----------+ RC  +--------------+
                                                 v                 | mixer I   |---->| lo2_buffer x2|--> LO2_I, LO2_Q
                                             +------+ 4.8G I (Gm)  | mixer Q   |     +--------------+
                                             | div3 |------------->| LC loads  |
                                             +------+ off in lower +-----------+
 IREF --> bias --> tail-bias lines to every block, power-down clamps
 CLK PD BAND RST_N --> sequencer --> level_shifter x4 --> EN, DIV3_EN, MIX_DB, LOAD_UP;  READY out
```

## Results

A clean-clone run of `.ci/run` at commit ed2816a exited 0 in 33 minutes on eight cores, within the two hours that CI is allowed. The macro's configuration ended SIGNOFF OPEN: 16 of the 18 rows passed, and the two that did not (pd_current, which waits for the sequencer's gates, and model_image) are listed in `signoff/pending`. The drawn DIV1 ended SIGNOFF PASS, with div1_range at 571.6 mVpp on its extracted netlist at ss. Every other figure comes from a schematic simulation. The wake-up runs of the whole macro with the co-simulated sequencer finished at all four corners in both bands. After a PD release 5 ns after the supplies rise from zero, LO2 was valid 6.8 to 9.8 ns after release, against 60 ns, and READY rose 52.2 ns after release. The smallest LO1 or LO2 swing, differential peak-to-peak, with 50 fF on each LO pin, was 668.6 mVpp at tt and 417.7 mVpp at ss in the upper band, against 400 mVpp, and the upper-band image was -22.3 dBc or better. The LO figures hold for that load: a heavier load lowers the swing and raises the image. The macro drew 183.6 mW at tt in the upper band, no lv device saw more than 1.29 V, and LO2 ended within 0.052% of its target frequency. The LO2 quadrature error, mean and three sigma of 30 mismatch samples, is 2.75 degrees in the lower band and 4.89 in the upper band, against 5. The design notes (sections 3 to 8) give the runs in full.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys, OpenROAD, KLayout, Magic, Netgen, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed with the machine. `signoff run signoff/atrium_lo.toml` prints a verdict on its last line, and only `SIGNOFF PASS` there is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Commands

On a fresh machine, each command below does its own set-up.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, builds the sequencer, runs the tests and `signoff run` on every configuration, and prints the open items |
| `make layout` | draws DIV1 into `build/layout/div1.gds`; `make figures` redraws `doc/figures/div1_layout.png` from it |
| `make main` | searches the VCO's coarse code and tune voltage for 38.4 GHz at the typical corner, runs the whole-macro wake-up there in the upper band (about 20 CPU-minutes on the machine of the run at ed2816a, 50 on the slower one of 838f6cf), prints its figures and writes `doc/figures/wakeup_lo2.png` |

`make check` is the test command that `.ci/run` calls once the packages are in place. `signoff` runs one simulation a core, and the eight whole-macro wake-up runs dominate its time, so CI needs eight cores to finish within its two hours (33 minutes at ed2816a; 85 minutes at 838f6cf, on a machine whose cores ran the simulations about three times slower).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and atrium_lo.spice, the top level |
| benches/ | ngspice decks and command benches |
| rtl/ | the sequencer and its co-simulation wrapper |
| tb/ | the sequencer's self-checking bench, reference model and reset test |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and script |
| atrium_lo/ | Python package: raw-file reader, measurements, sizing tables, bench figures, plots |
| tables/ | generated gm/Ic and gm/Id tables (`make tables`) |
| tests/ | pytest tests and their inputs |
| layout/ | DIV1's gdstk layout script and the script that draws its picture |
| signoff/ | the sign-off configurations (the macro and the drawn DIV1), the locked limits and the open items; signoff/crossed holds the crossed corners, run by hand outside CI |
| doc/ | design review, design notes and figures |
