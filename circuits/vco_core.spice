* ============================================================================
* vco_core.spice  common-collector Colpitts pair for the 38.4 GHz VCO
* ============================================================================

.subckt vco_core VCC VSS BT ENB TP TN

* ----------------------------------------------------------------------------
* Base bias
* ----------------------------------------------------------------------------
* divider, cut in power-down
* The switch is wide so that the follower's base is up before BT turns the
* tails on: with w=4u at ss the follower's sink started in saturation and
* the wake-up run stopped there.
xsw      VCC      ENB      ntop     VCC   sg13_hv_pmos w=16u l=0.45u ng=4 as=2.4p ad=2.4p ps=20.8u pd=20.8u
xrtop    ntop     nbias    VSS      rppd w=1u l=11.4u             $ 3.0 kohm, 0.34 V below VCC with the switch
xrbot    nbias    VSS      VSS      rppd w=1u l=110u            $ 29 kohm, 0.11 mA
xclamp   nbias    ENB      VSS      VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcnb     nbias    VSS      cap_cmim w=10u l=10u                 $ 0.15 pF, 0.3 ns

* The follower's base is decoupled because a follower fed from kilohms
* looks inductive, and that inductance rang with the bases at 2 GHz.
xqf      VCC      nbias    vbf      VSS   npn13G2 Nx=1 selft={hbt_selft}          $ 0.5 mA, Vce 1.2 V
* The drop is part rsil, whose I*R grows with temperature on BT's steady
* current and so offsets the follower's Vbe.
xrfc     vbf      vfs      VSS      rppd w=1u l=5.3u            $ 1.45 kohm
xrfs     vfs      vfc      VSS      rsil w=0.5u l=51u           $ 0.72 kohm
xqft     vfc      BT       vfe      VSS   npn13G2 Nx=1 selft={hbt_selft}
xrft     vfe      VSS      VSS      rppd w=1u l=1u
xcvf     vbf      VSS      cap_cmim w=20u l=20u                 $ 0.6 pF

* Nothing else holds the pair's bases, emitters and tail once BT and nbias
* are clamped, so they are clamped to VSS here and in the tail section.
xpdb     vbf      ENB      VSS      VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* The series rppd damps common-mode base motion; differential current
* never reaches it.
xrcm     vbf      vb       VSS      rppd w=2u l=0.5u            $ 0.1 kohm
xlbp     vb       TP       inductor_q l=2n q=15 f0=38.4g
xlbn     vb       TN       inductor_q l=2n q=15 f0=38.4g

* ----------------------------------------------------------------------------
* Collector rail
* ----------------------------------------------------------------------------
* one Vbe below VCC, so the pair's Vce stays near 1.3 V at every supply
xqd      VCC      VCC      vcr      VSS   npn13G2 Nx=8 selft={hbt_selft}          $ 8 mA, 1 mA an emitter
xcd      vcr      VSS      cap_cmim w=36u l=36u                 $ 2 pF
xrbl     VCC      vcr      VSS      rppd w=0.5u l=38u           $ 20 kohm, holds the rail at VCC in power-down

* ----------------------------------------------------------------------------
* Colpitts pair
* ----------------------------------------------------------------------------
xq1      vcr      TP       ep       VSS   npn13G2 Nx=10 selft={hbt_selft}         $ 4 mA, 0.4 mA an emitter, fT 234 GHz (npn13G2 table, tt 27 C, 0.45 mA)
xq2      vcr      TN       en       VSS   npn13G2 Nx=10 selft={hbt_selft}

* feedback
xc1p     TP       ep       cap_cmim w=11.9u l=11.9u             $ C1 215 fF
xc1n     TN       en       cap_cmim w=11.9u l=11.9u
xc2p     ep       c2p      cap_cmim w=10.9u l=10.9u             $ C2 180 fF
xc2n     en       c2n      cap_cmim w=10.9u l=10.9u

* C2 returns to ground through 30 pH, which makes the emitter load
* inductive above 70 GHz. The core then has no gain at the transformer's
* upper mode (74 to 86 GHz), which otherwise starts first at ff.
xl2p     c2p      VSS      inductor_q l=30p q=15 f0=38.4g
xl2n     c2n      VSS      inductor_q l=30p q=15 f0=38.4g

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
xlcp     ep       tail     inductor_q l=2n q=15 f0=38.4g       $ 480 ohm at 38.4 GHz
xlcn     en       tail     inductor_q l=2n q=15 f0=38.4g
xpdt     tail     ENB      VSS      VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Two 8-emitter devices, not one device with m=16: the kit's thermal
* network is not multiplied with m, so m would heat one device sixteen-fold.
* The 17 ohm drops keep the tails under 1.4 V Vce at 3.6 V.
xrd1     tail     tcol1    VSS      rppd w=10u l=0.4u           $ 0.07 V
xqt1     tcol1    BT       tdeg1    VSS   npn13G2 Nx=8 selft={hbt_selft}          $ 4 mA
xrt1     tdeg1    VSS      VSS      rppd w=1u l=1u m=8
xrd2     tail     tcol2    VSS      rppd w=10u l=0.4u
xqt2     tcol2    BT       tdeg2    VSS   npn13G2 Nx=8 selft={hbt_selft}          $ 4 mA
xrt2     tdeg2    VSS      VSS      rppd w=1u l=1u m=8

.ends vco_core
