* ============================================================================
* div2.spice  CML master-slave divider by two, 19.2 GHz clock
* ============================================================================

.subckt div2 VCC VSS BS CKP CKN IP IN QP QN

* ----------------------------------------------------------------------------
* Clock level shift
* ----------------------------------------------------------------------------
* Each follower is two instances with a tail unit each. Follower offset and
* current mismatch move the clock's duty cycle, and with it the I/Q phase,
* so they are averaged like the pairs.

* followers
xqfp1    VCC      CKP      clkp     VSS   npn13G2 Nx=1 selft={hbt_selft}          $ 0.5 mA each, fT 242 GHz (npn13G2 table, tt 27 C, 0.5 mA)
xqfp2    VCC      CKP      clkp     VSS   npn13G2 Nx=1 selft={hbt_selft}
xqfn1    VCC      CKN      clkn     VSS   npn13G2 Nx=1 selft={hbt_selft}
xqfn2    VCC      CKN      clkn     VSS   npn13G2 Nx=1 selft={hbt_selft}

* The drops are rsil, so that their I*R holds with BS over process and
* temperature. An rppd drop shrinks when hot, and the tails would pass
* 1.4 V Vce at 3.6 V.
xrfp     clkp     fcolp    VSS      rsil w=0.5u l=87u           $ 1.23 V at 1 mA
xrfn     clkn     fcoln    VSS      rsil w=0.5u l=87u

* follower tails, 2 units a side
xqftp1   fcolp    BS       fdegp1   VSS   npn13G2 Nx=1 selft={hbt_selft}
xrftp1   fdegp1   VSS      VSS      rppd w=1u l=1u
xqftp2   fcolp    BS       fdegp2   VSS   npn13G2 Nx=1 selft={hbt_selft}
xrftp2   fdegp2   VSS      VSS      rppd w=1u l=1u
xqftn1   fcoln    BS       fdegn1   VSS   npn13G2 Nx=1 selft={hbt_selft}
xrftn1   fdegn1   VSS      VSS      rppd w=1u l=1u
xqftn2   fcoln    BS       fdegn2   VSS   npn13G2 Nx=1 selft={hbt_selft}
xrftn2   fdegn2   VSS      VSS      rppd w=1u l=1u

* ----------------------------------------------------------------------------
* Master latch, transparent while CKP is high
* ----------------------------------------------------------------------------
* Every pair is four separate instances, two a side, because the kit
* draws one mismatch sample per instance.

* loads
xrmp     VCC      IP       VSS      rsil w=1u l=29u             $ 211 ohm, 0.42 V at 2 mA
xrmn     VCC      IN       VSS      rsil w=1u l=29u

* sense pair, data from the slave crossed
xqmsp1   IN       QN       msense   VSS   npn13G2 Nx=1 selft={hbt_selft}          $ 1 mA each, fT 302 GHz (npn13G2 table, tt 27 C, 1 mA)
xqmsp2   IN       QN       msense   VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmsn1   IP       QP       msense   VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmsn2   IP       QP       msense   VSS   npn13G2 Nx=1 selft={hbt_selft}

* hold pair
xqmhp1   IN       IP       mhold    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmhp2   IN       IP       mhold    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmhn1   IP       IN       mhold    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmhn2   IP       IN       mhold    VSS   npn13G2 Nx=1 selft={hbt_selft}

* clock pair
xqmcp1   msense   clkp     mtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmcp2   msense   clkp     mtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmcn1   mhold    clkn     mtail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqmcn2   mhold    clkn     mtail    VSS   npn13G2 Nx=1 selft={hbt_selft}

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
xqssp1   QN       IP       ssense   VSS   npn13G2 Nx=1 selft={hbt_selft}
xqssp2   QN       IP       ssense   VSS   npn13G2 Nx=1 selft={hbt_selft}
xqssn1   QP       IN       ssense   VSS   npn13G2 Nx=1 selft={hbt_selft}
xqssn2   QP       IN       ssense   VSS   npn13G2 Nx=1 selft={hbt_selft}

* hold pair
xqshp1   QN       QP       shold    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqshp2   QN       QP       shold    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqshn1   QP       QN       shold    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqshn2   QP       QN       shold    VSS   npn13G2 Nx=1 selft={hbt_selft}

* clock pair
xqscp1   ssense   clkn     stail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqscp2   ssense   clkn     stail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqscn1   shold    clkp     stail    VSS   npn13G2 Nx=1 selft={hbt_selft}
xqscn2   shold    clkp     stail    VSS   npn13G2 Nx=1 selft={hbt_selft}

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
xblcp    VCC      clkp     VSS      rppd w=0.5u l=72u           $ 37 kohm, two tails, 29 uA running
xblcn    VCC      clkn     VSS      rppd w=0.5u l=72u
xblms    VCC      msense   VSS      rppd w=0.5u l=72u           $ 37 kohm, two clock devices, 28 uA running
xblmh    VCC      mhold    VSS      rppd w=0.5u l=72u
xblmt    VCC      mtail    VSS      rppd w=0.5u l=144u          $ 74 kohm, 26 uA running
xblss    VCC      ssense   VSS      rppd w=0.5u l=72u
xblsh    VCC      shold    VSS      rppd w=0.5u l=72u
xblst    VCC      stail    VSS      rppd w=0.5u l=144u

.ends div2
