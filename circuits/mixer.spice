* ============================================================================
* mixer.spice  Gilbert mixer with band-switched LC load
* ============================================================================

.subckt mixer VCC VSS BT EN ENB MDB MDBB LUP LUPB LOP LON GMP GMN OUTP OUTN

* ----------------------------------------------------------------------------
* Tail bias switches
* ----------------------------------------------------------------------------
* Side A carries the same pass and clamp devices as side B, gated by EN and
* ENB, so that both tails see the same drop from BT.
xpassa  biasa  EN    BT    VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpassb  biasb  MDB   BT    VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xclampa biasa  ENB   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xclampb biasb  MDBB  VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ----------------------------------------------------------------------------
* Tails, 4 units each, 1.9 mA at tt
* ----------------------------------------------------------------------------
xtaila  emita  biasa  degena  VSS  npn13G2 Nx=4 selft={hbt_selft}
xdegena degena VSS    VSS     rppd w=1u l=1u m=4
xtailb  emitb  biasb  degenb  VSS  npn13G2 Nx=4 selft={hbt_selft}
xdegenb degenb VSS    VSS     rppd w=1u l=1u m=4

* ----------------------------------------------------------------------------
* Transconductor pair
* ----------------------------------------------------------------------------
* fT 340 GHz (npn13G2 table, tt 27 C, 1.9 mA)
xgma    cola   basea  emita   VSS  npn13G2 Nx=1 selft={hbt_selft}
xgmb    colb   baseb  emitb   VSS  npn13G2 Nx=1 selft={hbt_selft}

* degeneration, 38 + 30 + 38 ohm
* The pair's compression, not DIV3's drive, sets the third harmonic of the
* 4.8 GHz current, and that harmonic sets the upper band's quadrature
* error. The tails and the degeneration are sized to hold it near 1.2%
* at tt, where 1.5 mA tails and 28 ohm left 2.3%.
* MDB low opens the middle switch along with tail B, so that no tail A
* current leaks through side B and the whole tail A current is switched in
* the lower band.
xdega   emita  splita VSS     rppd w=8u l=0.9u
xsplit  splita MDB    splitb  VSS  sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xdegb   splitb emitb  VSS     rppd w=8u l=0.9u

* ----------------------------------------------------------------------------
* Input coupling and base bias
* ----------------------------------------------------------------------------
* 110 fF with 2.5 kohm, corner near 580 MHz
xcoupa  GMP    basea  cap_cmim w=8.51u l=8.51u
xcoupb  GMN    baseb  cap_cmim w=8.51u l=8.51u
xfeeda  ref    basea  VSS     rppd w=0.5u l=4.7u
xfeedb  ref    baseb  VSS     rppd w=0.5u l=4.7u

* divider, 0.27 mA, 2.07 V at tt
* The base level follows VCC rather than VSS, because the quad emitters do.
* That keeps the pair's Vce under 1.4 V and its collector junction off at
* every corner, with base currents included.
* The bases must be up before BT turns the tails on, or the tails start in
* saturation; at ss_cold that stopped the wake-up run. The top capacitor
* compensates the divider against the 0.26 pF of both bases (Ctop*Rtop =
* Cbot*Rbot), so ref steps to its level as the switch closes, and the
* 1.8 kohm divider leaves 1.4 ns for the residue.
xrefon  reftop ENB   VCC   VCC  sg13_hv_pmos w=12u l=0.45u ng=3 as=1.8p ad=1.8p ps=15.6u pd=15.6u  $ 0.12 V at ff, 3.6 V, 85 C
xreftop reftop ref    VSS     rppd w=0.5u l=7.9u
xrefbot ref    VSS    VSS     rppd w=0.5u l=15.7u
xcff    reftop ref    cap_cmim w=18.3u l=18.3u             $ 0.5 pF

* ----------------------------------------------------------------------------
* Switching quad
* ----------------------------------------------------------------------------
* eight instances, 0.48 mA mean each, two in parallel at each position
* The kit draws one mismatch sample an instance, so two units halve each
* position's offset variance against one device of the same current.
xquad1a OUTP   LOP    cola    VSS  npn13G2 Nx=1 selft={hbt_selft}
xquad1b OUTP   LOP    cola    VSS  npn13G2 Nx=1 selft={hbt_selft}
xquad2a OUTN   LON    cola    VSS  npn13G2 Nx=1 selft={hbt_selft}
xquad2b OUTN   LON    cola    VSS  npn13G2 Nx=1 selft={hbt_selft}
xquad3a OUTN   LOP    colb    VSS  npn13G2 Nx=1 selft={hbt_selft}
xquad3b OUTN   LOP    colb    VSS  npn13G2 Nx=1 selft={hbt_selft}
xquad4a OUTP   LON    colb    VSS  npn13G2 Nx=1 selft={hbt_selft}
xquad4b OUTP   LON    colb    VSS  npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* LC load
* ----------------------------------------------------------------------------
* Q 10 at 9.6 GHz, 15 at 14.4 GHz
xindp   VCC    OUTP   inductor_q l=0.5n q=10 f0=9.6g
xindn   VCC    OUTN   inductor_q l=0.5n q=10 f0=9.6g

* 169 fF, tunes 14.4 GHz with the band switch off and the lo2_buffer input
xtankp  OUTP   VCC    cap_cmim w=10.58u l=10.58u
xtankn  OUTN   VCC    cap_cmim w=10.58u l=10.58u

* 1.7 kohm, loaded Q 5.6 at 14.4 GHz with the lo2_buffer input
* The lo2_buffer input has a single high-pass section and loads the tank
* lightly, so this resistor now sets most of the upper-band loss.
xlossp  OUTP   VCC    VSS     rppd w=2u l=12.6u
xlossn  OUTN   VCC    VSS     rppd w=2u l=12.6u

* ----------------------------------------------------------------------------
* Band capacitor
* ----------------------------------------------------------------------------
* 332 fF each side in series through one switch, tunes 9.6 GHz
* The switch width trades the lower-band Q against the upper-band off
* capacitance. At 102 um it shows 14 ohm (tt) against the capacitors'
* 50 ohm and about 33 fF a side when off, which keeps cap_cmim above 80%
* of the upper-band node. Odd ng keeps both sides' junctions equal.
xbandp  OUTP   bandp  cap_cmim w=14.82u l=14.82u
xbandn  OUTN   bandn  cap_cmim w=14.82u l=14.82u
xband   bandp  LUPB   bandn   VSS  sg13_hv_nmos w=102u l=0.45u ng=17 as=20.40p ad=20.40p ps=114.80u pd=114.80u

* switch channel to LUP, 7.8 kohm, 2.7 ns
xholdp  bandp  LUP    VSS     rppd w=0.5u l=15u
xholdn  bandn  LUP    VSS     rppd w=0.5u l=15u

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
* Transconductor emitters go to VSS, where their bases are pulled, and the
* quad emitters to VCC, where DIV2 leaves the quad bases.
xclampea emita  ENB    VSS    VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xclampeb emitb  ENB    VSS    VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xclampca cola   EN     VCC    VCC  sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xclampcb colb   EN     VCC    VCC  sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends mixer
