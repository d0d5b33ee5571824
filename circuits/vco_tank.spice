* ============================================================================
* vco_tank.spice  transformer tank with varactor and 2-bit coarse bank
* ============================================================================

.subckt vco_tank VSS VDDL EN VTUNE COARSE0 COARSE1 TP TN

* ----------------------------------------------------------------------------
* Transformer
* ----------------------------------------------------------------------------
xtr      TP       TN       s1       s2    transformer_q l1=114p l2=162p k=0.6 q=22 f0=38.4g
xrs1     s1       VSS      VSS      rppd w=0.5u l=19u           $ 10 kohm DC return
xrs2     s2       VSS      VSS      rppd w=0.5u l=19u

* ----------------------------------------------------------------------------
* Varactor
* ----------------------------------------------------------------------------
* PMOS with source, drain and well on VTUNE, gate tapped through Cs. Only
* the gate moves at RF, so the oxide sees VTUNE minus the gate bias plus
* 0.41 of the secondary swing, which stays under 1.2 V up to VTUNE 1.08 V.
xcs1     s1       g1       cap_cmim w=10.9u l=10.9u             $ Cs 180 fF, 0.41 of Cs + Cmin
xcs2     s2       g2       cap_cmim w=10.9u l=10.9u
xmv1     vt       g1       vt       vt    sg13_lv_pmos w=136u l=0.5u ng=68 as=40.8p ad=40.8p ps=313u pd=313u
xmv2     vt       g2       vt       vt    sg13_lv_pmos w=136u l=0.5u ng=68 as=40.8p ad=40.8p ps=313u pd=313u
xrg1     vg       g1       VSS      rppd w=1u l=1.7u            $ 0.5 kohm, 0.5 ns with the gate
xrg2     vg       g2       VSS      rppd w=1u l=1.7u

* tune input
xrvt     VTUNE    vt       VSS      rppd w=1u l=0.5u
xcvt     vt       VSS      cap_cmim w=18u l=18u                 $ 0.5 pF, 0.7 ns with the 1 kohm source

* ----------------------------------------------------------------------------
* Gate bias
* ----------------------------------------------------------------------------
* A diode-connected PMOS of the varactor's length, body on its source,
* sits at the source voltage less one threshold. The varactor's C-V midpoint
* then follows the source node, near 0.6 V at every corner.
xsw      VDDL     EN       vdd1     VSS   sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=13u pd=13u
xra      vdd1     vs       VSS      rppd w=1u l=11.3u           $ 3 kohm
xmr      vg       vg       vs       vs    sg13_lv_pmos w=100u l=0.5u ng=50 as=30p ad=30p ps=230u pd=230u
xrb      vg       VSS      VSS      rppd w=1u l=4.2u            $ 1.2 kohm, 0.16 mA, 1.8 ns with both gates

* ----------------------------------------------------------------------------
* Coarse bank
* ----------------------------------------------------------------------------
* Each switch's channel sits at VSS, so the full VDDL drives its gate. The
* off switch's drain capacitance is about three times the bank capacitor,
* which holds the drain swing near 0.3 V.
xb0p     s1       x0p      cap_cmim w=2.85u l=2.85u             $ 13 fF
xb0n     s2       x0n      cap_cmim w=2.85u l=2.85u
xs0p     x0p      COARSE0  VSS      VSS   sg13_lv_nmos w=44u l=0.13u ng=22 as=13.2p ad=13.2p ps=101u pd=101u
xs0n     x0n      COARSE0  VSS      VSS   sg13_lv_nmos w=44u l=0.13u ng=22 as=13.2p ad=13.2p ps=101u pd=101u
xr0p     x0p      VSS      VSS      rppd w=0.5u l=20u
xr0n     x0n      VSS      VSS      rppd w=0.5u l=20u

xb1p     s1       x1p      cap_cmim w=4.03u l=4.03u             $ 25 fF
xb1n     s2       x1n      cap_cmim w=4.03u l=4.03u
xs1p     x1p      COARSE1  VSS      VSS   sg13_lv_nmos w=88u l=0.13u ng=44 as=26.4p ad=26.4p ps=202u pd=202u
xs1n     x1n      COARSE1  VSS      VSS   sg13_lv_nmos w=88u l=0.13u ng=44 as=26.4p ad=26.4p ps=202u pd=202u
xr1p     x1p      VSS      VSS      rppd w=0.5u l=20u
xr1n     x1n      VSS      VSS      rppd w=0.5u l=20u

.ends vco_tank
