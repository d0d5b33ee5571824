VCO start-up margin, core conductance against tank loss
* ============================================================================
* vco_startup.sp  VCO core negative conductance against tank loss
* ============================================================================
* The core and the tank are separate instances, each driven by a
* differential AC current at its TP and TN pins. The bias block feeds both,
* and the tank carries the buffer and DIV1 with the loads it has in the
* macro.

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vcc      vcc      0        {vdd}
vddl     vddl     0        {vddl}
ven      ensrc    0        {vdd}
ren      ensrc    en       1k
venb     enbsrc   0        0
renb     enbsrc   enb      1k
vc0      c0src    0        0
rc0      c0src    coarse0  1k
vc1      c1src    0        0
rc1      c1src    coarse1  1k
vtu      vtsrc    0        0.12
rtu      vtsrc    vtune    1k

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
.include iref_source.inc
xiref    iref     iref_source
xbias    iref     bt       bt       bs    bs       en       enb      vcc  0  bias

* ----------------------------------------------------------------------------
* Core alone
* ----------------------------------------------------------------------------
xcore    vcc      0        bt       enb   ctp      ctn      vco_core
iacc     ctn      ctp      dc 0 ac 1

* ----------------------------------------------------------------------------
* Tank with its loads
* ----------------------------------------------------------------------------
xtank    0        vddl     en       vtune coarse0  coarse1  ttp  ttn  vco_tank
xbuf     vcc      0        bs       ttp   ttn      vcop     vcon      vco_buffer
iact     ttn      ttp      dc 0 ac 1

* The primary has no DC path of its own once the core is away.
rdcp     ttp      0        1g
rdcn     ttn      0        1g

* DIV1 with its wires and the inputs it drives in the macro
.include div1_load.inc
xload    vcc      0        bs       vcop  vcon     div1_load

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Ratio at each coarse code and tune end
* ----------------------------------------------------------------------------
* The oscillation frequency is the first rise of the summed susceptance
* through zero. Above 60 GHz the largest ratio found at any other rise is
* printed too, because the transformer has a second mode there.
.control
compose c0set values 0 0 1.2 1.2 0 0 1.2 1.2
compose c1set values 0 0 0 0 1.2 1.2 1.2 1.2
compose vtset values 0.12 1.08 0.12 1.08 0.12 1.08 0.12 1.08
let ratios = vector(8)
let uppers = vector(8)
let freqs = vector(8)
let k = 0
while k < 8
  alter vc0 dc = c0set[k]
  alter vc1 dc = c1set[k]
  alter vtu dc = vtset[k]
  op
  ac lin 801 25g 105g
  let ycore = 1/(v(ctp)-v(ctn))
  let ytank = 1/(v(ttp)-v(ttn))
  let bsum = imag(ycore)+imag(ytank)
  let gneg = -real(ycore)
  let gloss = real(ytank)
  meas ac fosc when bsum=0 rise=1
  meas ac gneg_osc find gneg at=fosc
  meas ac gloss_osc find gloss at=fosc
  let const.ratios[k] = gneg_osc/gloss_osc
  let const.freqs[k] = fosc/1e9
  let n = length(bsum)
  let rises = (bsum[0,n-2] lt 0)*(bsum[1,n-1] ge 0)
  let above = real(frequency[0,n-2]) gt 60e9
  let const.uppers[k] = vecmax(rises*above*gneg[0,n-2]/gloss[0,n-2])
  destroy
  let k = k + 1
end

let r0 = ratios[0]
let r1 = ratios[1]
let r2 = ratios[2]
let r3 = ratios[3]
let r4 = ratios[4]
let r5 = ratios[5]
let r6 = ratios[6]
let r7 = ratios[7]
echo "ratio_c0_lo = $&r0"
echo "ratio_c0_hi = $&r1"
echo "ratio_c1_lo = $&r2"
echo "ratio_c1_hi = $&r3"
echo "ratio_c2_lo = $&r4"
echo "ratio_c2_hi = $&r5"
echo "ratio_c3_lo = $&r6"
echo "ratio_c3_hi = $&r7"
let f0 = freqs[0]
let f7 = freqs[7]
echo "fosc_c0_lo_ghz = $&f0"
echo "fosc_c3_hi_ghz = $&f7"
let upper = vecmax(uppers)
echo "upper_mode_ratio = $&upper"
let worst = vecmin(ratios)
echo "ratio = $&worst"
.endc

.end
