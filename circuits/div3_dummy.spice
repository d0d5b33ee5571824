* ============================================================================
* div3_dummy.spice  gated copy of the div3 clock input
* ============================================================================

.subckt div3_dummy VCC VSS BS EN D3EN D3ENB CKP CKN

* ----------------------------------------------------------------------------
* Bias gate, as in div3
* ----------------------------------------------------------------------------
xmpass   bslocal  D3EN     BS       VSS   sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ half of div3, for half the units
xmclamp  bslocal  D3ENB    VSS      VSS   sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ----------------------------------------------------------------------------
* Clock level shift, as in div3
* ----------------------------------------------------------------------------
* followers
xqfp     VCC      CKP      clkp     VSS   npn13G2 Nx=1 selft={hbt_selft}          $ 0.5 mA, as div3
xqfn     VCC      CKN      clkn     VSS   npn13G2 Nx=1 selft={hbt_selft}

* resistor loads, gated, as in div3
xrfp     clkp     foffp    VSS      rppd w=1u l=15.4u
xrfn     clkn     foffn    VSS      rppd w=1u l=15.4u
xmfp     foffp    D3EN     fenp     VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u
xmfn     foffn    D3EN     fenn     VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u
xmfpe    fenp     EN       VSS      VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u
xmfne    fenn     EN       VSS      VSS   sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=2.4p ps=8.6u pd=17.2u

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
xrrt     rdeg     VSS      VSS      rppd w=1u l=1u

* ----------------------------------------------------------------------------
* Off-state clamps, as in div3
* ----------------------------------------------------------------------------
xkclkp   clkp     D3EN     VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkclkn   clkn     D3EN     VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkrcol   rcol     D3EN     VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkrtail  rtail    D3EN     VCC      VCC   sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends div3_dummy
