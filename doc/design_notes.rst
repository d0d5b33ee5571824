=====================
ATRIUM-LO design notes
=====================

Each note records a design failure met while building the macro, with its
cause and its fix. Figures name the run that made them. All come from
schematic simulations unless a note says otherwise.

1 Bias
======

1.1 Line runaway in the first bias testbench
--------------------------------------------

The first bias testbench loaded BT and BS with tail units whose collectors
sat at VCC. The lines then settled at 1.5 V with both beta helpers off, and
the operating point failed for more than five units. The cause is avalanche
in the npn13G2 at a Vce of 2.7 V, far over its BVceo of about 1.4 V: the
base current reverses, and the load units drive the line up instead of
drawing from it. The testbench now returns the unit collectors to 1.0 V, as
in the blocks. Every tail in the macro keeps its Vce under BVceo, because
its base hangs on a line of high impedance.

1.2 Self-heating of units copied with m
---------------------------------------

A load of 20 units written as one npn13G2 with m=20 heated by 44 K in the
same testbench, because the kit's thermal network is not multiplied with
m: the power of twenty devices flows into one device's thermal resistance.
The line then settled over 20 ns instead of 8. Tails and loads are now
separate instances wherever they carry more than a few hundred microwatts.

1.3 Phase margin of the constant-swing loop
-------------------------------------------

The first cut of the BS loop had 37 degrees of phase margin at tt
(bias_loop bench), with its unity gain at 2 GHz. The pole at the unit
reference's collector was too high against the line pole at the beta
helper's emitter. The compensation capacitor at that collector went from
96 fF to 0.6 pF, and the helper's pull-down from 0.1 to 0.25 mA, which gives
78 degrees at tt and 78 to 81 degrees over the four corners. The line still
settles within 1% 6.4 ns after release at tt (bias testbench with 20 units
on each line).
