* ============================================================================
* vco_buffer.spice  VCO output buffer into div1's clock input
* ============================================================================

.subckt vco_buffer VCC VSS BS TP TN VCOP VCON

* ----------------------------------------------------------------------------
* Input tap
* ----------------------------------------------------------------------------
* The 16 fF series and shunt capacitors halve the tank swing, so the
* follower bases, biased at VCC, forward-bias their collectors by 0.4 V at most.
xccp     TP       bp       cap_cmim w=3.2u l=3.2u               $ 16 fF
xccn     TN       bn       cap_cmim w=3.2u l=3.2u
xcsp     bp       VSS      cap_cmim w=3.2u l=3.2u               $ 16 fF
xcsn     bn       VSS      cap_cmim w=3.2u l=3.2u
xrbp     VCC      bp       VSS      rppd w=0.5u l=40u           $ 21 kohm, 0.7 ns
xrbn     VCC      bn       VSS      rppd w=0.5u l=40u

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
xqfp     VCC      bp       fp       VSS   npn13G2 Nx=2 selft={hbt_selft}          $ 0.5 mA, Vce 0.9 V
xqfn     VCC      bn       fn       VSS   npn13G2 Nx=2 selft={hbt_selft}

* The drops are rsil, so that their I*R holds with BS over process and
* temperature. An rppd drop shrinks when hot, and the tails would pass
* 1.4 V Vce at 3.6 V.
xrcp     fp       fcp      VSS      rsil w=0.5u l=211u          $ 2.97 kohm, 1.5 V
xrcn     fn       fcn      VSS      rsil w=0.5u l=211u
xqtp     fcp      BS       tdp      VSS   npn13G2 Nx=1 selft={hbt_selft}
xrtp     tdp      VSS      VSS      rppd w=1u l=1u
xqtn     fcn      BS       tdn      VSS   npn13G2 Nx=1 selft={hbt_selft}
xrtn     tdn      VSS      VSS      rppd w=1u l=1u

* ----------------------------------------------------------------------------
* CML stage
* ----------------------------------------------------------------------------
* The common load resistor drops the output common mode by 0.27 V at
* 3 mA, which keeps the pair's Vce under 1.6 V when both Vbe are large at
* -40 C. The peak while switching is 1.57 V at ss, 3.0 V, -40 C.
xrcl     VCC      vcl      VSS      rsil w=4u l=52u             $ 91 ohm
xrla     vcl      VCON     VSS      rsil w=2u l=30u             $ 110 ohm, 0.33 V at 3 mA
xrlb     vcl      VCOP     VSS      rsil w=2u l=30u
xqa      VCON     fp       tail     VSS   npn13G2 Nx=3 selft={hbt_selft}          $ 0.5 mA an emitter at balance, fT 257 GHz (npn13G2 table, tt 27 C, 0.58 mA)
xqb      VCOP     fn       tail     VSS   npn13G2 Nx=3 selft={hbt_selft}

* The tail capacitor holds the emitters through the crossing, which keeps
* the pair's peak Vce down and lifts the output by 25%.
xctl     tail     VSS      cap_cmim w=10u l=10u                 $ 0.15 pF
xrct     tail     tcol     VSS      rsil w=2u l=57u             $ 205 ohm, 0.61 V
xqt      tcol     BS       tdeg     VSS   npn13G2 Nx=6 selft={hbt_selft}          $ 3 mA
xrt      tdeg     VSS      VSS      rppd w=1u l=1u m=6

* ----------------------------------------------------------------------------
* Power-down returns
* ----------------------------------------------------------------------------
* BS is clamped to VSS in power-down, which leaves these nodes one
* junction below VCC on leakage alone. The bleeders tie them to VCC, at
* 74 kohm for each off collector on the node, so that 10 nA of leakage
* per collector moves the node by under 1 mV. While running, each one
* carries part of its tail current, so the VCC current is unchanged.
xblfp    VCC      fp       VSS      rppd w=0.5u l=144u          $ 74 kohm, 11 uA running
xblfn    VCC      fn       VSS      rppd w=0.5u l=144u
xbltl    VCC      tail     VSS      rppd w=0.5u l=144u          $ 23 uA running

.ends vco_buffer
