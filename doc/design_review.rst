=========================================
ATRIUM-LO design review of the architecture
=========================================

1 Findings
==========

The architecture was reviewed before design work by reviewers who had only
the requirements and the plan. Each finding below was worked as a concrete
failing case, and the plan was changed as the fix column says. No limit of
the specification was eased. The last column names the test or run that
covers the finding, and says where that run has not been made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff, 85 C, PD high, CLK at 100 MHz: the kit's clock-gate cell alone draws 1.4 to 1.7 uA from VDDL, and the budget reached 2.1 uA against 2 uA.
     - blocker
     - CLK is stopped at the pin by one OR2 that PD holds high, with no cell ahead of it (a NOR2 held low at first; design notes 5.8 give the change). Budget 0.5 uA analog, 0.5 uA logic, 0.2 uA gate coupling.
     - pd_current from the powerdown bench. Not yet run with the sequencer's routed gates as kit transistors, so the row stays pending.
   * - R2
     - VDDL at 1.32 V puts every lv gate at its limit, and the transformer secondary swings about 1.1 V per side, so a varactor or an off coarse switch sees 1.4 to 2.9 V.
     - blocker
     - VDDL is 1.2 V at every corner. The varactor and the coarse bank couple through series cap_cmim, and the coarse switches are single-ended with channels at VSS.
     - lv_stress from the wakeup bench, both bands.
   * - R3
     - Upper band, tt: DIV3's clock pairs load DIV2 I alone, moving its edges by about 1.3 ps, 4.6 degrees at 9.6 GHz.
     - blocker
     - div3_dummy on DIV2 Q, biased and gated as DIV3, and a copied route.
     - quad_error in both bands, and the systematic error printed by the spectrum bench without mismatch: 0.02 degree in the lower band and 3.7 degrees in the upper band at tt, where S1 held, and 0.03 to 0.85 degree in the upper band over the four corners with DIV3's tuned stage and the mixer's repairs (schematic, commit 2f592d5, design notes 3.7 and 4.7).
   * - R4
     - ss with loaded Q 4: the LC centre falls to 13.7 GHz and the RC corner to 5.7 GHz, and a CML latch output carries a third harmonic of 0.26. Total -20.0 dBc.
     - major
     - RC low-pass near 7 GHz at DIV3's output, two RC high-pass sections into lo2_buffer, LC loss set by a parallel rppd.
     - lo2_image at every corner, and DIV3's third harmonic printed by the spectrum bench.
   * - R5
     - One large clock pair in DIV2 gives 0.74 degree of sigma alone, and a 30-sample estimate of sigma spreads 13%, so about 30% of seed sets fail.
     - major
     - Matched devices are four separate instances, DIV2's clock is at least 600 mVpp, rppd in the RC sections is at least 20 um2.
     - quad_error, 30 samples, both bands, and the div2_mismatch bench's 30 fixed-seed samples at tt (design notes 3.6): DIV2's error at the quads is 1.33 degrees at mean and three sigma behind the RC polyphase filter, against 3.92 before. The filter nulls the pairs' mismatch, so DIV2's pairs went back to single devices, a departure from the four-instance fix that this 30-sample run stands for; no row reads the bench yet, and it was run outside the sign-off configuration. lo2_buffer's pair and tail and each position of the mixers' quads are now unit instances, and quad_error reads 2.75 degrees in the lower band and 4.89 in the upper band at mean and three sigma (30 samples at tt, schematic, commit 2f592d5, design notes 3.7), the upper band 0.11 degree inside the row, less than the 13% spread of the estimate.
   * - R6
     - A BAND edge in the 20 ns before READY's edge lets READY rise over an LO2 that is changing band.
     - major
     - BAND is held in a latch that closes at release. Any later difference goes through the ordered sequence, and READY rises only when none is pending.
     - seq_bench, the sequencer's self-checking bench, which sweeps a BAND edge across two clocks either side of READY's edge, and its planted fault (DIV3 stopped early).
   * - R7
     - A degenerated diode with a beta helper puts IREF at 1.72 V, not 0.9 V, and a discharged pin needs 19 ns per pF to recover.
     - major
     - IREF is specified at 1.6 to 2.0 V. In power-down a two-diode path holds the pin within 0.15 V of its running level.
     - IREF pin voltage printed by the wakeup bench.
   * - R8
     - A symmetric VCO and latches start only from round-off, because ngspice devices are silent in transient.
     - major
     - Seeded thermal-level noise across the tank and at every latch output for the first 15 ns after release.
     - wake_time and the function rows, with each divider's start time printed by the wakeup bench.
   * - R9
     - The CPU table left out the planted faults and the drawn DIV1, and the 12 minutes of a wakeup run were a guess.
     - major
     - Every configuration and fault is in the table, and one wakeup run at ss is timed.
     - The wakeup runs at every corner print the CPU time of their tune search and whole run. Timed with /usr/bin/time on a core of its own, with four to seven other simulations on the machine, the ss bench in the upper band took 2711 CPU-seconds, 2540 of them in the whole run (design notes 6.7); no run on an otherwise idle machine has been timed. The wall time of the CI run.
   * - R10
     - ss_cold: lv switches at the secondary's 0.6 V get too little drive, and a short varactor steps at the ends of the VTUNE window.
     - blocker
     - Single-ended coarse switches returned to VSS, varactor tapped through cap_cmim and biased from a diode of its own length.
     - vco_tuning at every corner, printing each code's frequency at 10% and 90% of VTUNE.
   * - R11
     - The model compared a linear image with pins behind a limiting buffer, 4 to 6 dB apart.
     - blocker
     - The model applies lo2_buffer's large-signal transfer from a sweep at the same corner.
     - model_image at tt and ss. The model is not built yet.
   * - R12
     - Every tail mirrored a fixed IREF while the loads are rsil, so swings moved 2:1 across corners.
     - major
     - Every CML stage takes its tail from a constant-swing line set by an rsil replica.
     - function_corners, with each block's swing printed by the wakeup bench.

2 Second review
===============

A second reading of the plan raised two more cases. They are entered here
in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Upper band, tt, third harmonic 0.07 at the transconductors: the quads' third harmonic mixes with it onto 14.4 GHz with opposite signs in I and Q, giving up to 2.7 degrees of systematic quadrature error, depending on DIV3's delay.
     - major
     - Held: the spectrum bench read 3.7 degrees of systematic error in the upper band at tt and 0.02 degree in the lower band. DIV3 now drives the mixers through a linear stage tuned to 4.8 GHz behind its RC sections (design notes 3.7), which brings h3 at the transconductor bases to 0.0045 to 0.0088. The pair's own compression then set most of what remained (2.3% of third harmonic in its current at tt), so its tails went from 1.5 to 1.9 mA and its degeneration from 28 to 38 ohm (design notes 4.7).
     - The spectrum bench without mismatch at tt, ss, ff and ss_cold, schematic, commit 2f592d5: 2·h3/3 + 2·h5 of 0.0038 to 0.0077 rad and a quadrature error of 0.03 to 0.85 degree in the upper band, the largest at ff, where lo2_buffer's limiting sets it (design notes 3.7 and 4.7); quad_error with 30 samples in both bands in the sign-off run.
   * - S2
     - No bench changes band on the running transistor circuit, so a late DIV3 start or a wrong READY goes unseen.
     - major
     - A whole-macro run that changes BAND both ways, with seeded noise restarted when DIV3 is enabled, failing function_corners unless LO2 is valid in the new band when READY rises.
     - Not built yet, and listed in signoff/pending.

3 Review of the first transistor landing
========================================

The first whole-chain landing was read as a design would be at a review:
its netlists and benches, the figures of a clean-clone sign-off run,
operating points of the running macro at five supply and temperature
points, and a profile of the wake-up run's CPU time. The table below keeps
the cases that this project answers. The covering runs are those of the
sign-off configuration unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Whole-macro wake-up at tt with a 1 ps step: READY rose 22 ns after release, because the bridges into the co-simulated sequencer passed x between two thresholds and Icarus counted each clock edge twice.
     - blocker
     - One threshold at half of VDDL on every bridge into the sequencer.
     - ready_delay_ns printed by the wakeup bench at every corner and band. The double count is gone, but with PD released while CLK is low READY rises 47.2 ns after release, a further fault of the sequencer's clock gate (design notes, 5.8), which signoff/pending lists.
   * - L2
     - ss_cold, PD released: the hv NMOS IREF pass switch lost its drive through body effect, and an ideal 100 uA source drove the pin to 6.96 V.
     - blocker
     - A pass device that keeps its drive at 3.0 V and -40 C with the pin at 2.0 V, and in every bench an IREF source that cannot lift the pin above 2.3 V (benches/iref_source.inc).
     - iref_run_v, iref_pd_v and iref_current_ua printed by the wakeup bench at every corner.
   * - L3
     - Operating point of the running macro: beta helpers at a Vce of 2.28 to 2.57 V, reference diodes at 1.57 to 1.72 V, and CML tails at 1.55 to 1.58 V at tt with 3.6 V, against a vce_max of 1.6 V.
     - major
     - Collectors returned below VCC, cascodes or drops, so that no npn13G2 passes 1.6 V and none whose base hangs on a line passes 1.4 V.
     - vce_max_v and the largest Vce of each block, printed by the wakeup bench, and the operating_point bench in both bands. In the lower band the off DIV3 now holds 0 V across every HBT (design notes 3.8); the mixers' off tail B reads 1.64 to 2.06 V at the corners and crossings (schematic, commit 2f592d5) and is listed in signoff/pending (mixer_off_vce).
   * - L4
     - One VTUNE and one code at every corner left the VCO at 36.69 GHz at ss, so the chain was judged 4.5% off its frequency.
     - major
     - The wakeup bench searches the code and VTUNE for 38.4 GHz with the real bias and loads at its corner, then runs the whole macro there.
     - code, vtune_v and f_lo2_target_error_pct printed by the wakeup bench: -0.106% at tt, +0.002% at ss and -0.057% at ss_cold in the runs of the design notes, 6.1.
   * - L5
     - Lower band, every corner: a 39 ohm band switch in series with the 332 fF band capacitors left the load at a loaded Q of 2.8 and LO2 at 303 mVpp at ss.
     - major
     - A band switch that is small against the capacitor's reactance, with its off capacitance trimmed out of the upper-band capacitance.
     - function_corners, and the loaded Q of each band printed by the mixer load bench.
   * - L6
     - PD high: the VCO core's bases, emitters and tail and lo2_buffer's reference node had no DC path, so each release started from leakage and KLU found the matrix singular.
     - major
     - Every node that loses its bias in power-down is clamped or returned to a rail.
     - quad_error with every sample converging, lo2_image at ff (met, -22.9 dBc in the spectrum bench), the spectrum bench without rshunt, and a two-gmin comparison of the power-down operating point (design notes, 4.4 and 4.6).
   * - L7
     - vco_tuning and vco_startup fed the VCO tail from an ideal source and loaded the VCO buffer with an estimate of DIV1; the spectrum bench drove EN, DIV3_EN, MIX_DB and LOAD_UP from sources; the wakeup bench drove its logic pins with no source impedance.
     - major
     - The bias block, from the IREF source with its 2.3 V compliance, and DIV1 with the loads it has in the macro, in both VCO benches; the macro's level shifters in the spectrum bench; every logic pin of the wakeup bench through 1 kohm and 20 fF with 100 ps edges.
     - vco_tuning, vco_startup and spectrum, rerun at each corner with the real blocks (design notes 5.12), and the wakeup bench.
   * - L8
     - The landed wakeup deck took 5551 CPU-seconds for 95 ns at tt on an idle core.
     - major
     - Trapezoidal integration and the other settings of the design notes, each compared against a fine-step reference run.
     - Four wakeup benches, one per corner in the upper band, timed with /usr/bin/time, each on a core of its own with four to seven other simulations on the machine (design notes 6.7, commit 8468981): the whole run at tt took 2777 CPU-seconds and at ss 2540, with one tune run of 189 and 183 seconds. In the clean-clone CI run at d40883d, on a machine about three times as fast a core, it took 948, under the 30-minute aim (design notes 6.8).
   * - L9
     - Bench limits at twice the measured time let met rows time out on a loaded machine.
     - minor
     - Every bench's limit is at least three times its time on an idle core.
     - The CI run. The wakeup bench's limit is 300 minutes against 62.5 for the ff bench (design notes 6.7); spectrum's is 10 minutes against 194 s at ff, div1_range's 8 against 223 s and vco_tuning's 60 against 17 minutes on a loaded machine, and seq_flow's 8 against 132 s (signoff/atrium_lo.toml).
   * - L10
     - Spectrum bench, upper band: LO2 at 567 mVpp at tt but 263 mVpp at ss.
     - major
     - The cause found from each block's swing at ss and mended there (design notes).
     - function_corners, with each block's swing printed by the wakeup bench.
   * - L11
     - Wake-up, power-down and LO figures stood without their conditions.
     - minor
     - Figures state their release, load and settled window; the README adds VDDL and the reset edge.
     - Powerdown bench, 50 to 60 ns, ff and crossings (design notes 5.5, 8).
   * - M1
     - Upper band, tt, no mismatch: the drive's fifth harmonic mixes with the quads' fundamental onto 14.4 GHz, up to 2·h5 rad, and a 14.4 GHz trap small enough to hold h3 at ss and ff lifts h5 to 0.04 to 0.11.
     - blocker
     - 2·h3/3 + 2·h5 under 0.0087 rad at every corner, from a linear stage tuned to 4.8 GHz with a loaded Q of about 6.7 behind DIV3's two RC sections; no trap (design notes 3.7).
     - h3, h5 and 2·h3/3 + 2·h5 printed by the spectrum bench at every corner in the upper band, where DIV3 runs: 0.0038 to 0.0077 rad (schematic, commit 2f592d5, design notes 3.7). In the lower band DIV3 is off and the bench prints the nominal quadrature error.
   * - M2
     - The CPU table added up to about 530 CPU-minutes, so CI needs eight cores, and the band-change run fed no row.
     - blocker on small machines
     - The band change is a make target whose results are recorded, and CI is stated to need eight cores.
     - The wall time of the CI run, recorded in the design notes.
   * - M3
     - 3.6 V and 85 C, inside the specification's range but at no corner: the constant-swing tails reach about 1.75 V, and the reference diodes sit at two Vbe whatever the supply.
     - major
     - The vce_max rule is checked over 3.0 to 3.6 V and -40 to 85 C, and the reference diodes get a collector drop.
     - The operating_point bench at the four corners and at 3.6 V and 85 C, recorded in the design notes (3.5); the low end of the window at 3.0 V and -40 C is not met.
   * - M4
     - A lower-band loaded Q of 5 needs a band switch of about 13 ohm, whose off capacitance brings cap_cmim from 89% to about 80% of the upper-band node.
     - major
     - The switch is 102 um wide (13.9 ohm at tt), its 33 fF of off capacitance is taken out of the upper-band cap_cmim, which was then about 81% of each node with HBT junctions at 2.3% (design notes 4.3). The mixers' quads in unit instances (design notes 4.7) add about 6 fF of junction a node and bring cap_cmim to about 78.5%, under the plan's 80%.
     - lo2_image at every corner and function_corners in the sign-off run; the mixer_load bench's loaded Q (4.24 at tt, 3.61 at ss and 4.89 at ff in the lower band, 5.4 to 5.6 in the upper band), run outside the sign-off configuration.
   * - M5
     - ss_cold, PD high: the power-down IREF path's switch was the same weak hv NMOS, so the pin rose to the source's 2.3 V compliance.
     - minor
     - The power-down path's switch is the same kind of device as the new pass device.
     - iref_pd_v printed by the wakeup bench at ss_cold.

4 Crossed corners
=================

The specification's ranges allow process, supply and temperature to cross
in ways that the locked corners do not. The row below names the runs that
cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Slow process cold at 3.6 V, fast process hot at 3.0 and 3.6 V, and passives and HBTs at one extreme with MOS at the other: a block could stop or miss a row where no locked corner looks.
     - major
     - Each block's shortest bench run once at every crossing; a block that fails there is mended, or its case kept as a row or listed.
     - Runs of signoff/crossed/atrium_lo_crossed.toml (design notes 8): every block works and every judged row is met; the analog power-down current, averaged once the band lines have settled, is 0.017 to 0.062 uA (commit 156fdd6).

