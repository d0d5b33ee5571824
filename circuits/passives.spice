* ============================================================================
* passives.spice  lumped inductor and transformer with stated Q
* ============================================================================
* The kit has no inductor model. Loss is a series resistor sized for the
* stated Q at the design frequency f0, so Q falls off away from f0 as a
* real spiral's does below its peak.

* ----------------------------------------------------------------------------
* Single inductor
* ----------------------------------------------------------------------------
.subckt inductor_q a b l=1n q=10 f0=14.4g
lcoil a mid {l}
rloss mid b {6.2832*f0*l/q}
.ends inductor_q

* ----------------------------------------------------------------------------
* Transformer, primary p1-p2 and secondary s1-s2
* ----------------------------------------------------------------------------
* Dot ends are p1 and s1.
.subckt transformer_q p1 p2 s1 s2 l1=114p l2=162p k=0.6 q=22 f0=38.4g
lprim p1 pmid {l1}
rprim pmid p2 {6.2832*f0*l1/q}
lsec  s1 smid {l2}
rsec  smid s2 {6.2832*f0*l2/q}
kpair lprim lsec {k}
.ends transformer_q
