bias_loop  loop gain of both bias lines by Tian's method
* ============================================================================
* bias_loop.sp  bias line loop gain, Tian's two-injection method
* ============================================================================
* Each reference loop is broken between its line and its far-end sense pin.
* The receiver side is the sense pin: v is taken there, and i is the current
* that flows through the series source from the sense pin to the line.
* T = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2)), run 1 injecting voltage and
* run 2 injecting current; T is positive at DC for negative feedback.

.param vt=0 it=0 vs=0 is=0
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vcc     vcc    0     {vdd}
vtail   tail   0     1.0
.include iref_source.inc
xiref   iref   iref_source
ven     en     0     {vdd}
venb    enb    0     0

* ----------------------------------------------------------------------------
* Bias with the line loads of the macro
* ----------------------------------------------------------------------------
* 36 units on BT (VCO core, mixer pairs), 72 on BS (every CML stage),
* as separate instances, and 0.15 fF/um over 2 mm of line each.
xbias   iref   bt    bts   bs    bss   en    enb   vcc   0   bias
cwbt    bt     0     300f
cwbs    bs     0     300f
xlt0   tail   bt    elt0   0  npn13G2 Nx=1
xrt0   elt0   0     0          rppd w=1u l=1u
xlt1   tail   bt    elt1   0  npn13G2 Nx=1
xrt1   elt1   0     0          rppd w=1u l=1u
xlt2   tail   bt    elt2   0  npn13G2 Nx=1
xrt2   elt2   0     0          rppd w=1u l=1u
xlt3   tail   bt    elt3   0  npn13G2 Nx=1
xrt3   elt3   0     0          rppd w=1u l=1u
xlt4   tail   bt    elt4   0  npn13G2 Nx=1
xrt4   elt4   0     0          rppd w=1u l=1u
xlt5   tail   bt    elt5   0  npn13G2 Nx=1
xrt5   elt5   0     0          rppd w=1u l=1u
xlt6   tail   bt    elt6   0  npn13G2 Nx=1
xrt6   elt6   0     0          rppd w=1u l=1u
xlt7   tail   bt    elt7   0  npn13G2 Nx=1
xrt7   elt7   0     0          rppd w=1u l=1u
xlt8   tail   bt    elt8   0  npn13G2 Nx=1
xrt8   elt8   0     0          rppd w=1u l=1u
xlt9   tail   bt    elt9   0  npn13G2 Nx=1
xrt9   elt9   0     0          rppd w=1u l=1u
xlt10  tail   bt    elt10  0  npn13G2 Nx=1
xrt10  elt10  0     0          rppd w=1u l=1u
xlt11  tail   bt    elt11  0  npn13G2 Nx=1
xrt11  elt11  0     0          rppd w=1u l=1u
xlt12  tail   bt    elt12  0  npn13G2 Nx=1
xrt12  elt12  0     0          rppd w=1u l=1u
xlt13  tail   bt    elt13  0  npn13G2 Nx=1
xrt13  elt13  0     0          rppd w=1u l=1u
xlt14  tail   bt    elt14  0  npn13G2 Nx=1
xrt14  elt14  0     0          rppd w=1u l=1u
xlt15  tail   bt    elt15  0  npn13G2 Nx=1
xrt15  elt15  0     0          rppd w=1u l=1u
xlt16  tail   bt    elt16  0  npn13G2 Nx=1
xrt16  elt16  0     0          rppd w=1u l=1u
xlt17  tail   bt    elt17  0  npn13G2 Nx=1
xrt17  elt17  0     0          rppd w=1u l=1u
xlt18  tail   bt    elt18  0  npn13G2 Nx=1
xrt18  elt18  0     0          rppd w=1u l=1u
xlt19  tail   bt    elt19  0  npn13G2 Nx=1
xrt19  elt19  0     0          rppd w=1u l=1u
xlt20  tail   bt    elt20  0  npn13G2 Nx=1
xrt20  elt20  0     0          rppd w=1u l=1u
xlt21  tail   bt    elt21  0  npn13G2 Nx=1
xrt21  elt21  0     0          rppd w=1u l=1u
xlt22  tail   bt    elt22  0  npn13G2 Nx=1
xrt22  elt22  0     0          rppd w=1u l=1u
xlt23  tail   bt    elt23  0  npn13G2 Nx=1
xrt23  elt23  0     0          rppd w=1u l=1u
xlt24  tail   bt    elt24  0  npn13G2 Nx=1
xrt24  elt24  0     0          rppd w=1u l=1u
xlt25  tail   bt    elt25  0  npn13G2 Nx=1
xrt25  elt25  0     0          rppd w=1u l=1u
xlt26  tail   bt    elt26  0  npn13G2 Nx=1
xrt26  elt26  0     0          rppd w=1u l=1u
xlt27  tail   bt    elt27  0  npn13G2 Nx=1
xrt27  elt27  0     0          rppd w=1u l=1u
xlt28  tail   bt    elt28  0  npn13G2 Nx=1
xrt28  elt28  0     0          rppd w=1u l=1u
xlt29  tail   bt    elt29  0  npn13G2 Nx=1
xrt29  elt29  0     0          rppd w=1u l=1u
xlt30  tail   bt    elt30  0  npn13G2 Nx=1
xrt30  elt30  0     0          rppd w=1u l=1u
xlt31  tail   bt    elt31  0  npn13G2 Nx=1
xrt31  elt31  0     0          rppd w=1u l=1u
xlt32  tail   bt    elt32  0  npn13G2 Nx=1
xrt32  elt32  0     0          rppd w=1u l=1u
xlt33  tail   bt    elt33  0  npn13G2 Nx=1
xrt33  elt33  0     0          rppd w=1u l=1u
xlt34  tail   bt    elt34  0  npn13G2 Nx=1
xrt34  elt34  0     0          rppd w=1u l=1u
xlt35  tail   bt    elt35  0  npn13G2 Nx=1
xrt35  elt35  0     0          rppd w=1u l=1u
xls0   tail   bs    els0   0  npn13G2 Nx=1
xrs0   els0   0     0          rppd w=1u l=1u
xls1   tail   bs    els1   0  npn13G2 Nx=1
xrs1   els1   0     0          rppd w=1u l=1u
xls2   tail   bs    els2   0  npn13G2 Nx=1
xrs2   els2   0     0          rppd w=1u l=1u
xls3   tail   bs    els3   0  npn13G2 Nx=1
xrs3   els3   0     0          rppd w=1u l=1u
xls4   tail   bs    els4   0  npn13G2 Nx=1
xrs4   els4   0     0          rppd w=1u l=1u
xls5   tail   bs    els5   0  npn13G2 Nx=1
xrs5   els5   0     0          rppd w=1u l=1u
xls6   tail   bs    els6   0  npn13G2 Nx=1
xrs6   els6   0     0          rppd w=1u l=1u
xls7   tail   bs    els7   0  npn13G2 Nx=1
xrs7   els7   0     0          rppd w=1u l=1u
xls8   tail   bs    els8   0  npn13G2 Nx=1
xrs8   els8   0     0          rppd w=1u l=1u
xls9   tail   bs    els9   0  npn13G2 Nx=1
xrs9   els9   0     0          rppd w=1u l=1u
xls10  tail   bs    els10  0  npn13G2 Nx=1
xrs10  els10  0     0          rppd w=1u l=1u
xls11  tail   bs    els11  0  npn13G2 Nx=1
xrs11  els11  0     0          rppd w=1u l=1u
xls12  tail   bs    els12  0  npn13G2 Nx=1
xrs12  els12  0     0          rppd w=1u l=1u
xls13  tail   bs    els13  0  npn13G2 Nx=1
xrs13  els13  0     0          rppd w=1u l=1u
xls14  tail   bs    els14  0  npn13G2 Nx=1
xrs14  els14  0     0          rppd w=1u l=1u
xls15  tail   bs    els15  0  npn13G2 Nx=1
xrs15  els15  0     0          rppd w=1u l=1u
xls16  tail   bs    els16  0  npn13G2 Nx=1
xrs16  els16  0     0          rppd w=1u l=1u
xls17  tail   bs    els17  0  npn13G2 Nx=1
xrs17  els17  0     0          rppd w=1u l=1u
xls18  tail   bs    els18  0  npn13G2 Nx=1
xrs18  els18  0     0          rppd w=1u l=1u
xls19  tail   bs    els19  0  npn13G2 Nx=1
xrs19  els19  0     0          rppd w=1u l=1u
xls20  tail   bs    els20  0  npn13G2 Nx=1
xrs20  els20  0     0          rppd w=1u l=1u
xls21  tail   bs    els21  0  npn13G2 Nx=1
xrs21  els21  0     0          rppd w=1u l=1u
xls22  tail   bs    els22  0  npn13G2 Nx=1
xrs22  els22  0     0          rppd w=1u l=1u
xls23  tail   bs    els23  0  npn13G2 Nx=1
xrs23  els23  0     0          rppd w=1u l=1u
xls24  tail   bs    els24  0  npn13G2 Nx=1
xrs24  els24  0     0          rppd w=1u l=1u
xls25  tail   bs    els25  0  npn13G2 Nx=1
xrs25  els25  0     0          rppd w=1u l=1u
xls26  tail   bs    els26  0  npn13G2 Nx=1
xrs26  els26  0     0          rppd w=1u l=1u
xls27  tail   bs    els27  0  npn13G2 Nx=1
xrs27  els27  0     0          rppd w=1u l=1u
xls28  tail   bs    els28  0  npn13G2 Nx=1
xrs28  els28  0     0          rppd w=1u l=1u
xls29  tail   bs    els29  0  npn13G2 Nx=1
xrs29  els29  0     0          rppd w=1u l=1u
xls30  tail   bs    els30  0  npn13G2 Nx=1
xrs30  els30  0     0          rppd w=1u l=1u
xls31  tail   bs    els31  0  npn13G2 Nx=1
xrs31  els31  0     0          rppd w=1u l=1u
xls32  tail   bs    els32  0  npn13G2 Nx=1
xrs32  els32  0     0          rppd w=1u l=1u
xls33  tail   bs    els33  0  npn13G2 Nx=1
xrs33  els33  0     0          rppd w=1u l=1u
xls34  tail   bs    els34  0  npn13G2 Nx=1
xrs34  els34  0     0          rppd w=1u l=1u
xls35  tail   bs    els35  0  npn13G2 Nx=1
xrs35  els35  0     0          rppd w=1u l=1u
xls36  tail   bs    els36  0  npn13G2 Nx=1
xrs36  els36  0     0          rppd w=1u l=1u
xls37  tail   bs    els37  0  npn13G2 Nx=1
xrs37  els37  0     0          rppd w=1u l=1u
xls38  tail   bs    els38  0  npn13G2 Nx=1
xrs38  els38  0     0          rppd w=1u l=1u
xls39  tail   bs    els39  0  npn13G2 Nx=1
xrs39  els39  0     0          rppd w=1u l=1u
xls40  tail   bs    els40  0  npn13G2 Nx=1
xrs40  els40  0     0          rppd w=1u l=1u
xls41  tail   bs    els41  0  npn13G2 Nx=1
xrs41  els41  0     0          rppd w=1u l=1u
xls42  tail   bs    els42  0  npn13G2 Nx=1
xrs42  els42  0     0          rppd w=1u l=1u
xls43  tail   bs    els43  0  npn13G2 Nx=1
xrs43  els43  0     0          rppd w=1u l=1u
xls44  tail   bs    els44  0  npn13G2 Nx=1
xrs44  els44  0     0          rppd w=1u l=1u
xls45  tail   bs    els45  0  npn13G2 Nx=1
xrs45  els45  0     0          rppd w=1u l=1u
xls46  tail   bs    els46  0  npn13G2 Nx=1
xrs46  els46  0     0          rppd w=1u l=1u
xls47  tail   bs    els47  0  npn13G2 Nx=1
xrs47  els47  0     0          rppd w=1u l=1u
xls48  tail   bs    els48  0  npn13G2 Nx=1
xrs48  els48  0     0          rppd w=1u l=1u
xls49  tail   bs    els49  0  npn13G2 Nx=1
xrs49  els49  0     0          rppd w=1u l=1u
xls50  tail   bs    els50  0  npn13G2 Nx=1
xrs50  els50  0     0          rppd w=1u l=1u
xls51  tail   bs    els51  0  npn13G2 Nx=1
xrs51  els51  0     0          rppd w=1u l=1u
xls52  tail   bs    els52  0  npn13G2 Nx=1
xrs52  els52  0     0          rppd w=1u l=1u
xls53  tail   bs    els53  0  npn13G2 Nx=1
xrs53  els53  0     0          rppd w=1u l=1u
xls54  tail   bs    els54  0  npn13G2 Nx=1
xrs54  els54  0     0          rppd w=1u l=1u
xls55  tail   bs    els55  0  npn13G2 Nx=1
xrs55  els55  0     0          rppd w=1u l=1u
xls56  tail   bs    els56  0  npn13G2 Nx=1
xrs56  els56  0     0          rppd w=1u l=1u
xls57  tail   bs    els57  0  npn13G2 Nx=1
xrs57  els57  0     0          rppd w=1u l=1u
xls58  tail   bs    els58  0  npn13G2 Nx=1
xrs58  els58  0     0          rppd w=1u l=1u
xls59  tail   bs    els59  0  npn13G2 Nx=1
xrs59  els59  0     0          rppd w=1u l=1u
xls60  tail   bs    els60  0  npn13G2 Nx=1
xrs60  els60  0     0          rppd w=1u l=1u
xls61  tail   bs    els61  0  npn13G2 Nx=1
xrs61  els61  0     0          rppd w=1u l=1u
xls62  tail   bs    els62  0  npn13G2 Nx=1
xrs62  els62  0     0          rppd w=1u l=1u
xls63  tail   bs    els63  0  npn13G2 Nx=1
xrs63  els63  0     0          rppd w=1u l=1u
xls64  tail   bs    els64  0  npn13G2 Nx=1
xrs64  els64  0     0          rppd w=1u l=1u
xls65  tail   bs    els65  0  npn13G2 Nx=1
xrs65  els65  0     0          rppd w=1u l=1u
xls66  tail   bs    els66  0  npn13G2 Nx=1
xrs66  els66  0     0          rppd w=1u l=1u
xls67  tail   bs    els67  0  npn13G2 Nx=1
xrs67  els67  0     0          rppd w=1u l=1u
xls68  tail   bs    els68  0  npn13G2 Nx=1
xrs68  els68  0     0          rppd w=1u l=1u
xls69  tail   bs    els69  0  npn13G2 Nx=1
xrs69  els69  0     0          rppd w=1u l=1u
xls70  tail   bs    els70  0  npn13G2 Nx=1
xrs70  els70  0     0          rppd w=1u l=1u
xls71  tail   bs    els71  0  npn13G2 Nx=1
xrs71  els71  0     0          rppd w=1u l=1u

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------
vbt     bts    bt    dc 0 ac {vt}
ibt     0      bts   dc 0 ac {it}
vbs     bss    bs    dc 0 ac {vs}
ibs     0      bss   dc 0 ac {is}

.control
set noaskquit
alterparam vt=1
reset
ac dec 20 1meg 100g
let v1 = v(bts)
let i1 = i(vbt)
alterparam vt=0
alterparam it=1
reset
ac dec 20 1meg 100g
let t_bt = -1/(1 - 1/(2*(ac1.i1*v(bts) - ac1.v1*i(vbt)) + ac1.v1 + i(vbt)))
alterparam it=0
alterparam vs=1
reset
ac dec 20 1meg 100g
let v1 = v(bss)
let i1 = i(vbs)
alterparam vs=0
alterparam is=1
reset
ac dec 20 1meg 100g
let t_bs = -1/(1 - 1/(2*(ac3.i1*v(bss) - ac3.v1*i(vbs)) + ac3.v1 + i(vbs)))
let t_bt = ac2.t_bt
let mag_bt = vdb(t_bt)
let mag_bs = vdb(t_bs)
let ph_bt = 180/pi*cph(t_bt)
let ph_bs = 180/pi*cph(t_bs)
meas ac dc_gain_bt_db find mag_bt at=1meg
meas ac dc_gain_bs_db find mag_bs at=1meg
meas ac f_unity_bt when mag_bt=0 fall=1
meas ac f_unity_bs when mag_bs=0 fall=1
meas ac ph_unity_bt find ph_bt when mag_bt=0 fall=1
meas ac ph_unity_bs find ph_bs when mag_bs=0 fall=1
let pm_bt = 180 + ph_unity_bt
let pm_bs = 180 + ph_unity_bs
let phase_margin_deg = min(pm_bt, pm_bs)
echo phase_margin_bt_deg = $&pm_bt
echo phase_margin_bs_deg = $&pm_bs
let unity_bt_mhz = f_unity_bt/1e6
let unity_bs_mhz = f_unity_bs/1e6
echo unity_bt_mhz = $&unity_bt_mhz
echo unity_bs_mhz = $&unity_bs_mhz
echo phase_margin_deg = $&phase_margin_deg
.endc
.end
