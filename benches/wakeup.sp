wakeup  whole macro with the sequencer, wake-up from power-down release
* ============================================================================
* wakeup.sp  whole-macro wake-up from power-down release
* ============================================================================
* PD is released at 5 ns and the run ends 90 ns later. The VCO tank and the
* divider latches get seeded noise for the first 15 ns after release.

.include iref_source.inc
.include ../circuits/atrium_lo.spice
.include noise_wakeup.inc
.param band=1 vddl=1.2

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* IREF comes from a source of 2.3 V compliance, apart from VCC.
vcc_source   vcc    0      {vdd}
vddl_source  vddl   0      {vddl}
xiref        iref   iref_source

* ----------------------------------------------------------------------------
* Tune, coarse code and logic pins
* ----------------------------------------------------------------------------
* code 1 and the tune voltage at which it reaches 38.4 GHz at tt
vtune_source vtsrc  0      0.535
rtune        vtsrc  vtune  1k
vcoarse0     c0src  0      {vddl}
vcoarse1     c1src  0      0
rcoarse0     c0src  coarse0 1k
rcoarse1     c1src  coarse1 1k
vclk         clk    0      pulse(0 {vddl} 2n 100p 100p 4.9n 10n)
vrst         rst_n  0      {vddl}
vpd          pd     0      pwl(0 {vddl} 5n {vddl} 5.1n 0)
vband        band   0      {vddl*band}

* ----------------------------------------------------------------------------
* Macro and pin loads
* ----------------------------------------------------------------------------
xdut vcc vddl 0 iref vtune coarse0 coarse1 clk rst_n pd band ready
+ lo1_ip lo1_in lo1_qp lo1_qn lo2_ip lo2_in lo2_qp lo2_qn atrium_lo
cl1 lo1_ip 0 50f
cl2 lo1_in 0 50f
cl3 lo1_qp 0 50f
cl4 lo1_qn 0 50f
cl5 lo2_ip 0 50f
cl6 lo2_in 0 50f
cl7 lo2_qp 0 50f
cl8 lo2_qn 0 50f
crdy ready 0 10f

.tran 3p 95n 0 3p
.control
.include lv_probes.save
save v(lo2_ip) v(lo2_in) v(lo2_qp) v(lo2_qn) v(lo1_ip) v(lo1_in) v(lo1_qp) v(lo1_qn)
+ v(xdut.vcop) v(xdut.vcon) v(vcc) v(vddl) v(iref) v(ready) i(vcc_source) i(vddl_source)
+ v(xdut.xchain.d1ip) v(xdut.xchain.d1in) v(xdut.xchain.d2ip) v(xdut.xchain.d2in)
+ v(xdut.xchain.d3p) v(xdut.xchain.d3n) v(xdut.xchain.mip) v(xdut.xchain.min)
run
rusage totaltime
write wakeup.raw
.endc
.end
