* ============================================================================
* div3.spice  gated CML divider by two with tuned output stage
* ============================================================================

.subckt div3 VCC VSS BS EN D3EN D3ENB CKP CKN OP ON

* ----------------------------------------------------------------------------
* Bias gate
* ----------------------------------------------------------------------------
* The tails sit on a local copy of BS. Off, it goes to VCC with the tail
* emitters (off-state clamps below). On, BS carries only the tail base
* currents.
xmpass   bslocal  run      BS       VSS   sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u    $ under 6 mV drop at 85 C

* ----------------------------------------------------------------------------
* Run gate
* ----------------------------------------------------------------------------
* run is high only with D3EN and EN both high. In power-down D3EN follows
* the band, so the tails and clamps take run rather than D3EN.
xstopp1  stop     D3EN     VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xstopp2  stop     EN       VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xstopn1  stop     EN       stack    VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xstopn2  stack    D3EN     VSS      VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrunp    run      stop     VCC      VCC   sg13_hv_pmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u   $ 2.2 pF of switch gates
xrunn    run      stop     VSS      VSS   sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* ----------------------------------------------------------------------------
* Clock level shift
* ----------------------------------------------------------------------------
* followers
xqfp     VCC      CKP      clkp     VSS   npn13G2 Nx=1 selft={hbt_selft}          $ 0.5 mA, fT 242 GHz (npn13G2 table, tt 27 C, 0.5 mA)
xqfn     VCC      CKN      clkn     VSS   npn13G2 Nx=1 selft={hbt_selft}

* Resistor loads rather than BS tails, because a tail under the follower
* would pass 1.4 V Vce at 3.6 V and 85 C. Two switches in series gate them
* with D3EN and EN: in power-down D3EN follows the band, and the loads must
* not draw from VCC there. The EN switch sits on top, so that in power-down
* with D3EN high the node between them stays at VSS rather than charging
* from VCC through the clamped follower emitter for some 100 ns.
xrfp     clkp     foffp    VSS      rppd w=1u l=15.4u             $ 4.2 kohm, 0.5 mA at tt
xrfn     clkn     foffn    VSS      rppd w=1u l=15.4u
xmfpe    foffp    EN       fenp     VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u
xmfne    foffn    EN       fenn     VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u
xmfp     fenp     D3EN     VSS      VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u
xmfn     fenn     D3EN     VSS      VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u

* ----------------------------------------------------------------------------
* Master latch, transparent while CKP is high
* ----------------------------------------------------------------------------
* loads
xrmp     VCC      masterp  VSS      rsil w=1u l=39u             $ 280 ohm, 0.42 V at 1.5 mA
xrmn     VCC      mastern  VSS      rsil w=1u l=39u

* The master's pole sits near 7 GHz, above the output. Well below it the
* output would follow I/C rather than I*R, and I falls 20% at ss, so the
* RC sections below take the third harmonic instead.
xcmp     masterp  VSS      cap_cmim w=6.3u l=6.3u               $ 60 fF
xcmn     mastern  VSS      cap_cmim w=6.3u l=6.3u

* sense pair, data from the slave crossed
xqmsp    mastern  slaven   msense   VSS   npn13G2 Nx=1 selft={hbt_selft}          $ 1.5 mA, fT 328 GHz (npn13G2 table, tt 27 C, 1.5 mA)
xqmsn    masterp  slavep   msense   VSS   npn13G2 Nx=1 selft={hbt_selft}

* hold pair
xqmhp    mastern  masterp  mhold    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmhn    masterp  mastern  mhold    VSS   npn13G2 Nx=1 selft={hbt_selft}

* clock pair
xqmcp    msense   clkp     mtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmcn    mhold    clkn     mtail    VSS   npn13G2 Nx=1 selft={hbt_selft}

* tail, 3 units, 0.36 V below the clock pair to hold its Vce under 1.4 V
* The drops are rsil, so that their I*R holds with BS. An rppd drop
* shrinks when hot and grows when cold, and left the tails saturated at
* 3.0 V and -40 C.
xrmc     mtail    mcol     VSS      rsil w=1u l=33.5u            $ 240 ohm
xqmt     mcol     bslocal  mdeg     VSS   npn13G2 Nx=3 selft={hbt_selft}
xrmt     mdeg     mreturn  VSS      rppd w=1u l=0.95u m=3          $ 314 ohm; with the switch a BS unit at ss, 1.4% under it cold

* The degeneration returns to VSS through a switch, so that off the tail's
* emitter can go to VCC with the rest of the stack; the switch then takes
* the supply instead of the tail. At l=0.6u it leaks a fifth of what it
* would at 0.45u in power-down (ff, 85 C).
xmswitch mreturn  run      VSS      VSS   sg13_hv_nmos w=540u l=0.6u ng=54 as=105.6p ad=102.6p ps=581.1u pd=560.5u   $ 3.4 ohm, 5 mV at tt

* ----------------------------------------------------------------------------
* Slave latch, transparent while CKN is high
* ----------------------------------------------------------------------------
* It drives only the master's sense pair, so it runs on one unit.

* loads
xrsp     VCC      slavep   VSS      rsil w=1u l=107u            $ 757 ohm, 0.38 V at 0.5 mA
xrsn     VCC      slaven   VSS      rsil w=1u l=107u

* sense pair, data from the master
xqssp    slaven   masterp  ssense   VSS   npn13G2 Nx=1 selft={hbt_selft}
xqssn    slavep   mastern  ssense   VSS   npn13G2 Nx=1 selft={hbt_selft}

* hold pair
xqshp    slaven   slavep   shold    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqshn    slavep   slaven   shold    VSS   npn13G2 Nx=1 selft={hbt_selft}

* clock pair
xqscp    ssense   clkn     stail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqscn    shold    clkp     stail    VSS   npn13G2 Nx=1 selft={hbt_selft}

* tail, 1 unit, dropped as the master's
xrsc     stail    scol     VSS      rsil w=1u l=118u             $ 0.83 kohm
xqst     scol     bslocal  sdeg     VSS   npn13G2 Nx=1 selft={hbt_selft}
xrst     sdeg     sreturn  VSS      rppd w=1u l=0.95u
xsswitch sreturn  run      VSS      VSS   sg13_hv_nmos w=180u l=0.6u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u     $ 10.3 ohm, 5 mV at tt

* ----------------------------------------------------------------------------
* Output low-pass
* ----------------------------------------------------------------------------
* The last capacitor is a cap_cmim with the output pair's input, about the
* 38 fF that the mixer inputs and their wire put there before.

* first section
xrap     masterp  midp     VSS      rppd w=1u l=1u              $ 327 ohm
xran     mastern  midn     VSS      rppd w=1u l=1u
xcap     midp     VSS      cap_cmim w=5.5u l=5.5u               $ 45 fF
xcan     midn     VSS      cap_cmim w=5.5u l=5.5u

* second section
xrbp     midp     basep    VSS      rppd w=1u l=1u
xrbn     midn     basen    VSS      rppd w=1u l=1u
xcbp     basep    VSS      cap_cmim w=4.3u l=4.3u               $ 28 fF
xcbn     basen    VSS      cap_cmim w=4.3u l=4.3u

* ----------------------------------------------------------------------------
* Tuned output stage
* ----------------------------------------------------------------------------
* The RC sections leave a third harmonic of 0.07 (ss) to 0.12 (ff) and a
* fifth of up to 0.02. The LC load takes the third down 12 to 17 times and
* the fifth 23 to 31 times. At a loaded Q of 5 the ff corner kept 0.010 of
* third harmonic, so the load runs at Q 6.7 with a coil Q of 10.

* pair, 0.77 mA each at tt
xpairp   OP       basep    emitterp VSS   npn13G2 Nx=1 selft={hbt_selft}
xpairn   ON       basen    emittern VSS   npn13G2 Nx=1 selft={hbt_selft}

* emitter resistors, 190 ohm, gain 1.2 at tt
* Sized for the LO2 swing at ss, where the drive falls to 0.58 of tt's.
* At tt the drive is then 0.26 V, 55% above the old RC output.
xseriesp emitterp tail     VSS      rppd w=2u l=1.2u
xseriesn emittern tail     VSS      rppd w=2u l=1.2u

* tail, 1.55 mA at tt, 1.2 mA at ss, 1.9 mA at ff
* The resistor hangs from an emitter level that follows VCC. It is
* switched as the follower loads, since D3EN follows the band in power-down.
xtail    tail     sink     VSS      rppd w=2u l=9.6u
xswitch  sink     D3EN     middle   VSS   sg13_hv_nmos w=40u l=0.45u ng=8 as=6p ad=6p ps=52u pd=52u   $ 0.05 V each at tt
xenable  middle   EN       VSS      VSS   sg13_hv_nmos w=40u l=0.45u ng=8 as=6p ad=6p ps=52u pd=52u

* LC load, 4.62, 4.86 and 5.12 GHz at ss, tt and ff
* cap_cmim and the HBT capacitance rise 10% at ss and fall 10% at ff, the
* inductor not at all. The load is tuned a little above 4.8 GHz at tt,
* because ss is short of swing and ff has the most harmonic to reject.
xcoilp   VCC      OP       inductor_q l=1.6n q=10 f0=4.8g
xcoiln   VCC      ON       inductor_q l=1.6n q=10 f0=4.8g
xtankp   OP       VCC      cap_cmim w=20.5u l=20.5u             $ 630 fF, 94% of the node
xtankn   ON       VCC      cap_cmim w=20.5u l=20.5u
xlossp   OP       VCC      VSS      rppd w=1u l=12u             $ 3.2 kohm, with the coil's 480 ohm and the mixers' 1.4 kohm
xlossn   ON       VCC      VSS      rppd w=1u l=12u

* ----------------------------------------------------------------------------
* Off-state clamps
* ----------------------------------------------------------------------------
* With run low every emitter, base and collector of the divider goes to
* VCC, where the latch outputs already are, so no HBT holds the supply.
xkclkp   clkp     run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkclkn   clkn     run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkmsense msense   run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkmhold  mhold    run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkmtail  mtail    run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkssense ssense   run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkshold  shold    run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkstail  stail    run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* tail bases and emitters
xkbias   bslocal  run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkmdeg   mdeg     run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xksdeg   sdeg     run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output stage
xktail   tail     D3EN     VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* The output stage's tail also goes to VCC on EN, because in power-down
* D3EN may be high. With D3EN low the node between its switches goes to VSS.
xktailen tail     EN       VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkmiddle middle   D3ENB    VSS      VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends div3
