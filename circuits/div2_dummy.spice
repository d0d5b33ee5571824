* ============================================================================
* div2_dummy.spice  copy of the div2 clock input for DIV1 Q
* ============================================================================

.subckt div2_dummy VCC VSS BS CKP CKN

* ----------------------------------------------------------------------------
* Clock level shift, as in div2
* ----------------------------------------------------------------------------
* followers
xqfp     VCC      CKP      clkp     VSS   npn13G2 Nx=1 selft={hbt_selft}          $ 0.5 mA, as div2
xqfn     VCC      CKN      clkn     VSS   npn13G2 Nx=1 selft={hbt_selft}

* tail drop, as div2
xrfp     clkp     fcolp    VSS      rsil w=0.5u l=175u
xrfn     clkn     fcoln    VSS      rsil w=0.5u l=175u

* follower tails, 1 unit each
xqftp    fcolp    BS       fdegp    VSS   npn13G2 Nx=1 selft={hbt_selft}
xrftp    fdegp    VSS      VSS      rppd w=1u l=1u
xqftn    fcoln    BS       fdegn    VSS   npn13G2 Nx=1 selft={hbt_selft}
xrftn    fdegn    VSS      VSS      rppd w=1u l=1u

* ----------------------------------------------------------------------------
* Clock pair copy
* ----------------------------------------------------------------------------
* Each follower drives two instances, as it does in div2, but all four
* share one tail of half the current of div2's two clock pairs. That holds
* the systematic LO1 I/Q error under 0.5 degree for 2 mA less.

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

* 198 ohm of rsil takes 0.4 V off the tail's Vce
xrrc     rtail    rcoll    VSS      rsil w=1u l=27u

* tail, 4 units
xqrt     rcoll    BS       rdeg     VSS   npn13G2 Nx=4 selft={hbt_selft}
xrrt     rdeg     VSS      VSS      rppd w=1u l=1u m=4

* ----------------------------------------------------------------------------
* Power-down returns
* ----------------------------------------------------------------------------
* BS is clamped to VSS in power-down, which leaves these nodes one
* junction below VCC on leakage alone. The bleeders tie them to VCC, at
* 74 kohm for each off collector on the node, so that 10 nA of leakage
* per collector moves the node by under 1 mV. While running, each one
* carries part of its tail current, so the VCC current is unchanged.
xblcp    VCC      clkp     VSS      rppd w=0.5u l=144u          $ 74 kohm, one tail
xblcn    VCC      clkn     VSS      rppd w=0.5u l=144u
xblrc    VCC      rcol     VSS      rppd w=0.5u l=36u           $ 18.5 kohm, four clock devices, 50 uA running
xblrt    VCC      rtail    VSS      rppd w=0.5u l=144u          $ 74 kohm

.ends div2_dummy
