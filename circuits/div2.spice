* ============================================================================
* div2.spice  CML master-slave divider by two, 19.2 GHz clock
* ============================================================================

.subckt div2 VCC VSS BS CKP CKN IP IN QP QN

* The polyphase filter between DIV2 and the mixers sets the LO2 quadrature
* and nulls the error that DIV2's mismatch leaves. Every pair here is
* therefore a single device a side: four instances a pair only added
* capacitance to outputs that the filter already loads.

* ----------------------------------------------------------------------------
* Clock level shift
* ----------------------------------------------------------------------------
* followers
xqfp     VCC      CKP      clkp     VSS   npn13G2 Nx=1 selft={hbt_selft}          $ 0.5 mA, fT 242 GHz (npn13G2 table, tt 27 C, 0.5 mA)
xqfn     VCC      CKN      clkn     VSS   npn13G2 Nx=1 selft={hbt_selft}

* The drops are rsil, so that their I*R holds with BS over process and
* temperature. An rppd drop shrinks when hot, and the tails would pass
* 1.4 V Vce at 3.6 V.
xrfp     clkp     fcolp    VSS      rsil w=0.5u l=175u          $ 2.4 kohm, 1.21 V at 0.5 mA
xrfn     clkn     fcoln    VSS      rsil w=0.5u l=175u

* follower tails, 1 unit each
* One unit a side holds DIV2 within its 5 mA. The slower falling edge
* that it gives the clock moves the duty cycle, which the filter removes.
xqftp    fcolp    BS       fdegp    VSS   npn13G2 Nx=1 selft={hbt_selft}
xrftp    fdegp    VSS      VSS      rppd w=1u l=1u
xqftn    fcoln    BS       fdegn    VSS   npn13G2 Nx=1 selft={hbt_selft}
xrftn    fdegn    VSS      VSS      rppd w=1u l=1u

* ----------------------------------------------------------------------------
* Master latch, transparent while CKP is high
* ----------------------------------------------------------------------------
* loads
xrmp     VCC      IP       VSS      rsil w=1u l=29u             $ 211 ohm, 0.42 V at 2 mA
xrmn     VCC      IN       VSS      rsil w=1u l=29u

* sense pair, data from the slave crossed
xqmsp    IN       QN       msense   VSS   npn13G2 Nx=1 selft={hbt_selft}          $ 2 mA, fT 340 GHz (npn13G2 table, tt 27 C, 1.95 mA)
xqmsn    IP       QP       msense   VSS   npn13G2 Nx=1 selft={hbt_selft}

* hold pair
xqmhp    IN       IP       mhold    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmhn    IP       IN       mhold    VSS   npn13G2 Nx=1 selft={hbt_selft}

* clock pair
xqmcp    msense   clkp     mtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmcn    mhold    clkn     mtail    VSS   npn13G2 Nx=1 selft={hbt_selft}

* tail, 4 units
xrmd     mtail    mtcol    VSS      rsil w=1u l=25u             $ 184 ohm, 0.37 V
xqmt     mtcol    BS       mdeg     VSS   npn13G2 Nx=4 selft={hbt_selft}
xrmt     mdeg     VSS      VSS      rppd w=1u l=1u m=4

* ----------------------------------------------------------------------------
* Slave latch, transparent while CKN is high
* ----------------------------------------------------------------------------
* loads
xrsp     VCC      QP       VSS      rsil w=1u l=29u             $ 211 ohm, 0.42 V at 2 mA
xrsn     VCC      QN       VSS      rsil w=1u l=29u

* sense pair, data from the master
xqssp    QN       IP       ssense   VSS   npn13G2 Nx=1 selft={hbt_selft}
xqssn    QP       IN       ssense   VSS   npn13G2 Nx=1 selft={hbt_selft}

* hold pair
xqshp    QN       QP       shold    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqshn    QP       QN       shold    VSS   npn13G2 Nx=1 selft={hbt_selft}

* clock pair
xqscp    ssense   clkn     stail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqscn    shold    clkp     stail    VSS   npn13G2 Nx=1 selft={hbt_selft}

* tail, 4 units
xrsd     stail    stcol    VSS      rsil w=1u l=25u             $ 184 ohm, 0.37 V
xqst     stcol    BS       sdeg     VSS   npn13G2 Nx=4 selft={hbt_selft}
xrst     sdeg     VSS      VSS      rppd w=1u l=1u m=4

* ----------------------------------------------------------------------------
* Power-down returns
* ----------------------------------------------------------------------------
* BS is clamped to VSS in power-down, which leaves these nodes one
* junction below VCC on leakage alone. The bleeders tie them to VCC, at
* 74 kohm for each off collector on the node, so that 10 nA of leakage
* per collector moves the node by under 1 mV. While running, each one
* carries part of its tail current, so the VCC current is unchanged.
xblcp    VCC      clkp     VSS      rppd w=0.5u l=144u          $ 74 kohm, one tail, 14 uA running
xblcn    VCC      clkn     VSS      rppd w=0.5u l=144u
xblms    VCC      msense   VSS      rppd w=0.5u l=144u          $ 74 kohm, one clock device, 15 uA running
xblmh    VCC      mhold    VSS      rppd w=0.5u l=144u
xblmt    VCC      mtail    VSS      rppd w=0.5u l=144u          $ 74 kohm, 26 uA running
xblss    VCC      ssense   VSS      rppd w=0.5u l=144u
xblsh    VCC      shold    VSS      rppd w=0.5u l=144u
xblst    VCC      stail    VSS      rppd w=0.5u l=144u

.ends div2
