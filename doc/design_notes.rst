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

1.4 Tails copied with m
-----------------------

The first cuts of every block wrote multi-unit tails as one npn13G2 with
m. For the reason in 1.2 this overheated them, by 19 K in a 3.5 mA DIV1
tail. Every tail is now one device with as many emitters as units (Nx),
whose thermal resistance the kit scales with Nx, beside its rppd with m.
The 16-unit VCO tail is two devices of eight emitters.

1.5 Operating points that fail at zero current
----------------------------------------------

The power-down bench failed to find an operating point at ff and 85 C,
with PD high or low, while the same deck converged at tt. The kit's HBT
self-heating network stalls where a device carries no current. Every
npn13G2 instance therefore takes selft from the parameter hbt_selft
(circuits/simulation.spice), which is 1 in every bench but the power-down
bench, in which no HBT conducts. With it at 0 the bench converges; its
figure is given in 5.5, and is not yet the row's, as signoff/pending says.

1.6 IREF pass switch at ss_cold
-------------------------------

The IREF pass switch was an hv NMOS with its gate at VCC. At 3.0 V and
-40 C, with its source near 2 V, body effect took its drive away, and the
bench's ideal 100 uA source then lifted the pin to 6.96 V. Every bench now
drives IREF from a source that cannot lift the pin above 2.3 V
(benches/iref_source.inc), and with it the old block fed the reference
with 49.5 uA at ss_cold (operating_point bench). The pass switch and the
power-down path's switch are now hv PMOS devices whose wells sit on the
pin, with their gates on ENB and EN. The running switch then has the pin
voltage as drive at any supply, with no body effect. At 40 um it drops
about 20 mV, and the pin sits at 1.979 V at ss_cold and 1.665 V at ff,
3.6 V and 85 C (bias_op bench, schematic).

1.7 Collector drops of the beta helpers
---------------------------------------

The beta helpers' collectors sat on VCC, at a Vce of 2.3 to 2.6 V with
their bases on the reference's high-impedance node, and the reference
diodes sat at two Vbe (1.57 to 1.72 V). A first fix fed the helper
collectors from a rail one PMOS Vgs above BT, taken from the replica
mirror. That rail depended on BT through the replica, and the loop locked
in a low state with 46 uA reaching the reference. The helpers now return
to VCC through hv NMOS drops gated by EN, sized near their
zero-temperature-coefficient density so that the drop grows when hot, and
each reference diode has a 0.4 V collector resistor. The largest Vce in the
block is 1.45 V (xqr, whose base is on BT) and 1.35 V for a helper, both at
ff, 3.6 V and 85 C (bias_op bench).

1.8 Corner supply overridden in the loop bench
----------------------------------------------

The bias_loop deck set its own vdd of 3.3 V, which replaced the corner's
supply, so its ss and ss_cold margins had been taken at 3.3 V. The line is
gone. With the new block the margin is 77 to 82 degrees over the four
corners.

1.9 IREF pin recovery
---------------------

The wake-up budget gives the IREF pin 1 ns to return to its running level.
It takes 3.3 ns at ff and 5.2 ns at ss (bias_op bench), because IREF alone
recharges the reference node from 0 V. The budget's total still holds with
this, and the wakeup bench measures the whole wake-up time at every corner.
A start-up kick that would meet the 1 ns line is not built.

2 VCO
=====

2.1 Base bias squegging
-----------------------

With the Colpitts bases fed through 4 kohm resistors the bias wobbled at
1.4 to 2 GHz, because a follower fed from kilohms looks inductive. The
bases are now fed through 2 nH chokes from a decoupled follower, with a
100 ohm rppd that damps the common mode only.

2.2 Upper transformer mode
--------------------------

The transformer's second mode (74 to 86 GHz) had a start-up ratio of up to
4.4 at ff and started first in transient. A 30 pH return in series with C2
makes the core lossy above 70 GHz, which brings that mode's ratio to at
most 0.40 and raises the main mode's margin by about 10%.

2.3 Varactor stress and coarse loss
-----------------------------------

An NMOS varactor needed its gate near 0.95 V, so its gate-to-body voltage
passed 1.2 V unless its tap fell below 0.25 of the secondary, which took
the start-up ratio under 2. The varactor is now an sg13_lv PMOS biased
from a PMOS diode of its own length. Each coarse step of 2.4% cost 0.5 to
0.9 mS of tank loss, so the varactor carries most of the range and the
coarse steps are about 0.23 GHz. The VCO oscillates 3 to 7% below its
small-signal resonance, so the frequency plan is set from transient runs.

3 Dividers
==========

3.1 DIV3 third harmonic
-----------------------

One RC section near 7 GHz at DIV3's output left a third harmonic of 0.13,
because the latch output alone carries about 0.33. 122 fF on the master
outputs and two RC sections bring it to 0.070 at tt (divider chain bench).

3.2 DIV2 clock duty cycle
-------------------------

DIV2's I/Q error over 30 mismatch samples had a sigma of 2.2 degrees with
one 0.5 mA follower on each clock side, which slew-limited, so their offset
set the clock's duty cycle. Two 1 mA followers a side bring sigma to 1.05
to 1.26 degrees, still about twice the 3-sigma budget of 1.6 degrees. AC
coupling of the clock or a duty-cycle trim is left to try.

3.3 Hot tails above BVceo
-------------------------

The constant-swing line holds I·R constant for rsil, whose resistance rises
about 0.31%/K, so the tail current falls when hot. The rppd drops under the
tails then shrank, and the tails of DIV2, DIV3, div3_dummy and vco_buffer
reached 1.6 to 1.85 V at 3.6 V and 85 C, over the 1.4 V that a device whose
base hangs on a bias line may see. The drops under the CML tails and
followers are now rsil, which hold their voltage as I·R does. DIV3's
followers take rppd loads gated by DIV3_EN instead of BS tails, because no
tail value fits 0.6 V of supply range plus the clock swing. The block
benches then give at most 1.35 V on any tail (block_vce bench, 3.6 V and
85 C, 3.0 V and -40 C, each at tt, ss and ff).

3.4 DIV3 drive falls at ss
--------------------------

In the spectrum bench LO2 fell from 567 mVpp at tt to 263 mVpp at ss in
the upper band. Stage by stage, DIV3's 4.8 GHz drive fell 30% and the
mixer output 53%. DIV3's master latch carried 122 fF on its outputs, which
put its pole near 4 GHz, below its own 4.8 GHz output. Its amplitude then
followed I/C rather than the I·R that the constant-swing line holds, and at
ss the current falls and the capacitance rises. The master caps are now
60 fF and the first RC section 45 fF, which take back the third harmonic.
LO2 reads 614 mVpp at tt and 323 mVpp at ss (spectrum bench, upper band),
still short of 400 mVpp at ss.

3.5 Tail voltage window over supply, temperature and process
------------------------------------------------------------

The running macro's operating point (operating_point bench, without
self-heating) still put several tails whose bases sit on BS or BT between
1.43 and 1.46 V at ff, 3.6 V and 85 C: the VCO buffer's and DIV2's follower
tails, lo1_buffer's tails, the VCO's follower tail and the bias replica.
Longer rsil drops, a 0.08 V collector resistor on the replica, and a drop of
rppd and rsil in series under the VCO follower tail, whose rsil part grows
when hot against the follower's Vbe, bring every such device to 1.39 V or
less at the four corners and at 3.6 V and 85 C. DIV3's rppd tail drops grew
when cold and saturated its tails (0.16 V at ss, 3.0 V and -40 C); they are
rsil now. The diode-strapped dummy collectors of div2_dummy and div3_dummy
stopped the operating point from converging at ff, and now take their base
through a small rppd.

The low end of the window is not met. At ss, 3.0 V and -40 C most tails sit
at a Vce of 0.38 to 0.49 V with up to 0.55 V of forward Vbc, against an aim
of 0.5 V. A tail's Vce spreads by 0.88 to 0.97 V over the range: about
0.6 V from the supply, 0.14 V from the follower's Vbe and a fifth of the
drop from process, since the constant-swing line holds I·R of rsil against
an rppd. Drops cannot fit a 1.37 to 0.5 V window. A collector level referred
to VSS (a cascode biased from a stack that power-down switches off) would,
and needs a bias node that the blocks do not have yet. The whole-macro
wake-up runs at ss_cold, where these tails sit lowest, show the chain
running (wakeup bench).

3.6 DIV2 quadrature and the polyphase filter
--------------------------------------------

The div2_mismatch bench runs DIV2 alone with its macro loads, from a source
that copies DIV1's output at tt (756 mVpp with its third harmonic). Over 30
fixed-seed samples at tt the present DIV2 read a mean I/Q error at the
quads of -0.22 degree with a sigma of 1.23, so mean and three sigma reached
-3.92 degrees against a budget of 2.4, and it drew 5.86 mA against 5.0 mA.

One instance at a time was made 10% larger in area, one kit sigma, without
other mismatch. The phase moved by 0.36 degree for a follower, 0.20 for a
clock-pair device, 0.19 for a hold-pair device, 0.11 for a follower tail,
and 0.04 or less at one kit sigma for the sense pairs, the resistors, the
latch tails and the quads. Summed over the instances that gives a sigma of
1.10 degrees: followers 48% of the variance, clock pairs 27%, hold pairs
23%. With four instances a side in every pair the follower and clock-pair
figures fell to about 0.4 of their values, but the hold pair's only to
0.75, because its share comes from its capacitance on the outputs rather
than its offset. That design estimates to 2.4 degrees, and its extra
capacitance took DIV2's swing from 694 to 628 mVpp and LO2 down 1.8%, at
the same 5.9 mA. One follower tail a side meets the current, but the
slower clock edge raised the clock-pair figure from 0.20 to 0.32 degree.

A one-stage RC polyphase filter between DIV2 and the quads nulls the
reversed sequence at 9.6 GHz, which carries both the phase and the
amplitude error of its inputs, and needs only its own R*C for the null. A
follower made 10% larger moved DIV2's outputs by 0.77 degree and the quads
by 0.002. Its cost is drive: it loads DIV2, and its outputs load on the
quad bases. R of 600 ohm gave the quads the most drive (450, 600 and 800
ohm gave LO2 671, 674 and 672 mVpp at tt in the upper band). With the
filter setting the quadrature, DIV2's pairs went back to single devices,
which gave back 0.7% of LO2, and its followers to one tail unit a side
(0.5 mA each), which brings DIV2 to 4.9 mA. div2_dummy follows the input
stage. DIV3 and its dummy stay on DIV2's own outputs.

Over the same 30 seeds the quads now read a mean of 0.07 degree with a
sigma of 0.42, 1.33 degrees at mean and three sigma, and all 30 samples
converged; DIV2's own outputs ahead of the filter read a sigma of 1.94.
At the LO2 pins, with the mixers' and buffers' mismatch, the sigma fell
from 1.51 to 0.91 degrees. Most of what remains comes from the quads
themselves: one quad device made 10% larger moves the phase at the quad
bases by 0.18 degree, against none before, because the filter drives them
from a higher impedance than DIV2 did. The spectrum bench reads:

.. list-table::
   :header-rows: 1

   * - Corner and band
     - LO2 before (mVpp)
     - LO2 after (mVpp)
     - quadrature before (deg)
     - quadrature after (deg)
     - image before (dBc)
     - image after (dBc)
   * - tt, lower
     - 691.5
     - 685.4
     - 0.01
     - 0.01
     - not read
     - not read
   * - tt, upper
     - 678.3
     - 674.3
     - 3.78
     - -2.09
     - -23.95
     - -24.21
   * - ss, upper
     - 404.6
     - 408.1
     - 1.20
     - -0.41
     - -22.99
     - -22.53
   * - ff, upper
     - 792.2
     - 781.5
     - 1.58
     - -2.34
     - -22.80
     - -23.46

LO2 rises 0.9% at ss in the upper band, the row's lowest point, and falls
0.6 to 1.3% elsewhere. The filter also changes the third LO harmonic at
the quads, which moved the upper band's systematic quadrature from +3.8 to
-2.1 degrees at tt. LO1's systematic I/Q error stays under 0.2 degree with
the new dummy.

3.7 DIV3's drive harmonics and the tuned output stage
-----------------------------------------------------

4.2 traced the upper band's systematic quadrature error to the third
harmonic of the 4.8 GHz drive at the transconductor bases. The error it
can set is at most 2·h3/3 + 2·h5 radians, which must stay under 0.0087 rad
(0.5 degree) at every corner. DIV3's two RC sections left h3 near 0.10 at
tt. A 14.4 GHz trap was weighed and not built: one small enough to track
the corners lifts the fifth harmonic. DIV3 now drives the mixers through a
linear stage tuned to 4.8 GHz behind its RC sections: a degenerated
npn13G2 pair (190 ohm a side, one emitter each) with an LC load of a
1.6 nH inductor_q (Q 10), 630 fF of cap_cmim and 3.2 kohm of rppd across
it, which gives a loaded Q of about 6.7 at 4.86 GHz. Its resistor tail is
gated by D3EN and EN through thick-oxide switches, and clamps hold its
nodes in every off state. It draws 1.55 mA at tt.

The bias line BS comes up 4 to 5 ns after EN in the spectrum bench, and the
tuned stage then takes about 2 ns to settle, so the bench runs 10 ns: at
8 ns its FFT window still held DIV3's start at ss and read 0.010 rad where
the settled output gives 0.0032.

With DIV2's polyphase filter (3.6), the mixer's repairs (4.7) and DIV3's
off-state change (3.8) in place, the spectrum bench without mismatch
(signoff sim at each corner, schematic, commit 2f592d5) reads in the upper
band:

.. list-table::
   :header-rows: 1

   * - Corner
     - h3
     - h5
     - 2·h3/3 + 2·h5 (rad)
     - quadrature (deg)
     - image at the pins (dBc)
     - LO2 (mVpp)
   * - tt
     - 0.0050
     - 0.00039
     - 0.0041
     - 0.24
     - -22.28
     - 754.4
   * - ss
     - 0.0045
     - 0.00057
     - 0.0041
     - 0.08
     - -23.38
     - 456.3
   * - ff
     - 0.0088
     - 0.00093
     - 0.0077
     - 0.85
     - -22.59
     - 841.1
   * - ss_cold
     - 0.0047
     - 0.00033
     - 0.0038
     - 0.03
     - -24.92
     - 744.5

The bound holds at every corner, largest at ff (0.0077 rad, 0.44 degree).
The error at ff is larger than the bound because lo2_buffer limits there
(4.7). In the lower band DIV3 is off and there is no 4.8 GHz drive; the
bench reads under 0.01 degree there at all four corners. The bench reads
LO2 at 10 ns, while the chain is still settling at ss: a 20 ns hand run
of its deck at ss (commit 2d37b9e) read 448 mVpp against 462 mVpp at
10 ns. function_corners comes from the whole-macro run, which reads the
swing at 80 to 90 ns.

With the circuits of commit 8468981, whose 30 samples read an upper-band
sigma of 1.58 degrees, the instances of the I path were ranked as DIV2's
were in 3.6: the spectrum bench at tt in the upper band, without mismatch,
with one instance of xmixi or xlo2i changed at a time (an npn13G2 10%
larger in area, the kit's one sigma whatever its Nx; a resistor 5% longer;
a cap_cmim 1% wider). Against the kit's sigmas, the HBTs lead: the quads on
LON moved LO2's quadrature by 0.43 degree each and those on LOP by 0.17,
lo2_buffer's pair devices (one Nx=2 instance a side) by 0.36 each and its
tail (one Nx=5) by 0.20. A tank cap_cmim moves it 1.13 degrees per 1%, but
its sigma at 116 um2 is 0.09%, so it gives 0.10; the rsil loads give about
0.07 and the small rppd about 0.08. The I and Q paths together carry about
1.2 degrees of sigma, and the rest of the 1.58 comes from ahead of the
mixers.

lo2_buffer's pair is now two Nx=1 instances a side and its tail five Nx=1
units, each with its own degeneration, as R5 asks of matched devices, and
each position of the mixers' quads is two Nx=1 instances (4.7). The 30
fixed-seed mismatch samples at tt (signoff sim of the spectrum bench,
schematic, commit 2f592d5; all 60 runs converged) read a mean of -0.07
degree and a sigma of 0.90 in the lower band, 2.75 degrees at mean and
three sigma, and a mean of -0.02 degree and a sigma of 1.62 in the upper
band, 4.89 degrees. Both are within the row's 5, the upper band by 0.11
degree. Added instances change the draws that the other devices get: the
lower band's samples, which DIV3's off state hardly touches, moved by up to
1.6 degree each with DIV3's change. A 30-sample sigma spreads by about 13%
(R5). The same 30 seeds read 4.76 degrees in the upper band before DIV3's
change of 3.8 (mean 0.54, sigma 1.41) and 5.16 before the quads were split
and the tails enlarged, so the upper band's margin is within the spread of
the estimate.

3.8 The off DIV3's tail Vce
---------------------------

In the lower band DIV3 is off with D3EN low. Its clamps took every emitter
node of the latches to VCC and its tail bases to VSS, so each tail sat at
the full supply in Vce (3.00 V at ss and ss_cold, 3.60 V at ff) with its
base held at its emitter's potential, against the rule of no npn13G2
above 1.6 V. Clamps alone cannot share the supply across that stack: the
latch outputs sit at VCC on their unloaded resistors, and DIV2, which runs
in the lower band, drives the input followers, so the clock pair's
emitters stay within about 1.4 V of VCC.

DIV3 and div3_dummy now take the whole off stack to VCC instead. A run
gate (D3EN and EN, a thick-oxide NAND and inverter) drives every clamp,
so the emitters, tail bases and tail emitters all go to VCC, and each
tail's degeneration returns to VSS through an sg13_hv_nmos that run opens
(540 um for the master's three units, 180 um for the slave and the dummy,
l = 0.6 um, 5 mV at tt). The switches then hold the supply, and the
degeneration is 5% shorter to keep the tail currents. The gate also
covers power-down with D3EN high, where the old clamps, driven by D3EN
alone, left the latch nodes floating (0.47 V between operating points at
a gmin of 1e-12 and 1e-9). The follower loads' switches now put the EN
switch on top, so that their middle node stays at VSS in power-down.

The operating_point bench (schematic, commit 2f592d5) reads 0 V across
every HBT of both blocks in the lower band at tt, ss, ff and ss_cold, and
at ff with 85 C, and 1.02 to 1.13 V in the upper band. Run with the mixer
of commit 2d37b9e before and after this change, the running tails moved
by 1.2% at most, the spectrum bench's upper-band quadrature by under 0.01
degree at tt and ss and by 0.05 degree at ff, and the powerdown bench at
ff and 85 C rose by 2.6 nA in the upper band and 3.2 nA in the lower, the
new switches' leakage.

The change has a cost at turn-on. When run rises, the tail emitters are
pulled down while the tail bases are still near VCC, so for about 1 ns the
tails conduct hard (about 17 mA in the master's tail at ss, from a hand run
of the spectrum bench's deck) and the charge of the bases lifts BS by about
0.1 V. The wake-up runs of the sign-off run in 6.9 finished at every corner
in both bands with this change. A band change from lower to upper on the
running macro, where DIV1 and DIV2 run on BS, has not been run
(band_change_run in signoff/pending). An off level near 1 V for the tail
bases and emitters would avoid the kick but needs reference levels for the
clock pair and the followers.

4 Mixer and buffers
===================

4.1 lo2_buffer swing
--------------------

The first lo2_buffer gave 172 mVpp at the pins. Its high-impedance RC
sections were divided down by the pair's input capacitance. Low-impedance
sections, which together with a 3 kohm mixer rppd set the loaded Q, and
degeneration cut from 300 to 86 ohm fixed it. A two-stage buffer gave more
swing but raised the pin image to -21.6 dBc at tt.

4.2 Upper-band systematic quadrature
------------------------------------

The spectrum bench at tt reads 0.02 degree of systematic quadrature error
in the lower band but 3.7 degrees in the upper band. The third harmonic of
the 4.8 GHz drive (0.095 at the transconductors in that run) mixes with the
quad's third LO harmonic onto 14.4 GHz with opposite signs in I and Q, and
the error grows with DIV3's delay. The mixer alone, with a pure 4.8 GHz
drive, gives 0.03 degree. DIV3's tuned output stage (3.7) and the
mixer's larger tails (4.7) brought that harmonic down.

4.3 Lower-band loaded Q
-----------------------

The lower band's loaded Q was 2.8. The 39 ohm band switch sat in series
with the 332 fF band capacitors, whose reactance at 9.6 GHz is 50 ohm, so
the branch alone had a Q of 2.6, and LO2 was 440 mVpp at tt and 303 mVpp at
ss. The switch is now 102 um wide (13.9 ohm at tt), its 33 fF of off
capacitance is taken out of the upper-band cap_cmim (184 to 163 fF), and
the loss rppd went from 3 to 6 kohm because the switch is now the larger
loss at 9.6 GHz. The loaded Q is 4.24 at tt, 3.61 at ss and 4.89 at ff in
the lower band, and 5.4 to 5.6 in the upper band (mixer_load bench).
cap_cmim is about 81% of each node and HBT junctions 2.3%. A wider switch
would bring its off capacitance past the 20% that the cap_cmim rule leaves.
LO2 in the lower band reads 614 mVpp at tt and 394 mVpp at ss (spectrum
bench).

4.4 Nodes left floating in power-down
-------------------------------------

With BT and the follower bias clamped, the VCO core's bases, emitters and
tail had only reverse junctions to either rail, and their power-down
operating point moved by 0.45 to 0.61 V between solutions at a gmin of
1e-12 and 1e-9. lo2_buffer's reference and tail floated the same way, and
so did the mixer's and DIV3's emitters. NMOS clamps on ENB now hold the
VCO core at VSS, PMOS switches on EN hold lo2_buffer's reference and tail
at VCC, and the mixer's and DIV3's emitters are clamped to a rail.

4.5 LO2 buffer and the image at ff
----------------------------------

With the mixer and DIV3 repairs LO2 still read 346 mVpp at ss in the upper
band, and the pin image at ff was -20.4 dBc. Two causes were found. The
second high-pass coupling cap divided against the pair's input
capacitance, so only half of the LC voltage reached the bases and the
buffer never limited at ss. At ff, where the buffer limits, the mixer's
24 GHz tone (-20.8 dBc) mixed with 14.4 GHz in the pair onto 4.8 GHz
(2 x 14.4 - 24), so the pins read 4 dB more image than the mixer. The
load's pole near 8 GHz also gave back most of what the two sections had
rejected. lo2_buffer now has one high-pass section, and its pair's
emitters are split with a 150 fF cap_cmim between them, which degenerates
the pair at 4.8 GHz and offsets the output pole. The mixer's tank caps and
loss resistors were retuned for the lighter input (upper-band loaded Q
5.6 at tt). The spectrum bench then reads, in the upper band, 682 mVpp at
tt, 425 at ss (419 after the tail drops of 3.5), 791 at ff and 708 at
ss_cold, the pin image at -23.9, -23.2,
-22.9 and -25.2 dBc, and in the lower band 523 mVpp at ss. The
degeneration cap is a narrow optimum: 215 fF gives 437 mVpp at ss but
-20.9 dBc at ff.

4.6 CML nodes floating in power-down
------------------------------------

With BS clamped to VSS, every emitter, tail and sense node of the CML
blocks sat one unbiased junction below VCC, set by leakage alone, and moved
by about 0.4 V between operating points at a gmin of 1e-12 and 1e-9. Each
off collector leaks about 10 nA, so rppd bleeders to VCC sized by the
number of collectors on each node (74 kohm a collector) now hold every such
node within 0.83 mV. They carry 11 to 29 uA while running, taken from the
tail current they sit on.

4.7 Transconductor compression and the upper band's quadrature
--------------------------------------------------------------

With DIV3's harmonics at the transconductor bases held under their bound
(3.7), the upper band still read 0.72 degree of systematic quadrature error
at tt. The pair's own compression was the larger source. With 1.5 mA tails
and 28 ohm on each side of the bridge, the 0.26 V drive took the
differential collector current to 80% of its limit, and its third harmonic
was 2.3% of the fundamental against the drive's 0.5% (a hand run of the
spectrum bench's deck at tt with the pair's collector currents saved). That
harmonic mixes with the quads' third LO harmonic as the drive's does (4.2).
The tails are now four units (1.9 mA at tt) and the bridge resistors 38
ohm, which bring the current's third harmonic to 1.2% and the error to 0.23
degree at the same LO2 swing (spectrum bench at tt, schematic, commit
063425d), for 1.9 mA more from VCC in the upper band. Both quads' positions
are now two unit instances, so each position's mismatch variance is halved,
and the tank capacitors went from 175 to 169 fF to take back the units'
capacitance (the loads centre at 9.63 and 14.40 GHz, mixer_load bench at
tt, commit 063425d).

The spectrum bench (schematic, commit 2f592d5) now reads 0.24, 0.08, 0.85
and 0.03 degree at tt, ss, ff and ss_cold. At ff the error comes from
lo2_buffer rather than the mixer: a hand run of the bench's deck at ff
(commit 063425d) reads -0.08 degree at the mixer outputs and 0.85 at the
pins. The buffer limits at ff (4.5), and the image and the mixer's 24 GHz
tone, -22 and -24 dBc at its input there, mix onto 14.4 GHz in its pair
with the opposite rotation between I and Q. The old pair's compression
had cancelled most of this at ff (-0.20 degree at commit 2d37b9e). No row
judges the systematic error away from tt, and at ff it stands over the
0.5 degree aimed at in 3.7.

The unit quads add about 6 fF of HBT junction to each LC node, so
cap_cmim falls from about 81% of the upper-band node to about 78.5%,
under the 80% that the architecture's mixer budget asks for. The
junctions' mismatch is part of the samples in 3.7.

5 Benches
=========

Every bench that drives the LO pins loads each of them with 50 fF, and
every LO swing in these notes is the differential peak-to-peak of a pair.
The LO swing and image figures hold for that load: a heavier load lowers
the swing and raises the image.

5.1 Singular operating points of the chain
------------------------------------------

The spectrum bench first started with the latches powered and the clock
balanced. That operating point is symmetric and singular, and 8 of 30
mismatch samples failed to converge. The bench now starts in power-down
and raises EN at 0.1 ns, with rshunt of 10 Gohm and gmin of 0.1 nS to tie
down the nodes that power-down leaves floating.

5.2 CPU time of the wake-up run
-------------------------------

One wake-up run was first budgeted at 12 CPU-minutes and took about 93 on
an idle core. Its settings were compared on 25 ns slices of the run at tt
in the upper band (PD released at 5 ns), with frequencies and swings taken
over the last 5 ns against a fine-step reference (gear, reltol 1e-4,
0.5 ps). The machine carried six to nine other simulations during these
runs, so the CPU times are a comparison among themselves, not idle-core
figures. The table below gives them (schematic, /usr/bin/time user time).

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU s
     - VCO against the reference
     - LO1 and LO2 swing against the reference
   * - gear, reltol 1e-4, 0.5 ps (reference)
     - 1962
     - 38.353 GHz
     - 705.7 and 565.8 mVpp
   * - trapezoidal, reltol 1e-3, 3 ps
     - 718
     - -0.19%
     - within 0.1%
   * - as above, xtrtol 7
     - 437
     - -0.81%
     - within 0.4%
   * - trapezoidal, self-heating off in the divider chain
     - 521
     - -0.19%
     - -3.0 and -2.4%

xtrtol 7 moves the frequency four times as far as the trapezoidal method
itself and is not used. Self-heating off in the divider chain lowers every
CML swing by 2.4 to 3.0%, which is more than a tenth of the function rows'
margin at ss, so self-heating stays on in every block. The bias and
power-down repairs then gave a regular operating point, and KLU took the
same slice (with the repaired blocks) from 642 to 441 CPU-seconds with the
VCO frequency and every swing unchanged within 0.1 mV. The wake-up bench
therefore runs trapezoidal integration with KLU, and its tune runs use the
same settings because the method moves the frequency.

5.3 Time step failure at ss_cold
--------------------------------

With the repaired bias block, the trapezoidal run at ss_cold stopped 1.84 ns
after release with a time step too small in the BT beta helper, at the
moment the reference turns on at -40 C. Gear integration, self-heating off,
and trapezoidal integration with xmu of 0.45 or 0.49 all pass the same 12 ns
copy of the run. Plain trapezoidal integration has no damping, and the
helper's turn-on at -40 C rings in it. The bench runs xmu 0.49, the
smallest damping of those tried. On the 25 ns slice at tt with KLU it moves
the VCO frequency by +0.05%, the VCO buffer's swing by -3.2% (780 to
754 mVpp, where 400 mVpp is needed) and the LO1 and LO2 swings by less than
0.5%.

5.4 READY too early in co-simulation
------------------------------------

READY rose 22 ns after release in the whole-macro runs instead of 50 to
60 ns. The adc_bridges into the co-simulated sequencer had thresholds at
0.4 and 0.8 V, so every clock edge passed through an unknown state, and
Icarus counted 0 to x and x to 1 as two rising edges at fine analog steps.
Every bridge into the sequencer now has one threshold at half of VDDL, and
the wakeup bench prints READY's delay after release (ready_delay_ns).

5.5 Power-down current of the gated DIV3
----------------------------------------

DIV3's clock followers were given resistor loads switched by DIV3_EN, to
keep their Vce under 1.4 V. In power-down the sequencer holds DIV3_EN at
the band, so in the upper band those loads drew 2.75 mA at ff and 85 C
(powerdown bench). Each load switch now has a second switch in series,
gated by EN, and DIV3 and its dummy take EN as a port.

The band lines start low in the powerdown bench and charge toward their
rails: at ss, 3.6 V and 85 C in the upper band LOAD_UP reads 3.471 V at 20
ns, 3.574 V at 30 ns and 3.599 V at 50 ns (the bench's deck of commit
156fdd6 run by hand with these probes added). The bench therefore runs 60
ns and averages the current over the last 10 ns, once the lines have
settled. Without the sequencer's gates it reads 0.060 uA at ff and 85 C, of
which 0.018 uA from VCC and 0.042 uA from VDDL (sign-off run at ed2816a,
schematic, sequencer in co-simulation). DIV3's off-state switches (3.8) add
3 nA of that; the bench read 0.057 uA at commit 156fdd6. Most of the VCC
part is still settling: the nodes between the follower load switches charge
by a few mV in 10 ns at 50 ns, and an operating point of the bench's deck
at ff and 85 C (by hand, with the mixer of commit 2d37b9e and this DIV3)
gives 4.5 nA from VCC.

5.6 Tune runs on their own time step
------------------------------------

The first tune search put the VCO at 38.399 GHz with its bias, buffer and
DIV1 at tt, yet the whole macro at the same code and VTUNE ran at
38.639 GHz, 0.63% high, so LO2 missed 14.4 GHz by more than 0.1%. Both
runs used the same integration settings, but not the same step: the tune
deck's few devices let the step grow to about 1.3 ps, the whole macro's own
accuracy holds it near 0.68 ps, and the trapezoidal phase error grows with
the square of the step. The same tune run read 38.396 GHz at its own step,
38.661 GHz at 0.65 ps and 38.708 GHz at 0.4 ps, which extrapolates to
38.74 GHz at zero step. The tune runs and the whole run now share a step
limit of 0.7 ps, so their numerical errors match, and the whole run reads
the VCO about 0.25% below its zero-step frequency at tt.

5.7 Operating points at ff and -40 C
------------------------------------

At ff and -40 C no operating point of the whole macro converged with the
kit's HBT self-heating on, neither in power-down nor running, with Sparse
or KLU, and ngspice's fallbacks then ran for minutes. With self-heating
off it converged. The KLU operating point in power-down also failed at tt
after a small change in DIV3. The wakeup runs therefore start from zero
(uic): both supplies ramp up over 1 ns with PD high, 100 uA charges the
IREF pin to its power-down level in about 15 ns, and PD was released at 20
ns (5 ns since 6.7). A first version started the pin at 1.8 V, which drove
the BT beta helper at the first step, before VCC had risen, and stopped
the run at 21 ps. The tune runs start the same way with EN high and the
pin at 1.8 V, so that the bias comes up at once. Where the kit's thermal
network still stopped a run with a time step too small, the sign-off run
at c0d9364 ran it again with gear integration and self-heating off. That
second run stopped as well at ff (7 ns, at the inverted enable) and at
ss_cold in the lower band (4 ns after release, in a mixer tail), and
passed at ss_cold in the upper band and at ss in the upper band, where the
first run had stopped in the VCO's follower tail 4 ns after release (its
Vce had just been lowered to 0.45 V at ss, 3.0 V and 85 C by the tail
drops of 3.5). The second run cost most of an hour at each of those
corners and brought the sign-off run near its two hours, so the wakeup
bench now makes one run with self-heating. The corners where it stopped
were then listed as not measured with a 'tool:' reason, until 5.11 found
the causes in the solver and in the start-up order; since then every run
finishes (6.3). The operating_point bench takes its operating points
without self-heating at every corner, and says so.

5.8 READY one clock early
-------------------------

With PD released at 20 ns, 1.95 ns before a rising CLK edge, READY rose
47.2 ns after release in the whole-macro runs at tt, ss and ss_cold
(wakeup bench, sign-off run at c0d9364), against 50 to 60 ns. The
sequencer's registers took the falling edge of CLK through a NOR gate that
PD held low, so a release while CLK was low gave them a rising gated edge
at the release itself, and the synchroniser counted it. The sequencer's own
bench released PD only while CLK was high, where READY rose 52 ns after
release, so it did not see this.

A NAND gate with an inverted PD input (the gated clock high in power-down,
registers on CLK's fall) removed the edge, but PD then gates an AND-type
clock gate while CLK is high, and the flow's clock-gating hold check failed
by 3.77 ns at the fast Liberty corner. The registers now take CLK's rising
edge through one OR gate with PD. The gated clock is high in power-down; a
release while CLK is high leaves it high, a release while CLK is low takes
it low, so the release is never an active edge and the first edge is the
first rise of CLK after release. PD now changes while CLK is high in the
flow's timing model, where the OR gate passes no glitch. The sequencer
bench releases PD at every nanosecond of the clock period in both bands and
at a random phase in its random sequence, and finds no failure; the RTL
before the change fails it (READY 40 ns after the first edge). seq_flow
reads no routing violation and 0.704 and 0.181 ns of slack at the slow and
fast Liberty corners (signoff sim at tt, gates from the stock flow). In the
wakeup bench the first rising edge after release at 20.05 ns is at 22 ns,
so READY is expected 52 ns after release.

5.9 LO2 swing at ss in the whole macro
--------------------------------------

The whole macro at ss in the upper band gives 384 mVpp at the LO2 pins
(wakeup bench), against 425 mVpp in the spectrum bench with its 400 mVpp
sine source. The function_corners row stays open at ss, with three attempts
recorded in 3.4, 4.5 and the transconductor of Nx=2 in the same spectrum
runs (379 mVpp, but 4.5 degrees of quadrature error at ff).

5.10 Tune runs read before the VCO had warmed
---------------------------------------------

In the sign-off run at c0d9364 LO2 ended 0.105% (lower band) and 0.107%
(upper band) below its target at tt, outside the 0.1% that the wakeup bench
must show, while the tune search had read 38.398 GHz. The same tune deck
(code 1, VTUNE 0.530 V, schematic) run on to 41 ns reads, over 2 ns windows,
38.398 GHz at 11 ns, 38.363 at 15 ns, 38.353 at 21 ns and 38.351 GHz from
25 ns on: the HBTs' self-heating moves the frequency 0.12% after the 11 ns
at which the tune runs were read. The first tune run of each corner now
runs to 25 ns and reads both windows; their difference corrects every later
11 ns run, so the search finds the settled frequency for one longer run.
The correction moves with VTUNE: 64.5 MHz at 0.6 V against 46.8 MHz at
0.53 V at tt, so a second long run at the setting found confirms it and
renews the correction there, and a short search resumes from it if the
target is missed. The bench prints the correction as
tune_thermal_offset_mhz.

The offset moves strongly with VTUNE. In the sign-off run at f81d3d1 it
read 70 MHz at 0.6 V and 4.7 MHz at 0.2775 V at ss, 63 MHz at 0.6 V and
7.4 MHz at 1.02 V (code 2) at ff, and 65 MHz at 0.6 V and 45 MHz at 0.52 V
at tt. The runs of 6.3, made before the second long run was added, applied
the 0.6 V offset at the setting found and so ended 0.16 to 0.22% high at
ss, ss_cold and ff. The whole macro itself agrees with the tune deck at the
same setting: at ss (code 1, VTUNE 0.2535 V, released at once with the pin
precharged) it rises from 38.452 GHz at 11 ns to 38.466 GHz from 21 ns on,
where the tune deck reads 38.466 GHz at 11 ns, less an offset of about
5 MHz there. A confirmation run of the whole macro was tried and dropped:
started with the IREF pin precharged, it stopped with a time step too small
in the BT beta helper within 1 ns at tt, ss_cold and ff (pin at 1.8 V) and
at ff (pin at 1.0 V).

The second long run cost searches: at tt and ss it added a long run and
three or four short ones, and at ff the renewed offset moved the setting
out of code 2's window, so the search went on through code 3, to 21 short
runs and two long ones, of which two repeated a setting already read. The
search now keeps every 11 ns reading and runs each setting once. A reading
takes the offset drawn linearly in VTUNE between the long runs of its code
(a step in the offset bent the corrected curve enough to make the search
oscillate in the tests), and after a confirmation misses, the search goes
on from the readings already made, each corrected again. A code entered
from a neighbour is read first at the neighbour's last VTUNE, and the
neighbour's curve, moved through that reading, gives the next setting, so
no fresh pair of starting runs is spent on it; the coarse codes lie only
0.2 GHz apart at ff, where their curves run nearly parallel.

5.11 Wake-up runs stopped at ff, ss_cold and ss
-----------------------------------------------

The runs that 5.7 left stopped had two causes, found with slices of the
sign-off run's own wake-up decks (same settings, stopped a few ns past the
failure, schematic):

- At ff and -40 C the run stopped in power-down at 12.1 ns, on a CLK edge,
  with KLU. The same slice with CLK held still, with Sparse, or with KLU and
  gmin at 1e-10, ran through; gear integration did not help, and
  self-heating off made it stop earlier (2.6 ns). The off devices' tiny
  conductances at -40 C leave KLU a matrix it cannot factor well. With
  Sparse the ff slices in both bands ran past the release. A tt slice to
  45 ns reads every frequency, swing and the supply current within 0.01%
  of KLU's, for 10% more CPU (996 against 908 s), so the wakeup bench now
  uses Sparse.

- At ss_cold (both bands) the run stopped 3.3 to 3.5 ns after release in a
  mixer tail, and at ss in the upper band 4 ns after release in the VCO
  follower's sink. In both, BT turned the tail on while the node above it
  was still low: the mixer's transconductor bases come from a divider with
  a 2.4 ns time constant, which had reached 1.2 V when the tail's Vce was
  0.06 V with 0.85 V of forward Vbc; the VCO follower's base came up behind
  a 4 um switch, so its sink sat at 0.3 V of Vce. Sparse and KLU stopped at
  the same instant; gear integration, or self-heating off, let the ss slice
  through. These are circuit faults rather than the solver's: the mixer's
  divider now draws 0.27 mA and is compensated by 0.5 pF across its top
  resistor (Ctop·Rtop = Cbot·Rbot with the bases' 0.26 pF), so its level
  steps up as the switch closes and the residue settles with 1.4 ns; the
  VCO follower's switch is 16 um, with 0.9 kohm more in the divider to keep
  its level (the largest Vce at ff, 3.6 V and 85 C is 1.393 V, in that
  sink; operating_point bench with --at temp=85, without self-heating).
  Slices with these changes ran through at ss_cold in both bands, at ss in
  the upper band and at ff in the upper band. The spectrum bench at tt
  reads an image of -24.0 dBc and 678 mVpp at the LO2 pins in the upper
  band afterwards (-23.9 dBc before).

5.12 VCO and chain benches with their real neighbours
-----------------------------------------------------

vco_tuning and vco_startup first fed the VCO tail from an ideal 0.5 mA
source and BS from a current-controlled source, and loaded the VCO buffer
with an estimate of DIV1's clock input; the spectrum bench drove EN,
DIV3_EN, MIX_DB and LOAD_UP from sources at VCC. Both VCO benches now hold
the bias block, fed from the IREF source with its 2.3 V compliance, and
DIV1 with the inputs it drives in the macro, as the wakeup bench's tune runs
do, and the spectrum bench drives the chain through the macro's own level
shifters from 1.2 V logic. The table below compares the rows' figures
(schematic, `signoff sim` at one corner each, at commit 866272b, against the
sign-off run at f81d3d1).

.. list-table::
   :header-rows: 1

   * - Corner
     - vco_startup ratio, before and after
     - vco_tuning VTUNE (%), before and after
   * - tt
     - 2.596, 2.593
     - 44.48, 44.51
   * - ss
     - 2.369, 2.389
     - 25.60, 25.13
   * - ff
     - 2.546, 2.547
     - 59.29, 60.25
   * - ss_cold
     - 2.595, 2.606
     - 33.96, 33.23

Every coarse code's frequency at the tune ends moved by less than 3 MHz at
tt. The spectrum bench at tt reads, in the upper band, an image of
-23.95 dBc, 682.3 mVpp at the LO2 pins and 3.79 degrees of systematic
quadrature error (-24.0 dBc and 678 mVpp with the sources, 5.11), and in
the lower band 694.0 mVpp and 0.002 degree. With DIV1 in place the first vco_tuning run at tt
reached its 10-minute limit after 12 of its 15 runs, so its search now
takes Illinois steps (false position, with the weight of an end kept twice
halved) and stops after four, where six bisections were taken. At tt it
then used 13 runs and 867 CPU-seconds on a machine carrying up to 12
simulations on 8 cores, and its limit is 45 minutes.

6 Whole macro
=============

6.1 Wake-up runs before sign-off
--------------------------------

Three wake-up runs of the whole macro with the sequencer were made with
`signoff sim` at commit ccf4c01, before the tail drops of 3.5, on a machine
that carried three other such runs. Every figure is from the schematic. The
table below gives them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, upper band
     - ss, upper band
     - ss_cold, lower band
   * - code, VTUNE (V)
     - 1, 0.530
     - 1, 0.281
     - 1, 0.382
   * - LO2 final frequency against 14.4 or 9.6 GHz (%)
     - -0.106
     - +0.002
     - -0.057
   * - LO2 valid after release (ns)
     - 11.5
     - 8.8
     - 8.4
   * - smallest LO1 and LO2 swing (mVpp)
     - 647.6
     - 384.0
     - 718.5
   * - LO2 I/Q phase (deg)
     - 93.80
     - 91.28
     - 90.01
   * - power (mW)
     - 177.7
     - 139.7
     - 153.8
   * - largest voltage across an lv device from release (V)
     - 1.263
     - 1.274
     - 1.291
   * - READY after release (ns)
     - 47.2
     - 47.2
     - 47.2
   * - IREF pin, power-down and running (V)
     - 1.814, 1.820
     - 1.747, 1.760
     - 1.971, 1.977
   * - largest running Vce (V, device)
     - 1.412 (lo2_buffer pair)
     - 1.366 (DIV1 follower)
     - 1.482 (DIV1), 3.0 in the off DIV3
   * - CPU s, tune runs included
     - 2326 (4 tune runs)
     - 2105 (5 tune runs)
     - 2531 (4 tune runs)

READY's delay is the fault of 5.8. At tt the LO2 frequency lies 0.006%
outside the 0.1% that the tune search aims at, which is the tune runs'
thermal settling left at 11 ns. The largest Vce at ss_cold in the lower
band is an off DIV3 tail, with its base at VSS, whose collector the
power-down clamps pull to VCC; the running devices stay under 1.5 V. The
ff run, before the gear fallback of 5.7, stopped in power-down with
self-heating and at release without it.

The CPU time of a whole run with its tune search is 35 to 42 minutes on a
loaded machine, against the 30 CPU-minutes aimed at on an idle core. The
settings that brought it there are those of 5.2 (trapezoidal integration,
then KLU); self-heating off in the divider chain would save a quarter more
but moves the swings too far (5.2). No idle-core figure has been taken, and
the wall time of the sign-off run is recorded below once made.

6.2 Sign-off run at c0d9364
---------------------------

A clean-clone run of `.ci/run` at commit c0d9364 gave the figures below,
all from the schematic. bias_stability read 77.1 to 82.0 degrees,
div1_range 632 to 720 mVpp, vco_startup 2.37 to 2.60, vco_tuning 25.8 to
59.3%, and lo2_image -23.9, -23.1, -22.8 and -25.1 dBc at tt, ss, ff and
ss_cold. The sequencer's rows were met (no failure, no unknown output, no
routing violation, 0.801 and 0.220 ns of slack). Every one of the 30
mismatch samples converged in both bands, and quad_error read 5.13 degrees
in the lower band and 10.5 in the upper band. The powerdown bench read
0.217 uA without the sequencer's gates, averaged while the band lines were
still charging (5.5 gives the settled current). The wake-up runs are
given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner and band
     - LO2 valid (ns)
     - smallest swing (mVpp)
     - lv stress (V)
     - power (mW)
     - LO2 against target (%)
   * - tt, upper
     - 11.2
     - 648.4
     - 1.263
     - 177.5
     - -0.107
   * - tt, lower
     - 11.6
     - 668.4
     - 1.263
     - 153.1
     - -0.105
   * - ss, lower
     - 9.3
     - 522.9
     - 1.274
     - 120.4
     - -0.000
   * - ss, upper, gear without self-heating
     - 8.7
     - 398.3
     - 1.274
     - not read
     - +0.202
   * - ss_cold, upper, gear without self-heating
     - 7.8
     - 681.5
     - 1.291
     - 177.3
     - +0.302

At ff in both bands, at ss_cold in both bands and, with self-heating, at
ss in the upper band the runs stopped with a time step too small in the
kit's npn13G2 model, in power-down or a few nanoseconds after release,
and the repeat with gear integration and without self-heating stopped too
at ff and at ss_cold in the lower band (5.7). The verdict was SIGNOFF
FAIL: 12 of the 18 rows passed, the planted fault was caught, and of the
six that failed, quad_error, pd_current, model_image and function_corners
were listed, while wake_time and lv_stress, not measured at ff and
ss_cold, were not yet. The spec group took 4907 s and the whole run 82
minutes of wall time (30770 CPU-seconds) on eight cores. The repeat was
then taken out of the bench and those two rows listed.

6.3 Wake-up runs at every corner after the start-up repairs
-----------------------------------------------------------

The wakeup bench was run at all four corners in both bands with
`signoff sim` at commit 31cbcbf (the start-up repairs of 5.11, Sparse, and
the first long tune run of 5.10, but not yet its second long run), eight
runs at once on the eight cores of this machine, with a few short slices
beside them part of the time. Every run finished its 110 ns; none stopped
with a time step too small. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner and band
     - LO2 valid (ns)
     - smallest swing (mVpp)
     - lv stress (V)
     - power (mW)
     - LO2 against target (%)
     - whole run (CPU s)
   * - tt, upper
     - 10.9
     - 647.6
     - 1.263
     - 178.7
     - +0.071
     - 2919
   * - tt, lower
     - 11.3
     - 667.5
     - 1.263
     - 154.2
     - +0.067
     - 2983
   * - ss, upper
     - 8.6
     - 377.9
     - 1.274
     - 140.5
     - +0.187
     - 2464
   * - ss, lower
     - 9.2
     - 521.3
     - 1.274
     - 121.3
     - +0.174
     - 2564
   * - ss_cold, upper
     - 7.7
     - 660.3
     - 1.291
     - 176.7
     - +0.163
     - 3450
   * - ss_cold, lower
     - 8.3
     - 714.6
     - 1.291
     - 154.4
     - +0.157
     - 3495
   * - ff, upper
     - 6.3
     - 771.0
     - 1.260
     - 237.7
     - +0.224
     - 3887
   * - ff, lower
     - 7.0
     - 650.6
     - 1.260
     - 206.1
     - +0.201
     - 3927

Every output ran at its ratio and in I/Q order. The LO2 image read
-23.9 dBc at tt, -23.0 dBc at ss, -22.9 dBc at ff and -25.2 dBc at ss_cold
in the upper band. The IREF pin sat at 1.747 to 1.971 V in power-down and
1.757 to 1.978 V running, with the reference current at 100.0 uA. The tune runs of
each corner and band cost 408 to 456 CPU-seconds (four or five runs) at tt,
ss and ss_cold, and 1178 to 1183 CPU-seconds (twelve runs, the search moving from code 1 to
code 2) at ff.

READY read 47.2 ns after release in these runs because the co-simulation
loaded a sequencer built before the change of 5.8 (the runs do not rebuild
it; `make rtl` does, and CI runs it first). The rebuilt sequencer, alone in
ngspice's co-simulation with the same CLK and PD sources, raises READY
52.1 ns after release.

LO2 ends 0.16 to 0.22% above its target at ss, ss_cold and ff, against the
0.1% aimed at, and 0.07% above at tt, because the tune search applied the
thermal offset read at 0.6 V at the VTUNE it found (5.10). The second long
tune run of 5.10, at the setting found, removes this. LO2 at
ss in the upper band is 377.9 mVpp, under the 400 mVpp of function_corners
(5.9). In the lower band the largest Vce is 3.0 to 3.3 V across the off
DIV3's tails, whose bases the clamps hold at VSS while their collectors
sit near VCC; a device with its base held at its emitter is not limited by
the open-base 1.6 V that the kit states, but the 1.6 V aim is not met there
and is listed in signoff/pending. The running devices stay at or under
1.52 V (an lo2_buffer pair at ff).

The whole runs cost 2464 to 3927 CPU-seconds, 41 to 65 CPU-minutes, against
the 30 CPU-minutes aimed at on an idle core; none of them ran on an idle
machine, and no idle-core figure was taken. The settings are those of 5.2
and 5.3 with Sparse in place of KLU (5.11), which costs 10% more. At ff
the tune search and the whole run took about 90 minutes of wall time, the
longest path of the sign-off run, so the wakeup bench's limit is 118
minutes.

6.4 Sign-off run at f81d3d1
---------------------------

A clean-clone run of `.ci/run` at commit f81d3d1 (HOME empty, the shared
folder copied beside the clone, eight cores) gave the wake-up figures below,
all from the schematic. It rebuilt the sequencer before the runs, and READY
rose 52.2 ns after release at every corner and in both bands. Every run
finished its 110 ns.

.. list-table::
   :header-rows: 1

   * - Corner and band
     - LO2 valid (ns)
     - smallest swing (mVpp)
     - lv stress (V)
     - power (mW)
     - LO2 against target (%)
     - tune, whole run (CPU s)
   * - tt, upper
     - 10.8
     - 647.6
     - 1.263
     - 178.7
     - +0.017
     - 997, 3136
   * - tt, lower
     - 11.4
     - 667.7
     - 1.263
     - 154.2
     - +0.019
     - 1006, 3193
   * - ss, upper
     - 8.7
     - 381.3
     - 1.274
     - 140.5
     - -0.012
     - 1005, 2819
   * - ss, lower
     - 9.2
     - 523.2
     - 1.274
     - 121.3
     - +0.000
     - 1018, 2862
   * - ss_cold, upper
     - 7.6
     - 663.4
     - 1.291
     - 176.7
     - +0.011
     - 1114, 3650
   * - ss_cold, lower
     - 8.3
     - 715.5
     - 1.291
     - 154.4
     - +0.011
     - 1091, 3680
   * - ff, upper
     - 8.8
     - 769.5
     - 1.260
     - 237.7
     - +0.039
     - 2765, 3886
   * - ff, lower
     - 9.0
     - 645.9
     - 1.260
     - 206.1
     - +0.043
     - 2740, 3891

With the second long tune run LO2 ends within 0.1% of its target
everywhere. The tune searches took nine or ten runs at tt, ss and ss_cold
and 25 at ff (codes 1, 2 and 3, 2740 to 2765 CPU-seconds).

The run took 112 minutes of wall time and 47386 CPU-seconds, and ended
SIGNOFF OPEN: 14 of the 18 rows passed (function_typical, wake_time,
active_power and lv_stress among them), and the four that failed are listed
in signoff/pending (pd_current, quad_error at 9.83 degrees in the upper
band, function_corners at 381.3 mVpp at ss in the upper band, and
model_image). The planted fault was caught and the 48 tests passed. The ff
runs, whose tune search and whole run took about 110 minutes, set the
length of the whole run, near its two hours; the search's waste that 5.10
names is the first place to take that time back.

6.5 CPU time of one wake-up run
-------------------------------

Three wakeup benches were timed with /usr/bin/time, each in the upper band
and each run with `signoff sim` (tune search and whole run): tt and ss at
commit 5626aac, and ff with the search of 5.10 at commit 866272b. No run
shared a core, but the machine was not idle: it carried these three runs
and one to three single-thread block simulations on its eight cores, and
for about 18 minutes of the ff run a mismatch batch raised the load to 12.
The table below gives the figures (schematic, self-heating on). The whole
run's CPU time is the bench's own count of its one ngspice process; the
bench's total is user and system time of the whole command.

.. list-table::
   :header-rows: 1

   * - Corner
     - tune runs
     - tune search (CPU s)
     - whole run (CPU s)
     - bench total (CPU s)
     - wall time (min)
   * - tt
     - 9
     - 973
     - 2518
     - 3500
     - 58.5
   * - ss
     - 10
     - 1000
     - 2270
     - 3278
     - 54.8
   * - ff
     - 15
     - 1556
     - 3768
     - 5337
     - 97.9

The whole run at tt takes 42 CPU-minutes, so the aim of 30 on an idle core
was not met, and it was listed in signoff/pending. The settings tried to
shorten it are those of 5.2 (trapezoidal integration, kept; xtrtol 7 and
self-heating off in the divider chain, both rejected because they moved
the frequency or the swings by more than a tenth of their margins) and KLU
(kept until it stopped at ff, 5.11). At ff the new search took 15 tune
runs where the sign-off run at f81d3d1 took 25, and LO2 ended 0.048% above
its target (code 3, VTUNE 0.728 V). The wakeup bench's limit is 300
minutes, three times the ff bench's time on this machine.

6.6 Sign-off run at 342304a
---------------------------

A clean-clone run of `.ci/run` at commit 342304a (HOME empty, the shared
folder copied beside the clone, eight cores) exited 0: SIGNOFF OPEN for the
macro and SIGNOFF PASS for the drawn DIV1. It took 123.8 minutes of wall
time and 51939 CPU-seconds, over the two hours that CI is allowed; for
about its first 40 minutes one more single-thread simulation shared the
machine. 14 of the 18 rows passed, and the four that failed are listed
(pd_current, quad_error, function_corners, model_image). quad_error reads
4.10 degrees in the lower band, now within its 5, and 8.57 in the upper
band. Every wake-up run finished its 110 ns, READY rose 52.2 ns after
release everywhere, LO2 was valid 7.6 to 11.4 ns after release, and LO2
ended at most 0.052% from its target. The tune searches took 7 runs at tt
and ss_cold, 8 at ss and 15 at ff (against 9, 10, 9 and 25 in 6.4), but
the ff whole runs took 4142 and 4149 CPU-seconds, and the spectrum
samples and vco_tuning runs, queued behind the wake-up runs, ran last. The
CI length is not yet inside its limit; the whole run's CPU time (6.5) is
where it has to come from.

6.7 CI length and the wake-up run's CPU time
--------------------------------------------

The sign-off run at 342304a (6.6) took 123.8 minutes: 51939 CPU-seconds on
eight cores, 37740 of them in the eight wake-up benches (9963 in their tune
searches, 27777 in their whole runs). Three changes cut that without
touching what CI checks:

- The whole run now follows the plan's deck: PD is released at 5 ns and
  the run lasts 95 ns, where it had released PD at 20 ns and run 110 ns
  while 100 uA charged the IREF pin. The bench adds 1 mA to the pin for
  0.8 ns once VCC is up, so that the pin stands near the power-down level
  it holds in use long before any release; the source's clamp still holds
  it under 2.3 V. On the bias block alone the pin is 14, 25 and -18 mV from
  its settled level at the release at tt, ss and ss_cold; in the whole
  macro iref_pd_v, now read over the last nanosecond before the release,
  is 1.833, 1.780, 1.949 V at tt, ss and ss_cold against 1.814, 1.747 and
  1.971 V settled in the 20 ns runs. CLK's first rise still comes 1.95 ns
  after the release's midpoint, so READY's delay is unchanged (52.16 to
  52.19 ns). Every time point before the release was spent at the 0.7 ps
  step limit, so this takes 15 ns of 110 from each run. Five nanoseconds
  after the supplies rise from zero the macro has not settled in
  power-down, so every wake-up time from this bench holds for a PD release
  at that moment; no release from a settled power-down has been run.
- Each locked corner's tune search starts from the code and VTUNE found in
  the run at 342304a, with the settled slope there. The first run, a long
  one, reads the settled frequency at once; where it is within 0.02% no
  other run is made, and otherwise a step along the slope and the search
  of old follow. The tests in tests/test_tune_search.py hold a start on the
  target, a moved start and a start on the wrong code. With DIV3's tuned
  stage and DIV2's filter in place the VCO's load is unchanged, and every
  corner took one tune run.
- The two sign-off configurations run side by side, so that DIV1's short
  run uses cores that the wake-up runs leave idle near their end.

Four wakeup benches, one per corner in the upper band, were then timed with
/usr/bin/time (signoff sim, schematic, commit 8468981). Each had a core of
its own, and the machine carried four to seven single-thread simulations on
its eight cores, so these are not idle-machine figures. The table gives
the bench's own count of its tune run and its whole run, and the command's
user time.

.. list-table::
   :header-rows: 1

   * - Corner
     - tune runs
     - tune (CPU s)
     - whole run (CPU s)
     - bench total (CPU s)
     - wall time (min)
     - whole run at 342304a (CPU s)
   * - tt
     - 1
     - 189
     - 2777
     - 2955
     - 50.3
     - 3128 to 3236
   * - ss
     - 1
     - 183
     - 2540
     - 2711
     - 46.2
     - 2769 to 2855
   * - ss_cold
     - 1
     - 215
     - 3111
     - 3313
     - 56.5
     - 3721 to 3777
   * - ff
     - 1
     - 222
     - 3461
     - 3670
     - 62.5
     - 4142 to 4149

The whole run at tt took 46 CPU-minutes on that machine, against an aim of
30 on an idle core (6.8 gives a machine that meets it); its cost is the
0.7 ps step over 90 ns of a running macro (5.2, 5.6). These runs read, in
the upper band, after a PD release 5 ns after the supplies rise from zero:
LO2 valid 8.39, 9.71, 8.50 and 6.79 ns after release at tt, ss, ss_cold
and ff, READY 52.16 to 52.19 ns after release, LO2 within 0.061% of 14.4
GHz, the smallest LO swing (differential, 50 fF on each LO pin) 668.6,
418.4, 716.2 and 785.2 mVpp, lv_stress at most 1.291 V, and the largest
Vce 1.551 V, in an lo2_buffer switching pair at ff. At ss the LO2 pins now
swing 418.4 mVpp, so function_corners is met there (381.0 mVpp at
342304a), with DIV3's tuned stage in place. The lower band was not run
here; the sign-off run gives it.

DIV1's layout key has been tried twice in signoff/atrium_lo.toml, so that
every row would run DIV1 from Magic's capacitance-only netlist. That
netlist holds 619 capacitors, 441 of them on 62 nets that touch no device
(each tied off through 1e15 ohm), and 62 resistor segments where the
schematic has 22 resistors. On the slower machine the spectrum bench at tt
took 209 CPU-seconds with it against 151 from the schematic, and div1_range
at ss overran its 4-minute limit. On the machine of the run at d40883d
(6.8), with the mixer of commit 063425d, the spectrum bench took 64
CPU-seconds against 46, and div1_range at ss 94 seconds (571.6 mVpp), which
would fit. But the whole-macro run at tt in the upper band stopped at 13.6
ns with a time step too small in one of the extracted HBTs, while the same
run from the schematic finished (with DIV3's change of 3.8 as well, the
extracted runs at tt and ss finished), and the operating_point bench at ff,
3.6 V and 85 C in the upper band did not finish within its 3 minutes. The
benches switch the HBTs' self-heating with hbt_selft, and Magic's netlist
carries no such parameter, so its HBTs keep the kit's self-heating where
the benches turn it off. The key waits for a netlist that passes hbt_selft
to the extracted devices (div1_in_macro in signoff/pending).

6.8 Sign-off run at e00b8b7
---------------------------

A clean-clone run of `.ci/run` at commit e00b8b7 (HOME empty, the shared
folder copied beside the clone, eight cores, nothing else running) exited
0 in 76.9 minutes of wall time and 35864 CPU-seconds, against 123.8 minutes
and 51939 at 342304a. The eight wake-up benches took 23378 of them: one
tune run at every corner and band (139 to 176 CPU-seconds), and whole runs
of 2582 to 2597 at tt, 2209 to 2301 at ss, 2961 to 2978 at ss_cold and
3226 to 3272 at ff. The two configurations ran side by side, and DIV1's
finished in the first minutes.

The macro's configuration ended SIGNOFF OPEN with 15 of its 18 rows met;
the three that failed are listed (pd_current, quad_error, model_image).
function_corners is now met: the smallest LO swing is 418.4 mVpp
(differential, 50 fF on each LO pin), at ss in the upper band. After a PD
release 5 ns after the supplies rise from zero, LO2 was valid 6.79 to
9.71 ns after release, READY rose 52.16 to 52.19 ns after release, the
macro drew 177.3 mW at tt in the
upper band, no lv device saw more than 1.292 V, LO2 ended within 0.060% of
its target frequency, and lo2_image read -22.72 to -25.34 dBc over the four
corners. quad_error reads 2.47 degrees in the lower band, met, and 5.29 in
the upper band, missed (3.7). In the lower band the off DIV3's tail reads
up to 3.60 V of Vce at ff (listed then, repaired in 3.8); in the upper
band the largest Vce is 1.551 V, an lo2_buffer switching pair at ff. The
drawn DIV1 ended SIGNOFF PASS, with div1_range at 571.6 mVpp on its
extracted netlist at ss (507.8 mVpp at 342304a; DIV2 and its dummy, which
DIV1 drives, have since gone to single-device input pairs). Every other
figure is from the schematic.

A second clean-clone run, at commit 838f6cf with lo2_buffer's unit
instances (3.7), exited 0 in 84.9 minutes and 39120 CPU-seconds, again
with 15 of 18 rows met and the same three listed. quad_error read 2.23
degrees in the lower band and 5.16 in the upper band, the smallest LO
swing 416.9 mVpp (differential, 50 fF on each LO pin) at ss in the upper
band, lo2_image -22.69 to -25.31 dBc, and the whole runs cost 2816 to 2859
CPU-seconds at tt and 2530 to 2606 at ss, 9 to 14% more than at e00b8b7
with the fourteen more HBTs.

A clean-clone run at commit d40883d, on a machine whose cores run these
simulations about three times as fast (eight cores, nothing else running,
circuits as at 838f6cf), exited 0 in 29.4 minutes and 13543 CPU-seconds,
with the same 15 of 18 rows met, the same three listed and the same
figures. Every corner and band took one tune run (82 to 106
CPU-seconds), and the whole runs took 948 to 957 CPU-seconds at tt, 837 to
847 at ss, 1103 to 1122 at ss_cold and 1191 to 1193 at ff, each on a core
of its own beside the other seven. The whole run at tt is thus under the
30 CPU-minutes aimed at on that machine; CPU figures in these notes hold
for the machine of the run that they name.

6.9 Sign-off run at ed2816a
---------------------------

A clean-clone run of `.ci/run` at commit ed2816a (HOME empty, the shared
folder copied beside the clone, eight cores, nothing else running), with
the mixer's repairs (4.7) and DIV3's off state (3.8), exited 0 in 33.1
minutes of wall time and 15508 CPU-seconds. The macro's configuration
ended SIGNOFF OPEN with 16 of 18 rows met; the two that failed,
pd_current and model_image, are listed in signoff/pending. quad_error
read 2.75 degrees in the lower band and 4.89 in the upper band, both met
(3.7). signoff/div1.toml ended SIGNOFF PASS, the tests passed and both
planted faults were caught.

The whole-macro wake-up runs finished at every corner in both bands.
After a PD release 5 ns after the supplies rise from zero, LO2 was valid
6.78 to 9.78 ns after release (the latest at ss in the upper band), READY
rose 52.16 to 52.19 ns after release, and LO2 ended within 0.052% of its
target. The smallest LO swing was 668.6 mVpp at tt and 417.7 mVpp at ss
in the upper band, the macro drew 183.6 mW at tt in the upper band (177.2
before the mixers' larger tails), and no lv device saw more than 1.292 V.
The largest Vce was 1.560 V in the upper band, an lo2_buffer pair at ff,
and 1.655 V in the lower band, a mixer's off tail B at ff (mixer_off_vce
in signoff/pending). Every corner and band took one tune run (59 to 77
CPU-seconds), and the whole runs took 1120 to 1129 CPU-seconds at tt, 940
to 979 at ss, 1261 to 1270 at ss_cold and 1397 to 1421 at ff, about 15%
more than at d40883d with the added instances.

7 Layout
========

7.1 DIV1 drawn
--------------

DIV1 is drawn by layout/div1.py, a gdstk script that writes
build/layout/div1.gds (`make layout`). Its Nx=1 transistors are the kit's
npn13G2 cell from sg13g2_pr. The library holds no Nx=2 or Nx=8 cell, so the
script steps the kit's cell at the emitter pitch as IHP's PCell does and
copies its texts, which the kit's DRC deck reads to recognise the device;
the drawn layers were compared once with the PCell's own Nx=2 and Nx=8.
Neighbouring transistors share their substrate rings at a 5.8 um pitch.
Long rsil and rppd resistors are drawn as series segments, which LVS
merges. The master and slave latches are mirror images about the clock
followers, and the outputs run on short trunks over the pair row, P on
Metal3 and N on Metal4, with crossovers drawn as mirror pairs of equal
length. Exact mirror neighbours are not reached: the divider's inversion
puts the two sense pairs' collector stubs in different places, and the
master's crossovers pass over the slave's on a short Metal4 bridge.

`signoff run signoff/div1.toml` on the files of commit cc2b3b5 gave
SIGNOFF PASS: the kit's DRC clean, LVS matching 38 devices and 9 ports,
capacitance-only extraction with 331.2 fF of wiring, an area of 116.6 by
50.6 um (5906 um2), and div1_range on the extracted netlist at ss with its
smallest swing 507.8 mVpp at 42 GHz (632.1 mVpp from the schematic in the
sign-off run at f81d3d1). The extracted output nodes carry 5.0 fF (IP, QP)
and 5.8 fF (IN, QN) of wiring, so I and Q agree within 1%. The planted
fault, the master's IP load wired to the IN trunk, fails LVS.

42 GHz at ss is the edge. Earlier versions with 19, 9 and about 6 fF of
wiring on each output stopped dividing there, and the drawn netlist stops
dividing at 42 GHz with 10% more output wiring; the schematic alone stops
with about 8 fF more on each output. The output routes were cut to the
5 to 6 fF above for that reason. These figures include the bench's
estimate of the routes to DIV2 and the LO1 buffers (15 fF a node). The
macro's rows do not run DIV1 extracted yet (signoff/pending,
div1_in_macro).

8 Crossed corners
=================

The locked corners pair slow process with 3.0 V and fast process with
3.6 V and -40 C. Each block's shortest bench was also run once, outside
CI, at the crossings that the specification's ranges allow, defined in
signoff/crossed/atrium_lo_crossed.toml: slow process cold at 3.6 V (slow
cold at 3.0 V is the locked ss_cold), fast process hot at both supply
ends, and passives and HBTs at one extreme with the MOS devices at the
other, at 3.3 V and 27 C. Every run is `signoff sim`, one corner each,
without mismatch. The chain's benches (spectrum in both bands,
operating_point in both bands, mixer_load and powerdown) ran on the
schematic with the circuits of commit 2f592d5. bias_loop, vco_startup and
div1_range ran with the circuits of commit 063425d and DIV1's layout key
added for that run, so DIV1 is Magic's extracted netlist there. The
powerdown bench holds its own 85 C at every crossing, as its row does,
and averages over 50 to 60 ns (5.5). LO2 swings are differential
peak-to-peak with 50 fF on each LO pin, the load of every bench. The
table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias loop (deg)
     - vco_startup
     - div1_range, extracted (mVpp)
     - lo2_image (dBc)
     - LO2 swing, upper and lower (mVpp)
     - largest Vce, upper and lower band (V)
     - power-down, no sequencer (uA)
   * - ss, wcs, 3.6 V, -40 C
     - 79.5
     - 2.608
     - 744.4
     - -24.7
     - 803, 917
     - 1.427, 1.774
     - 0.038
   * - ff, bcs, 3.0 V, 85 C
     - 74.2
     - 2.523
     - 652.0
     - -21.7
     - 660, 676
     - 1.217, 1.667
     - 0.059
   * - ff, bcs, 3.6 V, 85 C
     - 73.6
     - 2.530
     - 676.8
     - -21.2
     - 687, 708
     - 1.393, 2.057
     - 0.060
   * - MOS ff, passives and HBTs wcs
     - 78.9
     - 2.522
     - 698.9
     - -24.3
     - 638, 808
     - 1.375, 1.757
     - 0.064
   * - MOS ss, passives and HBTs bcs
     - 75.7
     - 2.604
     - 667.4
     - -21.5
     - 756, 740
     - 1.277, 1.734
     - 0.016

Every block works at every crossing, and every row that these benches
judge is met there. The image's margin is smallest with fast HBTs (1.2 dB
at ff, 3.6 V and 85 C). The analog power-down current is 0.016 to 0.064
uA, under the 0.5 uA share that the budget gives the analog side; the
locked row is judged at ff and 85 C and waits for the sequencer's gates
(signoff/pending, pd_current). The mixer loads centre at 9.19 to 10.14
GHz (loaded Q 3.8 to 4.2) and 13.85 to 15.06 GHz (Q 5.3 to 5.8). In the
upper band the largest Vce, 1.427 V, is DIV1's clock follower at ss, 3.6 V
and -40 C. In the lower band every crossing exceeds 1.6 V in the mixers'
off tail B, up to 2.06 V at ff, 3.6 V and 85 C, as at the locked corners
(signoff/pending, mixer_off_vce). vco_tuning, run at the two mixed
crossings with the circuits of commit 866272b, put the VCO at 38.4 GHz at
20.8% of VTUNE (code 0) and at 74.0% (code 3); at the other three the
core's small-signal frequency range lies inside the span of the locked
corners, so it was not run there. With self-heating on, the whole macro's
operating point at ff, 3.6 V and 85 C converged at commit 866272b
(51.5 mA, largest Vce 1.385 V); ngspice reported once that the thermal
limiting function received NaN during the iterations.

The upper band's quadrature at the crossings, from the same spectrum runs:

.. list-table::
   :header-rows: 1

   * - Crossing
     - 2·h3/3 + 2·h5 (rad)
     - quadrature (deg)
   * - ss, 3.6 V, -40 C
     - 0.0040
     - 0.02
   * - ff, 3.0 V, 85 C
     - 0.0062
     - -0.03
   * - ff, 3.6 V, 85 C
     - 0.0064
     - -0.02
   * - MOS ff, passives and HBTs wcs
     - 0.0037
     - 0.05
   * - MOS ss, passives and HBTs bcs
     - 0.0069
     - 0.30

The drive harmonics' bound stays under 0.0087 rad and the systematic
error under 0.5 degree at every crossing. In the lower band the error is
under 0.01 degree at every crossing.

