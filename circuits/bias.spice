* ============================================================================
* bias.spice  tail-bias lines from IREF, with power-down clamps
* ============================================================================
* BT sets 0.5 mA in every tail unit (npn13G2 Nx=1, rppd w=1u l=1u).
* Each reference senses its line at the far end (BTS, BSS), so the line's
* drop is inside the loop; the top level ties each sense pin to its line.
* BS sets the same unit current times rsil(tt)/rsil, so that every CML swing
* I*R holds over process and temperature: the replica below forces
* I*R(rsil) equal to IREF times an rppd, and rppd barely moves with temperature.

.subckt bias IREF BT BTS BS BSS EN ENB VCC VSS

* ----------------------------------------------------------------------------
* Reference diode with beta helper
* ----------------------------------------------------------------------------
* hv PMOS pass with its nwell on the pin. The gate sits at VSS when running,
* so its drive is the pin voltage itself, with no body effect and no
* dependence on VCC.
xsrun   IREF  ENB   nref  IREF  sg13_hv_pmos w=40u l=0.45u ng=8 as=6p ad=6p ps=52u pd=52u
* 0.4 V collector drop keeps Vce below 1.4 V at 2 Vbe
xrc0    nref  nc0   VSS        rppd w=1u l=15.5u
* 0.1 mA at 0.80 V, 0.19 V across R0 (npn13G2 table, tt 27 C, 0.1 mA)
xq0     nc0   BTS   e0    VSS  npn13G2 Nx=1 selft={hbt_selft}
* R0 = 2.1 kohm, sized so a unit at 5x the current and 327 ohm matches
xr0     e0    VSS   VSS        rppd w=1u l=8u
* hv NMOS collector drop of about 1.35 V, biased a little above its
* zero-temperature-coefficient density so the drop grows when hot and
* shrinks when cold. This holds the helper Vce under 1.4 V at 3.6 V and
* 85 C and out of saturation at 3.0 V and -40 C. The gate on EN also
* opens the branch in power-down.
xmc1    VCC   EN    nc1   VSS  sg13_hv_nmos w=20u l=1u ng=4 as=3p ad=3p ps=26u pd=26u
xq1     nc1   nref  BT    VSS  npn13G2 Nx=1 selft={hbt_selft}
* helper pull-down, 0.1 mA
xr1     BT    VSS   VSS        rppd w=1u l=38u
* dominant pole of the reference loop
xc0     nref  VSS              cap_cmim w=5u l=5u

* ----------------------------------------------------------------------------
* Constant-swing replica
* ----------------------------------------------------------------------------
* Qr runs at the density of Q0 (Nx=2, 0.2 mA), so its rsil emitter
* resistor carries the same voltage as R0: I(rsil)*R(rsil) = 0.1 mA * R0.
* 0.08 V collector drop holds Qr under 1.4 V at 3.6 V and 85 C
xrcr    nmir  ncr   VSS        rppd w=1u l=1.4u
xqr     ncr   BT    er    VSS  npn13G2 Nx=2 selft={hbt_selft}
* 960 ohm of rsil at tt
xrr     er    VSS   VSS        rsil w=0.5u l=68u
* hv PMOS mirror 1 : 2.25 into the BS unit reference
xpm1    nmir  nmir  VCC   VCC  sg13_hv_pmos w=8u  l=1u ng=2 as=1.2p ad=1.2p ps=11u pd=11u
xpm2    nbs   nmir  VCC   VCC  sg13_hv_pmos w=18u l=1u ng=4 as=2.7p ad=2.7p ps=24u pd=24u
* 0.4 V collector drop at 0.5 mA
xrcbs   nbs   ncbs  VSS        rppd w=1u l=2.9u
xqbs    ncbs  BSS   ebs   VSS  npn13G2 Nx=1 selft={hbt_selft}
xrbs    ebs   VSS   VSS        rppd w=1u l=1u
* same drop for the 0.3 mA helper
xmcbh   VCC   EN    ncbh  VSS  sg13_hv_nmos w=50u l=1u ng=10 as=7.5p ad=7.5p ps=65u pd=65u
xqbh    ncbh  nbs   BS    VSS  npn13G2 Nx=1 selft={hbt_selft}
* 0.25 mA keeps the line pole above the loop's unity gain
xrbh    BS    VSS   VSS        rppd w=1u l=16u
xc1     nbs   VSS              cap_cmim w=20u l=20u

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* Clamps on both lines, both helper collectors and both high-impedance
* nodes. The mirror gate is pulled to VCC so that no branch draws from VCC.
xcbt    BT    ENB   VSS   VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcbs    BS    ENB   VSS   VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcref   nref  ENB   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcnbs   nbs   ENB   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcc1    nc1   ENB   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xccbh   ncbh  ENB   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcmir   nmir  EN    VCC   VCC  sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* IREF path in power-down: two diodes hold the pin near 2 Vbe
xspd    IREF  EN    npd0  IREF  sg13_hv_pmos w=40u l=0.45u ng=8 as=6p ad=6p ps=52u pd=52u
* 0.2 V more, to match the running level within 0.15 V
xrpd    npd0  npd1  VSS        rppd w=1u l=8u
xqd1    npd1  npd1  npd2  VSS  npn13G2 Nx=1 selft={hbt_selft}
xqd2    npd2  npd2  VSS   VSS  npn13G2 Nx=1 selft={hbt_selft}
* idle diode string held at VSS while running
xcpd    npd1  EN    VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends bias
