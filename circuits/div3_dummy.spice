* ============================================================================
* div3_dummy.spice  gated copy of the div3 clock input
* ============================================================================

.subckt div3_dummy VCC VSS BS D3EN D3ENB CKP CKN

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

* tail drop
xrfp     clkp     fcolp    VSS      rppd w=1u l=5u
xrfn     clkn     fcoln    VSS      rppd w=1u l=5u

* follower tails, 1 unit each
xqftp    fcolp    bslocal  fdegp    VSS   npn13G2 Nx=1 selft={hbt_selft}
xrftp    fdegp    VSS      VSS      rppd w=1u l=1u
xqftn    fcoln    bslocal  fdegn    VSS   npn13G2 Nx=1 selft={hbt_selft}
xrftn    fdegn    VSS      VSS      rppd w=1u l=1u

* ----------------------------------------------------------------------------
* Clock pair copy
* ----------------------------------------------------------------------------
* Each follower drives two instances, as in div3, into one shared tail.

* collector level, one Vbe under VCC
xqcol    VCC      VCC      rcol     VSS   npn13G2 Nx=1 selft={hbt_selft}

* clock pair instances
xqrp1    rcol     clkp     rtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqrp2    rcol     clkp     rtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqrn1    rcol     clkn     rtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqrn2    rcol     clkn     rtail    VSS   npn13G2 Nx=1 selft={hbt_selft}

* The rppd takes 0.16 V off the tail, whose Vce would reach 1.6 V at 3.6 V.
xrrc     rtail    rcoll    VSS      rppd w=1u l=1u

* tail, 1 unit
xqrt     rcoll    bslocal  rdeg     VSS   npn13G2 Nx=1 selft={hbt_selft}
xrrt     rdeg     VSS      VSS      rppd w=1u l=1u

.ends div3_dummy
