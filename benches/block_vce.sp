block_vce  operating points of the VCO and CML blocks
* ============================================================================
* block_vce.sp  HBT collector-emitter voltages of the VCO and CML blocks
* ============================================================================
* Operating point only, with the bias block on IREF and each block on its
* macro neighbours. Set pd=1 for power-down.

.param pd=0

* ----------------------------------------------------------------------------
* Supply, enables and bias
* ----------------------------------------------------------------------------
vcc      vcc      0        {vdd}
vddl     vddl     0        {vddl}
ven      en       0        {vdd*(1-pd)}
venb     enb      0        {vdd*pd}
.include iref_source.inc
xiref    iref     iref_source
xbias    iref     bt       bt       bs    bs    en   enb  vcc  0    bias

* ----------------------------------------------------------------------------
* VCO
* ----------------------------------------------------------------------------
vtu      vtune    0        0.6
vc0      coarse0  0        0
vc1      coarse1  0        0
xtank    0        vddl     en       vtune coarse0 coarse1 tp tn vco_tank
xcore    vcc      0        bt       enb   tp      tn      vco_core
xvbuf    vcc      0        bs       tp    tn      vcop    vcon    vco_buffer

* ----------------------------------------------------------------------------
* Dividers and buffers
* ----------------------------------------------------------------------------
xdiv1    vcc      0        bs       vcop  vcon  d1ip d1in d1qp d1qn div1
xdiv2    vcc      0        bs       d1ip  d1in  d2ip d2in d2qp d2qn div2
xdiv2d   vcc      0        bs       d1qp  d1qn  div2_dummy
xlo1i    vcc      0        bs       d1ip  d1in  lo1ip lo1in lo1_buffer
xlo1q    vcc      0        bs       d1qp  d1qn  lo1qp lo1qn lo1_buffer

* mixer outputs, LC load to VCC
rmip     vcc      mip      50
rmin     vcc      min      50
rmqp     vcc      mqp      50
rmqn     vcc      mqn      50
xlo2i    vcc      0        bs       en    enb   mip  min  lo2ip lo2in lo2_buffer
xlo2q    vcc      0        bs       en    enb   mqp  mqn  lo2qp lo2qn lo2_buffer

* ----------------------------------------------------------------------------
* Largest Vce and Vbc of each block, tails on BS or BT apart
* ----------------------------------------------------------------------------
.control
op
let ibs = v(bs)
let ivcc = -i(vcc)*1000
echo bs_v = $&ibs
echo icc_ma = $&ivcc
* xcore, vco_core
let vce = vector(7)
let vbc = vector(7)
let vce[0] = v(vcc) - v(xcore.vbf)
let vbc[0] = v(xcore.nbias) - v(vcc)
let vce[1] = v(xcore.vfc) - v(xcore.vfe)
let vbc[1] = v(bt) - v(xcore.vfc)
let vce[2] = v(vcc) - v(xcore.vcr)
let vbc[2] = v(vcc) - v(vcc)
let vce[3] = v(xcore.vcr) - v(xcore.ep)
let vbc[3] = v(tp) - v(xcore.vcr)
let vce[4] = v(xcore.vcr) - v(xcore.en)
let vbc[4] = v(tn) - v(xcore.vcr)
let vce[5] = v(xcore.tcol1) - v(xcore.tdeg1)
let vbc[5] = v(bt) - v(xcore.tcol1)
let vce[6] = v(xcore.tcol2) - v(xcore.tdeg2)
let vbc[6] = v(bt) - v(xcore.tcol2)
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
let vbc_max = vecmax(vbc)
echo xcore_vce_max_v = $&vce_max
echo xcore_vce_min_v = $&vce_min
echo xcore_vbc_max_v = $&vbc_max
let vtl = vector(3)
let vtl[0] = v(xcore.vfc) - v(xcore.vfe)
let vtl[1] = v(xcore.tcol1) - v(xcore.tdeg1)
let vtl[2] = v(xcore.tcol2) - v(xcore.tdeg2)
let vtl_max = vecmax(vtl)
echo xcore_tail_vce_max_v = $&vtl_max
let x = vce[0]
let y = vbc[0]
echo dev xcore.xqf nbias $&x $&y
let x = vce[1]
let y = vbc[1]
echo dev xcore.xqft BT $&x $&y
let x = vce[2]
let y = vbc[2]
echo dev xcore.xqd VCC $&x $&y
let x = vce[3]
let y = vbc[3]
echo dev xcore.xq1 TP $&x $&y
let x = vce[4]
let y = vbc[4]
echo dev xcore.xq2 TN $&x $&y
let x = vce[5]
let y = vbc[5]
echo dev xcore.xqt1 BT $&x $&y
let x = vce[6]
let y = vbc[6]
echo dev xcore.xqt2 BT $&x $&y

* xvbuf, vco_buffer
let vce = vector(7)
let vbc = vector(7)
let vce[0] = v(vcc) - v(xvbuf.fp)
let vbc[0] = v(xvbuf.bp) - v(vcc)
let vce[1] = v(vcc) - v(xvbuf.fn)
let vbc[1] = v(xvbuf.bn) - v(vcc)
let vce[2] = v(xvbuf.fcp) - v(xvbuf.tdp)
let vbc[2] = v(bs) - v(xvbuf.fcp)
let vce[3] = v(xvbuf.fcn) - v(xvbuf.tdn)
let vbc[3] = v(bs) - v(xvbuf.fcn)
let vce[4] = v(vcon) - v(xvbuf.tail)
let vbc[4] = v(xvbuf.fp) - v(vcon)
let vce[5] = v(vcop) - v(xvbuf.tail)
let vbc[5] = v(xvbuf.fn) - v(vcop)
let vce[6] = v(xvbuf.tcol) - v(xvbuf.tdeg)
let vbc[6] = v(bs) - v(xvbuf.tcol)
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
let vbc_max = vecmax(vbc)
echo xvbuf_vce_max_v = $&vce_max
echo xvbuf_vce_min_v = $&vce_min
echo xvbuf_vbc_max_v = $&vbc_max
let vtl = vector(3)
let vtl[0] = v(xvbuf.fcp) - v(xvbuf.tdp)
let vtl[1] = v(xvbuf.fcn) - v(xvbuf.tdn)
let vtl[2] = v(xvbuf.tcol) - v(xvbuf.tdeg)
let vtl_max = vecmax(vtl)
echo xvbuf_tail_vce_max_v = $&vtl_max
let x = vce[0]
let y = vbc[0]
echo dev xvbuf.xqfp bp $&x $&y
let x = vce[1]
let y = vbc[1]
echo dev xvbuf.xqfn bn $&x $&y
let x = vce[2]
let y = vbc[2]
echo dev xvbuf.xqtp BS $&x $&y
let x = vce[3]
let y = vbc[3]
echo dev xvbuf.xqtn BS $&x $&y
let x = vce[4]
let y = vbc[4]
echo dev xvbuf.xqa fp $&x $&y
let x = vce[5]
let y = vbc[5]
echo dev xvbuf.xqb fn $&x $&y
let x = vce[6]
let y = vbc[6]
echo dev xvbuf.xqt BS $&x $&y

* xdiv1, div1
let vce = vector(18)
let vbc = vector(18)
let vce[0] = v(vcc) - v(xdiv1.clkp)
let vbc[0] = v(vcop) - v(vcc)
let vce[1] = v(vcc) - v(xdiv1.clkn)
let vbc[1] = v(vcon) - v(vcc)
let vce[2] = v(xdiv1.fcolp) - v(xdiv1.fdegp)
let vbc[2] = v(bs) - v(xdiv1.fcolp)
let vce[3] = v(xdiv1.fcoln) - v(xdiv1.fdegn)
let vbc[3] = v(bs) - v(xdiv1.fcoln)
let vce[4] = v(d1in) - v(xdiv1.msense)
let vbc[4] = v(d1qn) - v(d1in)
let vce[5] = v(d1ip) - v(xdiv1.msense)
let vbc[5] = v(d1qp) - v(d1ip)
let vce[6] = v(d1in) - v(xdiv1.mhold)
let vbc[6] = v(d1ip) - v(d1in)
let vce[7] = v(d1ip) - v(xdiv1.mhold)
let vbc[7] = v(d1in) - v(d1ip)
let vce[8] = v(xdiv1.msense) - v(xdiv1.mtail)
let vbc[8] = v(xdiv1.clkp) - v(xdiv1.msense)
let vce[9] = v(xdiv1.mhold) - v(xdiv1.mtail)
let vbc[9] = v(xdiv1.clkn) - v(xdiv1.mhold)
let vce[10] = v(xdiv1.mtcol) - v(xdiv1.mdeg)
let vbc[10] = v(bs) - v(xdiv1.mtcol)
let vce[11] = v(d1qn) - v(xdiv1.ssense)
let vbc[11] = v(d1ip) - v(d1qn)
let vce[12] = v(d1qp) - v(xdiv1.ssense)
let vbc[12] = v(d1in) - v(d1qp)
let vce[13] = v(d1qn) - v(xdiv1.shold)
let vbc[13] = v(d1qp) - v(d1qn)
let vce[14] = v(d1qp) - v(xdiv1.shold)
let vbc[14] = v(d1qn) - v(d1qp)
let vce[15] = v(xdiv1.ssense) - v(xdiv1.stail)
let vbc[15] = v(xdiv1.clkn) - v(xdiv1.ssense)
let vce[16] = v(xdiv1.shold) - v(xdiv1.stail)
let vbc[16] = v(xdiv1.clkp) - v(xdiv1.shold)
let vce[17] = v(xdiv1.stcol) - v(xdiv1.sdeg)
let vbc[17] = v(bs) - v(xdiv1.stcol)
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
let vbc_max = vecmax(vbc)
echo xdiv1_vce_max_v = $&vce_max
echo xdiv1_vce_min_v = $&vce_min
echo xdiv1_vbc_max_v = $&vbc_max
let vtl = vector(4)
let vtl[0] = v(xdiv1.fcolp) - v(xdiv1.fdegp)
let vtl[1] = v(xdiv1.fcoln) - v(xdiv1.fdegn)
let vtl[2] = v(xdiv1.mtcol) - v(xdiv1.mdeg)
let vtl[3] = v(xdiv1.stcol) - v(xdiv1.sdeg)
let vtl_max = vecmax(vtl)
echo xdiv1_tail_vce_max_v = $&vtl_max
let x = vce[0]
let y = vbc[0]
echo dev xdiv1.xqfp CKP $&x $&y
let x = vce[1]
let y = vbc[1]
echo dev xdiv1.xqfn CKN $&x $&y
let x = vce[2]
let y = vbc[2]
echo dev xdiv1.xqftp BS $&x $&y
let x = vce[3]
let y = vbc[3]
echo dev xdiv1.xqftn BS $&x $&y
let x = vce[4]
let y = vbc[4]
echo dev xdiv1.xqmsp QN $&x $&y
let x = vce[5]
let y = vbc[5]
echo dev xdiv1.xqmsn QP $&x $&y
let x = vce[6]
let y = vbc[6]
echo dev xdiv1.xqmhp IP $&x $&y
let x = vce[7]
let y = vbc[7]
echo dev xdiv1.xqmhn IN $&x $&y
let x = vce[8]
let y = vbc[8]
echo dev xdiv1.xqmcp clkp $&x $&y
let x = vce[9]
let y = vbc[9]
echo dev xdiv1.xqmcn clkn $&x $&y
let x = vce[10]
let y = vbc[10]
echo dev xdiv1.xqmt BS $&x $&y
let x = vce[11]
let y = vbc[11]
echo dev xdiv1.xqssp IP $&x $&y
let x = vce[12]
let y = vbc[12]
echo dev xdiv1.xqssn IN $&x $&y
let x = vce[13]
let y = vbc[13]
echo dev xdiv1.xqshp QP $&x $&y
let x = vce[14]
let y = vbc[14]
echo dev xdiv1.xqshn QN $&x $&y
let x = vce[15]
let y = vbc[15]
echo dev xdiv1.xqscp clkn $&x $&y
let x = vce[16]
let y = vbc[16]
echo dev xdiv1.xqscn clkp $&x $&y
let x = vce[17]
let y = vbc[17]
echo dev xdiv1.xqst BS $&x $&y

* xdiv2, div2
let vce = vector(18)
let vbc = vector(18)
let vce[0] = v(vcc) - v(xdiv2.clkp)
let vbc[0] = v(d1ip) - v(vcc)
let vce[1] = v(vcc) - v(xdiv2.clkn)
let vbc[1] = v(d1in) - v(vcc)
let vce[2] = v(xdiv2.fcolp) - v(xdiv2.fdegp)
let vbc[2] = v(bs) - v(xdiv2.fcolp)
let vce[3] = v(xdiv2.fcoln) - v(xdiv2.fdegn)
let vbc[3] = v(bs) - v(xdiv2.fcoln)
let vce[4] = v(d2in) - v(xdiv2.msense)
let vbc[4] = v(d2qn) - v(d2in)
let vce[5] = v(d2ip) - v(xdiv2.msense)
let vbc[5] = v(d2qp) - v(d2ip)
let vce[6] = v(d2in) - v(xdiv2.mhold)
let vbc[6] = v(d2ip) - v(d2in)
let vce[7] = v(d2ip) - v(xdiv2.mhold)
let vbc[7] = v(d2in) - v(d2ip)
let vce[8] = v(xdiv2.msense) - v(xdiv2.mtail)
let vbc[8] = v(xdiv2.clkp) - v(xdiv2.msense)
let vce[9] = v(xdiv2.mhold) - v(xdiv2.mtail)
let vbc[9] = v(xdiv2.clkn) - v(xdiv2.mhold)
let vce[10] = v(xdiv2.mtcol) - v(xdiv2.mdeg)
let vbc[10] = v(bs) - v(xdiv2.mtcol)
let vce[11] = v(d2qn) - v(xdiv2.ssense)
let vbc[11] = v(d2ip) - v(d2qn)
let vce[12] = v(d2qp) - v(xdiv2.ssense)
let vbc[12] = v(d2in) - v(d2qp)
let vce[13] = v(d2qn) - v(xdiv2.shold)
let vbc[13] = v(d2qp) - v(d2qn)
let vce[14] = v(d2qp) - v(xdiv2.shold)
let vbc[14] = v(d2qn) - v(d2qp)
let vce[15] = v(xdiv2.ssense) - v(xdiv2.stail)
let vbc[15] = v(xdiv2.clkn) - v(xdiv2.ssense)
let vce[16] = v(xdiv2.shold) - v(xdiv2.stail)
let vbc[16] = v(xdiv2.clkp) - v(xdiv2.shold)
let vce[17] = v(xdiv2.stcol) - v(xdiv2.sdeg)
let vbc[17] = v(bs) - v(xdiv2.stcol)
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
let vbc_max = vecmax(vbc)
echo xdiv2_vce_max_v = $&vce_max
echo xdiv2_vce_min_v = $&vce_min
echo xdiv2_vbc_max_v = $&vbc_max
let vtl = vector(4)
let vtl[0] = v(xdiv2.fcolp) - v(xdiv2.fdegp)
let vtl[1] = v(xdiv2.fcoln) - v(xdiv2.fdegn)
let vtl[2] = v(xdiv2.mtcol) - v(xdiv2.mdeg)
let vtl[3] = v(xdiv2.stcol) - v(xdiv2.sdeg)
let vtl_max = vecmax(vtl)
echo xdiv2_tail_vce_max_v = $&vtl_max
let x = vce[0]
let y = vbc[0]
echo dev xdiv2.xqfp CKP $&x $&y
let x = vce[1]
let y = vbc[1]
echo dev xdiv2.xqfn CKN $&x $&y
let x = vce[2]
let y = vbc[2]
echo dev xdiv2.xqftp BS $&x $&y
let x = vce[3]
let y = vbc[3]
echo dev xdiv2.xqftn BS $&x $&y
let x = vce[4]
let y = vbc[4]
echo dev xdiv2.xqmsp QN $&x $&y
let x = vce[5]
let y = vbc[5]
echo dev xdiv2.xqmsn QP $&x $&y
let x = vce[6]
let y = vbc[6]
echo dev xdiv2.xqmhp IP $&x $&y
let x = vce[7]
let y = vbc[7]
echo dev xdiv2.xqmhn IN $&x $&y
let x = vce[8]
let y = vbc[8]
echo dev xdiv2.xqmcp clkp $&x $&y
let x = vce[9]
let y = vbc[9]
echo dev xdiv2.xqmcn clkn $&x $&y
let x = vce[10]
let y = vbc[10]
echo dev xdiv2.xqmt BS $&x $&y
let x = vce[11]
let y = vbc[11]
echo dev xdiv2.xqssp IP $&x $&y
let x = vce[12]
let y = vbc[12]
echo dev xdiv2.xqssn IN $&x $&y
let x = vce[13]
let y = vbc[13]
echo dev xdiv2.xqshp QP $&x $&y
let x = vce[14]
let y = vbc[14]
echo dev xdiv2.xqshn QN $&x $&y
let x = vce[15]
let y = vbc[15]
echo dev xdiv2.xqscp clkn $&x $&y
let x = vce[16]
let y = vbc[16]
echo dev xdiv2.xqscn clkp $&x $&y
let x = vce[17]
let y = vbc[17]
echo dev xdiv2.xqst BS $&x $&y

* xdiv2d, div2_dummy
let vce = vector(10)
let vbc = vector(10)
let vce[0] = v(vcc) - v(xdiv2d.clkp)
let vbc[0] = v(d1qp) - v(vcc)
let vce[1] = v(vcc) - v(xdiv2d.clkn)
let vbc[1] = v(d1qn) - v(vcc)
let vce[2] = v(xdiv2d.fcolp) - v(xdiv2d.fdegp)
let vbc[2] = v(bs) - v(xdiv2d.fcolp)
let vce[3] = v(xdiv2d.fcoln) - v(xdiv2d.fdegn)
let vbc[3] = v(bs) - v(xdiv2d.fcoln)
let vce[4] = v(vcc) - v(xdiv2d.rcol)
let vbc[4] = v(xdiv2d.bcol) - v(vcc)
let vce[5] = v(xdiv2d.rcol) - v(xdiv2d.rtail)
let vbc[5] = v(xdiv2d.clkp) - v(xdiv2d.rcol)
let vce[6] = v(xdiv2d.rcol) - v(xdiv2d.rtail)
let vbc[6] = v(xdiv2d.clkp) - v(xdiv2d.rcol)
let vce[7] = v(xdiv2d.rcol) - v(xdiv2d.rtail)
let vbc[7] = v(xdiv2d.clkn) - v(xdiv2d.rcol)
let vce[8] = v(xdiv2d.rcol) - v(xdiv2d.rtail)
let vbc[8] = v(xdiv2d.clkn) - v(xdiv2d.rcol)
let vce[9] = v(xdiv2d.rcoll) - v(xdiv2d.rdeg)
let vbc[9] = v(bs) - v(xdiv2d.rcoll)
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
let vbc_max = vecmax(vbc)
echo xdiv2d_vce_max_v = $&vce_max
echo xdiv2d_vce_min_v = $&vce_min
echo xdiv2d_vbc_max_v = $&vbc_max
let vtl = vector(3)
let vtl[0] = v(xdiv2d.fcolp) - v(xdiv2d.fdegp)
let vtl[1] = v(xdiv2d.fcoln) - v(xdiv2d.fdegn)
let vtl[2] = v(xdiv2d.rcoll) - v(xdiv2d.rdeg)
let vtl_max = vecmax(vtl)
echo xdiv2d_tail_vce_max_v = $&vtl_max
let x = vce[0]
let y = vbc[0]
echo dev xdiv2d.xqfp CKP $&x $&y
let x = vce[1]
let y = vbc[1]
echo dev xdiv2d.xqfn CKN $&x $&y
let x = vce[2]
let y = vbc[2]
echo dev xdiv2d.xqftp BS $&x $&y
let x = vce[3]
let y = vbc[3]
echo dev xdiv2d.xqftn BS $&x $&y
let x = vce[4]
let y = vbc[4]
echo dev xdiv2d.xqcol bcol $&x $&y
let x = vce[5]
let y = vbc[5]
echo dev xdiv2d.xqrp1 clkp $&x $&y
let x = vce[6]
let y = vbc[6]
echo dev xdiv2d.xqrp2 clkp $&x $&y
let x = vce[7]
let y = vbc[7]
echo dev xdiv2d.xqrn1 clkn $&x $&y
let x = vce[8]
let y = vbc[8]
echo dev xdiv2d.xqrn2 clkn $&x $&y
let x = vce[9]
let y = vbc[9]
echo dev xdiv2d.xqrt BS $&x $&y

* xlo1i, lo1_buffer
let vce = vector(3)
let vbc = vector(3)
let vce[0] = v(lo1in) - v(xlo1i.emit)
let vbc[0] = v(d1ip) - v(lo1in)
let vce[1] = v(lo1ip) - v(xlo1i.emit)
let vbc[1] = v(d1in) - v(lo1ip)
let vce[2] = v(xlo1i.tail) - v(xlo1i.degen)
let vbc[2] = v(bs) - v(xlo1i.tail)
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
let vbc_max = vecmax(vbc)
echo xlo1i_vce_max_v = $&vce_max
echo xlo1i_vce_min_v = $&vce_min
echo xlo1i_vbc_max_v = $&vbc_max
let vtl = vector(1)
let vtl[0] = v(xlo1i.tail) - v(xlo1i.degen)
let vtl_max = vecmax(vtl)
echo xlo1i_tail_vce_max_v = $&vtl_max
let x = vce[0]
let y = vbc[0]
echo dev xlo1i.xswp INP $&x $&y
let x = vce[1]
let y = vbc[1]
echo dev xlo1i.xswn INN $&x $&y
let x = vce[2]
let y = vbc[2]
echo dev xlo1i.xtail BS $&x $&y

* xlo1q, lo1_buffer
let vce = vector(3)
let vbc = vector(3)
let vce[0] = v(lo1qn) - v(xlo1q.emit)
let vbc[0] = v(d1qp) - v(lo1qn)
let vce[1] = v(lo1qp) - v(xlo1q.emit)
let vbc[1] = v(d1qn) - v(lo1qp)
let vce[2] = v(xlo1q.tail) - v(xlo1q.degen)
let vbc[2] = v(bs) - v(xlo1q.tail)
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
let vbc_max = vecmax(vbc)
echo xlo1q_vce_max_v = $&vce_max
echo xlo1q_vce_min_v = $&vce_min
echo xlo1q_vbc_max_v = $&vbc_max
let vtl = vector(1)
let vtl[0] = v(xlo1q.tail) - v(xlo1q.degen)
let vtl_max = vecmax(vtl)
echo xlo1q_tail_vce_max_v = $&vtl_max
let x = vce[0]
let y = vbc[0]
echo dev xlo1q.xswp INP $&x $&y
let x = vce[1]
let y = vbc[1]
echo dev xlo1q.xswn INN $&x $&y
let x = vce[2]
let y = vbc[2]
echo dev xlo1q.xtail BS $&x $&y

* xlo2i, lo2_buffer
let vce = vector(3)
let vbc = vector(3)
let vce[0] = v(lo2in) - v(xlo2i.emitp)
let vbc[0] = v(xlo2i.basep) - v(lo2in)
let vce[1] = v(lo2ip) - v(xlo2i.emitn)
let vbc[1] = v(xlo2i.basen) - v(lo2ip)
let vce[2] = v(xlo2i.tail) - v(xlo2i.degen1)
let vbc[2] = v(bs) - v(xlo2i.tail)
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
let vbc_max = vecmax(vbc)
echo xlo2i_vce_max_v = $&vce_max
echo xlo2i_vce_min_v = $&vce_min
echo xlo2i_vbc_max_v = $&vbc_max
let vtl = vector(1)
let vtl[0] = v(xlo2i.tail) - v(xlo2i.degen1)
let vtl_max = vecmax(vtl)
echo xlo2i_tail_vce_max_v = $&vtl_max
let x = vce[0]
let y = vbc[0]
echo dev xlo2i.xswp1 basep $&x $&y
let x = vce[1]
let y = vbc[1]
echo dev xlo2i.xswn1 basen $&x $&y
let x = vce[2]
let y = vbc[2]
echo dev xlo2i.xtail1 BS $&x $&y

* xlo2q, lo2_buffer
let vce = vector(3)
let vbc = vector(3)
let vce[0] = v(lo2qn) - v(xlo2q.emitp)
let vbc[0] = v(xlo2q.basep) - v(lo2qn)
let vce[1] = v(lo2qp) - v(xlo2q.emitn)
let vbc[1] = v(xlo2q.basen) - v(lo2qp)
let vce[2] = v(xlo2q.tail) - v(xlo2q.degen1)
let vbc[2] = v(bs) - v(xlo2q.tail)
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)
let vbc_max = vecmax(vbc)
echo xlo2q_vce_max_v = $&vce_max
echo xlo2q_vce_min_v = $&vce_min
echo xlo2q_vbc_max_v = $&vbc_max
let vtl = vector(1)
let vtl[0] = v(xlo2q.tail) - v(xlo2q.degen1)
let vtl_max = vecmax(vtl)
echo xlo2q_tail_vce_max_v = $&vtl_max
let x = vce[0]
let y = vbc[0]
echo dev xlo2q.xswp1 basep $&x $&y
let x = vce[1]
let y = vbc[1]
echo dev xlo2q.xswn1 basen $&x $&y
let x = vce[2]
let y = vbc[2]
echo dev xlo2q.xtail1 BS $&x $&y

.endc

.end
