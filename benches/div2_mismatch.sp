div2_mismatch  DIV2 alone, I/Q phase error and swing at 9.6 GHz
* ============================================================================
* div2_mismatch.sp  DIV2 I/Q phase error with its macro loads
* ============================================================================
* DIV2 runs from a 19.2 GHz source in place of DIV1, with the real bias
* block and every block it drives in the macro: the polyphase filter with
* both mixers and their buffers behind it, DIV3 on I and its dummy on Q,
* and the chain's wires. The source copies DIV1's output at tt in the
* spectrum bench, so that DIV1's own mismatch stays out of the figure. EN
* rises at 0.1 ns, as in the spectrum bench, and BS settles by about 5 ns.
* The post script reads the phase of I against Q at the quads and at
* DIV2's own outputs over the last 20 periods of 9.6 GHz.

.include iref_source.inc
.param band=0

* ----------------------------------------------------------------------------
* Supplies, reference and controls
* ----------------------------------------------------------------------------
* DIV2 has its own VCC source, which reads its current.
vcc_source  vcc    0      {vdd}
vcc_div2    vcc2   0      {vdd}
xiref       iref   iref_source
ven         en_s   0      pwl(0 0 0.1n 0 0.15n {vdd})
venb        enb_s  0      pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
vd3         d3_s   0      {vdd*band}
vd3b        d3b_s  0      {vdd*(1-band)}
ren         en_s   en     1k
renb        enb_s  enb    1k
rd3         d3_s   d3en   1k
rd3b        d3b_s  d3enb  1k
rmdb        d3_s   mdb    1k
rmdbb       d3b_s  mdbb   1k
rlup        d3_s   lup    1k
rlupb       d3b_s  lupb   1k
xbias       iref   bt     bt     bs     bs     en     enb    vcc    0      bias

* ----------------------------------------------------------------------------
* 19.2 GHz clock, as DIV1 drives it
* ----------------------------------------------------------------------------
* DIV1's output at tt: 756 mVpp differential about 3.08 V, with a third
* harmonic of 0.117 in the phase that steepens the crossings. The source
* sits behind DIV1's 112 ohm loads.
vckp        ckp_s  ckp_h  sin(3.08 0.2    19.2g 0 0 0)
vckp3       ckp_h  0      sin(0    0.0325 57.6g 0 0 38)
vckn        ckn_s  ckn_h  sin(3.08 0.2    19.2g 0 0 180)
vckn3       ckn_h  0      sin(0    0.0325 57.6g 0 0 218)
rckp        ckp_s  ckp    112
rckn        ckn_s  ckn    112
xw_ckp      ckp    0      cparasitic c=15f
xw_ckn      ckn    0      cparasitic c=15f

* ----------------------------------------------------------------------------
* DIV2 and its loads, as in lo_chain
* ----------------------------------------------------------------------------
xdiv2       vcc2   0      bs     ckp    ckn    d2ip   d2in   d2qp   d2qn   div2

* wires to the polyphase filter and DIV3
xw_d2ip     d2ip   0      cparasitic c=34.5f
xw_d2in     d2in   0      cparasitic c=34.5f
xw_d2qp     d2qp   0      cparasitic c=34.5f
xw_d2qn     d2qn   0      cparasitic c=34.5f

* DIV3 on I, its dummy on Q
xdiv3       vcc    0      bs     en     d3en   d3enb  d2ip   d2in   d3p    d3n    div3
xdiv3d      vcc    0      bs     en     d3en   d3enb  d2qp   d2qn   div3_dummy
xw_d3p      d3p    0      cparasitic c=22.5f
xw_d3n      d3n    0      cparasitic c=22.5f

* polyphase filter beside the mixers
xppf        0      d2ip   d2in   d2qp   d2qn   lip    lin    lqp    lqn    polyphase
xw_lip      lip    0      cparasitic c=3f
xw_lin      lin    0      cparasitic c=3f
xw_lqp      lqp    0      cparasitic c=3f
xw_lqn      lqn    0      cparasitic c=3f

* mixers, buffers and pins
xmixi       vcc 0 bt en enb mdb mdbb lup lupb lip lin d3p d3n mip min mixer
xmixq       vcc 0 bt en enb mdb mdbb lup lupb lqp lqn d3p d3n mqp mqn mixer
xw_mip      mip    0      cparasitic c=7.5f
xw_min      min    0      cparasitic c=7.5f
xw_mqp      mqp    0      cparasitic c=7.5f
xw_mqn      mqn    0      cparasitic c=7.5f
xlo2i       vcc    0      bs     en     enb    mip    min    lo2_ip lo2_in lo2_buffer
xlo2q       vcc    0      bs     en     enb    mqp    mqn    lo2_qp lo2_qn lo2_buffer
cl1         lo2_ip 0      65f
cl2         lo2_in 0      65f
cl3         lo2_qp 0      65f
cl4         lo2_qn 0      65f

* ----------------------------------------------------------------------------
* Start-up noise
* ----------------------------------------------------------------------------
* Seeded noise across each latch output pair, because the symmetric
* latches start only from round-off. At 1 uA rms it moves the phase read
* over 20 periods by under 0.01 degree.
inmaster    d2ip   d2in   dc 0 trrandom(2 10p 0 1u 0)
inslave     d2qp   d2qn   dc 0 trrandom(2 10p 0 1u 0)
ind3m       xdiv3.masterp xdiv3.mastern dc 0 trrandom(2 10p 0 1u 0)
ind3s       xdiv3.slavep  xdiv3.slaven  dc 0 trrandom(2 10p 0 1u 0)

.tran 1p 8n 0 1p
.control
save v(lip) v(lin) v(lqp) v(lqn) v(d2ip) v(d2in) v(d2qp) v(d2qn) v(ckp) v(ckn) v(lo2_ip) v(lo2_in) v(lo2_qp) v(lo2_qn)
+ i(vcc_div2) i(vcc_source)
run
write div2_mismatch.raw
.endc
.end
