# ATRIUM-LO

ATRIUM-LO is a local-oscillator hard macro for IHP SG13G2 microwave radios. One 38.4 GHz VCO gives LO1 at 19.2 GHz and LO2 at 9.6 or 14.4 GHz, both in quadrature. The two LO2 bands come from division and mixing, so the VCO tank is never switched: DIV1 halves the VCO for LO1, DIV2 gives 9.6 GHz I/Q, DIV3 gives 4.8 GHz, and a matched pair of Gilbert mixers adds 9.6 and 4.8 GHz for the upper band or passes 9.6 GHz single-balanced for the lower band. A SystemVerilog sequencer wakes the macro from power-down and orders band changes.

```
 VTUNE COARSE[1:0]
   |     |
 +-v-----v------+ 38.4G +----------+     +------+ 19.2G I/Q  +--------------+
 | vco_core     |------>|vco_buffer|---->| div1 |--+-------->| lo1_buffer x2|--> LO1_I, LO1_Q
 | vco_tank     |       +----------+     +------+  |         +--------------+
 +--------------+                                | 19.2G I
                                                 v
                                             +------+ 9.6G I, Q (switching quads)
                                             | div2 |--------------------+
                                             +------+                    v
                                                 | 9.6G I          +-----------+ RC  +--------------+
                                                 v                 | mixer I   |---->| lo2_buffer x2|--> LO2_I, LO2_Q
                                             +------+ 4.8G I (Gm)  | mixer Q   |     +--------------+
                                             | div3 |------------->| LC loads  |
                                             +------+ off in lower +-----------+
 IREF --> bias --> tail-bias lines to every block, power-down clamps
 CLK PD BAND RST_N --> sequencer --> level_shifter x4 --> EN, DIV3_EN, MIX_DB, LOAD_UP;  READY out
```

## Results

The table below is spec/table.md from one clean-clone run of `.ci/run` at commit 7296327 (2026-12-20). Every figure comes from a schematic simulation. In that run the whole-macro wake-up runs were stopped by hand after 40 minutes. One such run at tt needs about 90 CPU-minutes, which the bench limit of 80 minutes then in force would have cut, and the limit is now 100 minutes. The wake-up rows therefore stand as not measured. Three of the four spectrum runs of the image row gave values (-23.3 dBc at tt, -21.9 at ss and -24.2 at ss_cold). The ff run found no operating point, so that row stands as not measured too. The quadrature runs that converged gave -0.01 degree of mean error with a sigma of 1.28 degrees in the lower band (21 of 30 samples) and 4.17 degrees with a sigma of 1.75 in the upper band (21 of 30). The verdict of that run was SIGNOFF FAIL, because the wake-up rows and the image row were not measured and not yet listed as open. Open items are in `signoff/pending`.

Wake-up runs cut to 45 ns and run by hand show the whole macro working at tt with the sequencer in co-simulation: the smallest LO1 and LO2 swing is 439.9 mVpp in the lower band and 545.1 mVpp in the upper band, with every output at its ratio and in I/Q order, 157 and 182 mW, and at most 1.263 V across an lv device. These are schematic figures with a final window of 30 to 40 ns after release, so they are not the rows' figures. doc/design_notes.rst, section 6, gives them in full.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LO2 within 0.1% of final frequency and at 90% of final amplitude after power-down release, transistors with the sequencer | at most 60 |  | ns |  |  |  | not measured |
| Power-down current from VCC and VDDL together, transistors | at most 2 |  | uA |  |  |  | not measured |
| Active power from VCC and VDDL, upper band, transistors | at most 225 |  | mW |  |  |  | not measured |
| DIV1 divides every input from 34 to 42 GHz; smallest output swing over that sweep | at least 250 | 617.88 | mVpp | ss_cold | 617.88 | 737.51 | met on the schematic |
| Tune voltage, in percent of its 0 to 1.2 V range, at which the best coarse code reaches 38.4 GHz | at least 10, at most 90 | 25.85 | % | ss | 25.85 | 59.62 | met on the schematic |
| Upper-band LO2 image at 4.8 GHz, worse of I and Q, transistors | at most -20 |  | dBc |  |  |  | not measured |
| LO2 quadrature error, mean and three sigma of a fixed-seed mismatch run, untrimmed, transistors | at least -5, at most 5 |  | deg |  |  |  | not measured |
| Largest voltage across any two terminals of any sg13_lv device during wake-up and operation | at most 1.32 |  | V |  |  |  | not measured |
| Whole macro with the sequencer, smallest LO1 and LO2 swing, printed only when every output runs at its ratio and I/Q order | at least 400 |  | mVpp |  |  |  | not measured |
| Whole macro with the sequencer at every corner, smallest LO1 and LO2 swing | at least 400 |  | mVpp |  |  |  | not measured |
| VCO small-signal start-up ratio, core negative conductance over tank loss, worst coarse code and tune end | at least 2 | 2.3647 |  | ss | 2.3647 | 2.5902 | met on the schematic |
| Phase margin of the bias distribution loop with its full load | at least 45 | 77.962 | deg | tt | 77.962 | 80.952 | met on the schematic |
| Model image spur less the transistor image spur, upper band | at least -3, at most 3 |  | dB |  |  |  | not measured |
| VCO phase noise at 1 MHz offset, Leeson estimate from .noise | at most -90 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Self-checking sequencer bench against its reference model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer through the stock OpenROAD flow, routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow Liberty corner with a 5% derate | at least 0 | 0.801 | ns | tt | 0.801 | 0.801 | met |
| Worst setup and hold slack at the fast Liberty corner with a 5% derate | at least 0 | 0.22 | ns | tt | 0.22 | 0.22 | met |

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys, OpenROAD, KLayout, Magic, Netgen, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed with the machine. `signoff run signoff/atrium_lo.toml` prints a verdict on its last line, and only `SIGNOFF PASS` there is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Commands

On a fresh machine, each command below does its own set-up.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, builds the sequencer, runs the tests and `signoff run` on every configuration, and prints the open items |
| `make main` | runs the whole-macro wake-up at the typical corner in the upper band (more than an hour on one core), prints its figures and writes `doc/figures/wakeup_lo2.png` |

`make check` is the test command that `.ci/run` calls once the packages are in place.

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
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, design notes and figures |
