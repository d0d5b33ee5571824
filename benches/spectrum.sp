spectrum  divider-mixer chain from a 38.4 GHz source, LO2 image and quadrature
* ============================================================================
* spectrum.sp  LO2 image and quadrature of the divider-mixer chain
* ============================================================================
* The chain runs from a sine source in place of the VCO buffer, with the
* real bias block and level shifters. EN rises at 0.1 ns, because an operating point with the
* latches powered and the clock balanced is singular and often fails to
* converge. The FFT covers the last 10 periods of 4.8 GHz.
* BS comes up 4 to 5 ns after EN, and DIV3's tuned output then takes about
* 2 ns to settle, so the run lasts 10 ns. At 8 ns the FFT caught DIV3's
* start at ss.

.include iref_source.inc
.include ../circuits/atrium_lo.spice
.include noise_chain.inc
.param band=1 vddl=1.2

* ----------------------------------------------------------------------------
* Supplies, reference and controls
* ----------------------------------------------------------------------------
vcc_source  vcc    0     {vdd}
vddl_source vddl   0     {vddl}
xiref       iref  iref_source

* logic at 1.2 V through the macro's own level shifters
ven         en_l   0     pwl(0 0 0.1n 0 0.15n {vddl})
vd3         d3_l   0     {vddl*band}
xls_en      en_l   en    enb   vddl  vcc   0   level_shifter
xls_d3      d3_l   d3en  d3enb vddl  vcc   0   level_shifter
xls_mdb     d3_l   mdb   mdbb  vddl  vcc   0   level_shifter
xls_lup     d3_l   lup   lupb  vddl  vcc   0   level_shifter
xbias       iref   bt    bt    bs    bs    en    enb   vcc   0   bias

* ----------------------------------------------------------------------------
* 38.4 GHz source, 400 mVpp differential through 50 ohm per side
* ----------------------------------------------------------------------------
vckp        ckp_s  0     sin({vdd-0.2} 0.1  38.4g 0 0 0)
vckn        ckn_s  0     sin({vdd-0.2} 0.1  38.4g 0 0 180)
rckp        ckp_s  ckp   50
rckn        ckn_s  ckn   50

* ----------------------------------------------------------------------------
* Chain and pin loads
* ----------------------------------------------------------------------------
* 50 fF on each LO pin. Each swing is the differential peak-to-peak of a
* pair, and the LO swing and image figures hold for this load: a heavier
* load lowers the swing and raises the image.
xchain ckp ckn bs bt en enb d3en d3enb mdb mdbb lup lupb
+ lo1_ip lo1_in lo1_qp lo1_qn lo2_ip lo2_in lo2_qp lo2_qn vcc 0 lo_chain
cl1 lo1_ip 0 50f
cl2 lo1_in 0 50f
cl3 lo1_qp 0 50f
cl4 lo1_qn 0 50f
cl5 lo2_ip 0 50f
cl6 lo2_in 0 50f
cl7 lo2_qp 0 50f
cl8 lo2_qn 0 50f

.tran 1p 10n 0 1p
.control
save v(lo2_ip) v(lo2_in) v(lo2_qp) v(lo2_qn) v(lo1_ip) v(lo1_in) v(lo1_qp) v(lo1_qn)
+ v(xchain.d3p) v(xchain.d3n) v(xchain.mip) v(xchain.min) v(xchain.mqp) v(xchain.mqn)
+ v(xchain.d2ip) v(xchain.d2in) v(xchain.d2qp) v(xchain.d2qn) i(vcc_source)
run
write spectrum.raw
.endc
.end
