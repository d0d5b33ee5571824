div1_range  DIV1 division and output swing from 34 to 42 GHz
* ============================================================================
* div1_range.sp  DIV1 division check over 34 to 42 GHz
* ============================================================================

.param vdd=3.3
.param fghz=34

* ----------------------------------------------------------------------------
* Supply, bias and clock
* ----------------------------------------------------------------------------
vcc      VCC      0        {vdd}
.include iref_source.inc
xiref    iref     iref_source
ven      en       0        {vdd}
venb     enb      0        0
xbias    iref     bt       bt       BS    BS    en   enb  VCC  0    bias

* 300 mVpp differential sine at the collector common mode, 50 ohm a side
vckp     clksp    0        dc {vdd-0.2} sin({vdd-0.2}  0.075 {fghz*1e9})
vckn     clksn    0        dc {vdd-0.2} sin({vdd-0.2} -0.075 {fghz*1e9})
rckp     clksp    CKP      50
rckn     clksn    CKN      50

* clock wire, 60 um
cwckp    CKP      0        9f
cwckn    CKN      0        9f

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------
xdut     VCC      0        BS       CKP   CKN   IP   IN   QP   QN   div1

* output wires, 100 um
cwip     IP       0        15f
cwin     IN       0        15f
cwqp     QP       0        15f
cwqn     QN       0        15f

* DIV2 on I and its copy on Q
xdiv2    VCC      0        BS       IP    IN    d2ip d2in d2qp d2qn div2
xdummy   VCC      0        BS       QP    QN    div2_dummy

* DIV2 outputs, wires and mixer quads lumped
cd2ip    d2ip     0        50f
cd2in    d2in     0        50f
cd2qp    d2qp     0        50f
cd2qn    d2qn     0        50f

* LO1 buffers, with 100 um of wire and 50 fF at each pin
xlo1i    VCC      0        BS       IP    IN    lo1ip lo1in lo1_buffer
xlo1q    VCC      0        BS       QP    QN    lo1qp lo1qn lo1_buffer
cpin1    lo1ip    0        65f
cpin2    lo1in    0        65f
cpin3    lo1qp    0        65f
cpin4    lo1qn    0        65f

* ----------------------------------------------------------------------------
* Start-up noise
* ----------------------------------------------------------------------------
* Seeded thermal-level noise across each latch output pair. Without it the
* symmetric latches start only from round-off.
inmaster IP       IN       dc 0 trrandom(2 10p 0 1u 0)
inslave  QP       QN       dc 0 trrandom(2 10p 0 1u 0)
ind2i    d2ip     d2in     dc 0 trrandom(2 10p 0 1u 0)
ind2q    d2qp     d2qn     dc 0 trrandom(2 10p 0 1u 0)

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Frequency sweep
* ----------------------------------------------------------------------------
* One 1.5 ns run per frequency, judged over its last nanosecond. The
* output must cross zero once for every two crossings of the clock, on I
* and on Q, allowing for the crossings cut at the window's ends.
.control
save v(ip) v(in) v(qp) v(qn) v(ckp) v(ckn)
set swing_min = 1e9
set failures = 0

foreach f 34 35 36 37 38 39 40 41 42
  alterparam fghz=$f
  reset
  tran 0.5p 1.5n 0.5n 0.5p

  * zero crossings
  let clock = v(ckp) - v(ckn)
  let outi = v(ip) - v(in)
  let outq = v(qp) - v(qn)
  let last = length(clock) - 1
  let prev = last - 1
  let signc = pos(clock)
  let signi = pos(outi)
  let signq = pos(outq)
  let crossc = mean(abs(signc[1,$&last] - signc[0,$&prev])) * last
  let crossi = mean(abs(signi[1,$&last] - signi[0,$&prev])) * last
  let crossq = mean(abs(signq[1,$&last] - signq[0,$&prev])) * last
  let erri = abs(2 * crossi - crossc)
  let errq = abs(2 * crossq - crossc)

  * swing, smaller of I and Q
  let swingi = (vecmax(outi) - vecmin(outi)) * 1000
  let swingq = (vecmax(outq) - vecmin(outq)) * 1000
  let swing = swingi
  if swingq < swingi
    let swing = swingq
  end
  echo swing_{$f}g_mvpp = $&swing

  if erri > 3 or errq > 3
    echo fail_ghz = $f
    set failures = 1
  end
  if $&swing < $swing_min
    set swing_min = $&swing
  end
end

if $failures = 0
  echo swing_min_mvpp = $swing_min
else
  echo swing_min_mvpp = 0
end
.endc

.end
