* ============================================================================
* div3_dummy.spice  gated copy of the div3 clock input
* ============================================================================

.subckt div3_dummy VCC VSS BS EN D3EN D3ENB CKP CKN

* ----------------------------------------------------------------------------
* Bias gate, as in div3
* ----------------------------------------------------------------------------
xmpass   bslocal  run      BS       VSS   sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ half of div3, for half the units

* ----------------------------------------------------------------------------
* Run gate, as in div3
* ----------------------------------------------------------------------------
xstopp1  stop     D3EN     VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xstopp2  stop     EN       VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xstopn1  stop     EN       stack    VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xstopn2  stack    D3EN     VSS      VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrunp    run      stop     VCC      VCC   sg13_hv_pmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u
xrunn    run      stop     VSS      VSS   sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* ----------------------------------------------------------------------------
* Clock level shift, as in div3
* ----------------------------------------------------------------------------
* followers
xqfp     VCC      CKP      clkp     VSS   npn13G2 Nx=1 selft={hbt_selft}          $ 0.5 mA, as div3
xqfn     VCC      CKN      clkn     VSS   npn13G2 Nx=1 selft={hbt_selft}

* resistor loads, gated, as in div3
xrfp     clkp     foffp    VSS      rppd w=1u l=15.4u
xrfn     clkn     foffn    VSS      rppd w=1u l=15.4u
xmfpe    foffp    EN       fenp     VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u
xmfne    foffn    EN       fenn     VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u
xmfp     fenp     D3EN     VSS      VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u
xmfn     fenn     D3EN     VSS      VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u

* ----------------------------------------------------------------------------
* Clock pair copy
* ----------------------------------------------------------------------------
* Each follower drives two instances, as in div3, into one shared tail.

* collector level, one Vbe under VCC
* The base is fed through a resistor rather than strapped to the collector,
* because the strapped device with self-heating stalls the macro's DC
* solution at ff.
xqcol    VCC      bcol     rcol     VSS   npn13G2 Nx=1 selft={hbt_selft}
xrbcol   VCC      bcol     VSS      rppd w=1u l=1u

* clock pair instances
xqrp1    rcol     clkp     rtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqrp2    rcol     clkp     rtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqrn1    rcol     clkn     rtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqrn2    rcol     clkn     rtail    VSS   npn13G2 Nx=1 selft={hbt_selft}

* tail drop, rsil as in the div3 slave, a little shorter for the diode
* collector level
xrrc     rtail    rcoll    VSS      rsil w=1u l=125u

* tail, 1 unit
xqrt     rcoll    bslocal  rdeg     VSS   npn13G2 Nx=1 selft={hbt_selft}
xrrt     rdeg     rreturn  VSS      rppd w=1u l=0.95u
xrswitch rreturn  run      VSS      VSS   sg13_hv_nmos w=180u l=0.6u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u     $ as the div3 slave

* ----------------------------------------------------------------------------
* Off-state clamps, as in div3
* ----------------------------------------------------------------------------
xkclkp   clkp     run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkclkn   clkn     run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkrcol   rcol     run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkrtail  rtail    run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkbias   bslocal  run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkrdeg   rdeg     run      VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends div3_dummy
