bias_op  bias operating point, power-down level and wake-up
* ============================================================================
* bias_op.sp  bias operating point, power-down pin level and wake-up
* ============================================================================

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies, reference and enable
* ----------------------------------------------------------------------------
vcc     vcc    0     {vdd}
vtailt  tailt  0     1.0
vtails  tails  0     1.0
.include iref_source.inc
xiref   iref   iref_source
* enable from the level shifter, released at 10 ns with 100 ps edges
* through 1 kohm
ven     endrv  0     pulse(0 {vdd} 10n 100p 100p 1 2)
venb    enbdrv 0     pulse({vdd} 0 10n 100p 100p 1 2)
rdrv    endrv  en    1k
rdrvb   enbdrv enb   1k
cen     en     0     5f
cenb    enb    0     5f

* ----------------------------------------------------------------------------
* Bias with the line loads of the macro
* ----------------------------------------------------------------------------
* 36 units on BT (VCO core, mixer pairs), 72 on BS (every CML stage),
* 300 fF of wire each, sense pins tied at the far end
xbias   iref   bt    bt    bs    bs    en    enb   vcc   0   bias
cwbt    bt     0     300f
cwbs    bs     0     300f
xlt0   tailt  bt    elt0   0  npn13G2 Nx=1
xrt0   elt0   0     0          rppd w=1u l=1u
xlt1   tailt  bt    elt1   0  npn13G2 Nx=1
xrt1   elt1   0     0          rppd w=1u l=1u
xlt2   tailt  bt    elt2   0  npn13G2 Nx=1
xrt2   elt2   0     0          rppd w=1u l=1u
xlt3   tailt  bt    elt3   0  npn13G2 Nx=1
xrt3   elt3   0     0          rppd w=1u l=1u
xlt4   tailt  bt    elt4   0  npn13G2 Nx=1
xrt4   elt4   0     0          rppd w=1u l=1u
xlt5   tailt  bt    elt5   0  npn13G2 Nx=1
xrt5   elt5   0     0          rppd w=1u l=1u
xlt6   tailt  bt    elt6   0  npn13G2 Nx=1
xrt6   elt6   0     0          rppd w=1u l=1u
xlt7   tailt  bt    elt7   0  npn13G2 Nx=1
xrt7   elt7   0     0          rppd w=1u l=1u
xlt8   tailt  bt    elt8   0  npn13G2 Nx=1
xrt8   elt8   0     0          rppd w=1u l=1u
xlt9   tailt  bt    elt9   0  npn13G2 Nx=1
xrt9   elt9   0     0          rppd w=1u l=1u
xlt10  tailt  bt    elt10  0  npn13G2 Nx=1
xrt10  elt10  0     0          rppd w=1u l=1u
xlt11  tailt  bt    elt11  0  npn13G2 Nx=1
xrt11  elt11  0     0          rppd w=1u l=1u
xlt12  tailt  bt    elt12  0  npn13G2 Nx=1
xrt12  elt12  0     0          rppd w=1u l=1u
xlt13  tailt  bt    elt13  0  npn13G2 Nx=1
xrt13  elt13  0     0          rppd w=1u l=1u
xlt14  tailt  bt    elt14  0  npn13G2 Nx=1
xrt14  elt14  0     0          rppd w=1u l=1u
xlt15  tailt  bt    elt15  0  npn13G2 Nx=1
xrt15  elt15  0     0          rppd w=1u l=1u
xlt16  tailt  bt    elt16  0  npn13G2 Nx=1
xrt16  elt16  0     0          rppd w=1u l=1u
xlt17  tailt  bt    elt17  0  npn13G2 Nx=1
xrt17  elt17  0     0          rppd w=1u l=1u
xlt18  tailt  bt    elt18  0  npn13G2 Nx=1
xrt18  elt18  0     0          rppd w=1u l=1u
xlt19  tailt  bt    elt19  0  npn13G2 Nx=1
xrt19  elt19  0     0          rppd w=1u l=1u
xlt20  tailt  bt    elt20  0  npn13G2 Nx=1
xrt20  elt20  0     0          rppd w=1u l=1u
xlt21  tailt  bt    elt21  0  npn13G2 Nx=1
xrt21  elt21  0     0          rppd w=1u l=1u
xlt22  tailt  bt    elt22  0  npn13G2 Nx=1
xrt22  elt22  0     0          rppd w=1u l=1u
xlt23  tailt  bt    elt23  0  npn13G2 Nx=1
xrt23  elt23  0     0          rppd w=1u l=1u
xlt24  tailt  bt    elt24  0  npn13G2 Nx=1
xrt24  elt24  0     0          rppd w=1u l=1u
xlt25  tailt  bt    elt25  0  npn13G2 Nx=1
xrt25  elt25  0     0          rppd w=1u l=1u
xlt26  tailt  bt    elt26  0  npn13G2 Nx=1
xrt26  elt26  0     0          rppd w=1u l=1u
xlt27  tailt  bt    elt27  0  npn13G2 Nx=1
xrt27  elt27  0     0          rppd w=1u l=1u
xlt28  tailt  bt    elt28  0  npn13G2 Nx=1
xrt28  elt28  0     0          rppd w=1u l=1u
xlt29  tailt  bt    elt29  0  npn13G2 Nx=1
xrt29  elt29  0     0          rppd w=1u l=1u
xlt30  tailt  bt    elt30  0  npn13G2 Nx=1
xrt30  elt30  0     0          rppd w=1u l=1u
xlt31  tailt  bt    elt31  0  npn13G2 Nx=1
xrt31  elt31  0     0          rppd w=1u l=1u
xlt32  tailt  bt    elt32  0  npn13G2 Nx=1
xrt32  elt32  0     0          rppd w=1u l=1u
xlt33  tailt  bt    elt33  0  npn13G2 Nx=1
xrt33  elt33  0     0          rppd w=1u l=1u
xlt34  tailt  bt    elt34  0  npn13G2 Nx=1
xrt34  elt34  0     0          rppd w=1u l=1u
xlt35  tailt  bt    elt35  0  npn13G2 Nx=1
xrt35  elt35  0     0          rppd w=1u l=1u
xls0   tails  bs    els0   0  npn13G2 Nx=1
xrs0   els0   0     0          rppd w=1u l=1u
xls1   tails  bs    els1   0  npn13G2 Nx=1
xrs1   els1   0     0          rppd w=1u l=1u
xls2   tails  bs    els2   0  npn13G2 Nx=1
xrs2   els2   0     0          rppd w=1u l=1u
xls3   tails  bs    els3   0  npn13G2 Nx=1
xrs3   els3   0     0          rppd w=1u l=1u
xls4   tails  bs    els4   0  npn13G2 Nx=1
xrs4   els4   0     0          rppd w=1u l=1u
xls5   tails  bs    els5   0  npn13G2 Nx=1
xrs5   els5   0     0          rppd w=1u l=1u
xls6   tails  bs    els6   0  npn13G2 Nx=1
xrs6   els6   0     0          rppd w=1u l=1u
xls7   tails  bs    els7   0  npn13G2 Nx=1
xrs7   els7   0     0          rppd w=1u l=1u
xls8   tails  bs    els8   0  npn13G2 Nx=1
xrs8   els8   0     0          rppd w=1u l=1u
xls9   tails  bs    els9   0  npn13G2 Nx=1
xrs9   els9   0     0          rppd w=1u l=1u
xls10  tails  bs    els10  0  npn13G2 Nx=1
xrs10  els10  0     0          rppd w=1u l=1u
xls11  tails  bs    els11  0  npn13G2 Nx=1
xrs11  els11  0     0          rppd w=1u l=1u
xls12  tails  bs    els12  0  npn13G2 Nx=1
xrs12  els12  0     0          rppd w=1u l=1u
xls13  tails  bs    els13  0  npn13G2 Nx=1
xrs13  els13  0     0          rppd w=1u l=1u
xls14  tails  bs    els14  0  npn13G2 Nx=1
xrs14  els14  0     0          rppd w=1u l=1u
xls15  tails  bs    els15  0  npn13G2 Nx=1
xrs15  els15  0     0          rppd w=1u l=1u
xls16  tails  bs    els16  0  npn13G2 Nx=1
xrs16  els16  0     0          rppd w=1u l=1u
xls17  tails  bs    els17  0  npn13G2 Nx=1
xrs17  els17  0     0          rppd w=1u l=1u
xls18  tails  bs    els18  0  npn13G2 Nx=1
xrs18  els18  0     0          rppd w=1u l=1u
xls19  tails  bs    els19  0  npn13G2 Nx=1
xrs19  els19  0     0          rppd w=1u l=1u
xls20  tails  bs    els20  0  npn13G2 Nx=1
xrs20  els20  0     0          rppd w=1u l=1u
xls21  tails  bs    els21  0  npn13G2 Nx=1
xrs21  els21  0     0          rppd w=1u l=1u
xls22  tails  bs    els22  0  npn13G2 Nx=1
xrs22  els22  0     0          rppd w=1u l=1u
xls23  tails  bs    els23  0  npn13G2 Nx=1
xrs23  els23  0     0          rppd w=1u l=1u
xls24  tails  bs    els24  0  npn13G2 Nx=1
xrs24  els24  0     0          rppd w=1u l=1u
xls25  tails  bs    els25  0  npn13G2 Nx=1
xrs25  els25  0     0          rppd w=1u l=1u
xls26  tails  bs    els26  0  npn13G2 Nx=1
xrs26  els26  0     0          rppd w=1u l=1u
xls27  tails  bs    els27  0  npn13G2 Nx=1
xrs27  els27  0     0          rppd w=1u l=1u
xls28  tails  bs    els28  0  npn13G2 Nx=1
xrs28  els28  0     0          rppd w=1u l=1u
xls29  tails  bs    els29  0  npn13G2 Nx=1
xrs29  els29  0     0          rppd w=1u l=1u
xls30  tails  bs    els30  0  npn13G2 Nx=1
xrs30  els30  0     0          rppd w=1u l=1u
xls31  tails  bs    els31  0  npn13G2 Nx=1
xrs31  els31  0     0          rppd w=1u l=1u
xls32  tails  bs    els32  0  npn13G2 Nx=1
xrs32  els32  0     0          rppd w=1u l=1u
xls33  tails  bs    els33  0  npn13G2 Nx=1
xrs33  els33  0     0          rppd w=1u l=1u
xls34  tails  bs    els34  0  npn13G2 Nx=1
xrs34  els34  0     0          rppd w=1u l=1u
xls35  tails  bs    els35  0  npn13G2 Nx=1
xrs35  els35  0     0          rppd w=1u l=1u
xls36  tails  bs    els36  0  npn13G2 Nx=1
xrs36  els36  0     0          rppd w=1u l=1u
xls37  tails  bs    els37  0  npn13G2 Nx=1
xrs37  els37  0     0          rppd w=1u l=1u
xls38  tails  bs    els38  0  npn13G2 Nx=1
xrs38  els38  0     0          rppd w=1u l=1u
xls39  tails  bs    els39  0  npn13G2 Nx=1
xrs39  els39  0     0          rppd w=1u l=1u
xls40  tails  bs    els40  0  npn13G2 Nx=1
xrs40  els40  0     0          rppd w=1u l=1u
xls41  tails  bs    els41  0  npn13G2 Nx=1
xrs41  els41  0     0          rppd w=1u l=1u
xls42  tails  bs    els42  0  npn13G2 Nx=1
xrs42  els42  0     0          rppd w=1u l=1u
xls43  tails  bs    els43  0  npn13G2 Nx=1
xrs43  els43  0     0          rppd w=1u l=1u
xls44  tails  bs    els44  0  npn13G2 Nx=1
xrs44  els44  0     0          rppd w=1u l=1u
xls45  tails  bs    els45  0  npn13G2 Nx=1
xrs45  els45  0     0          rppd w=1u l=1u
xls46  tails  bs    els46  0  npn13G2 Nx=1
xrs46  els46  0     0          rppd w=1u l=1u
xls47  tails  bs    els47  0  npn13G2 Nx=1
xrs47  els47  0     0          rppd w=1u l=1u
xls48  tails  bs    els48  0  npn13G2 Nx=1
xrs48  els48  0     0          rppd w=1u l=1u
xls49  tails  bs    els49  0  npn13G2 Nx=1
xrs49  els49  0     0          rppd w=1u l=1u
xls50  tails  bs    els50  0  npn13G2 Nx=1
xrs50  els50  0     0          rppd w=1u l=1u
xls51  tails  bs    els51  0  npn13G2 Nx=1
xrs51  els51  0     0          rppd w=1u l=1u
xls52  tails  bs    els52  0  npn13G2 Nx=1
xrs52  els52  0     0          rppd w=1u l=1u
xls53  tails  bs    els53  0  npn13G2 Nx=1
xrs53  els53  0     0          rppd w=1u l=1u
xls54  tails  bs    els54  0  npn13G2 Nx=1
xrs54  els54  0     0          rppd w=1u l=1u
xls55  tails  bs    els55  0  npn13G2 Nx=1
xrs55  els55  0     0          rppd w=1u l=1u
xls56  tails  bs    els56  0  npn13G2 Nx=1
xrs56  els56  0     0          rppd w=1u l=1u
xls57  tails  bs    els57  0  npn13G2 Nx=1
xrs57  els57  0     0          rppd w=1u l=1u
xls58  tails  bs    els58  0  npn13G2 Nx=1
xrs58  els58  0     0          rppd w=1u l=1u
xls59  tails  bs    els59  0  npn13G2 Nx=1
xrs59  els59  0     0          rppd w=1u l=1u
xls60  tails  bs    els60  0  npn13G2 Nx=1
xrs60  els60  0     0          rppd w=1u l=1u
xls61  tails  bs    els61  0  npn13G2 Nx=1
xrs61  els61  0     0          rppd w=1u l=1u
xls62  tails  bs    els62  0  npn13G2 Nx=1
xrs62  els62  0     0          rppd w=1u l=1u
xls63  tails  bs    els63  0  npn13G2 Nx=1
xrs63  els63  0     0          rppd w=1u l=1u
xls64  tails  bs    els64  0  npn13G2 Nx=1
xrs64  els64  0     0          rppd w=1u l=1u
xls65  tails  bs    els65  0  npn13G2 Nx=1
xrs65  els65  0     0          rppd w=1u l=1u
xls66  tails  bs    els66  0  npn13G2 Nx=1
xrs66  els66  0     0          rppd w=1u l=1u
xls67  tails  bs    els67  0  npn13G2 Nx=1
xrs67  els67  0     0          rppd w=1u l=1u
xls68  tails  bs    els68  0  npn13G2 Nx=1
xrs68  els68  0     0          rppd w=1u l=1u
xls69  tails  bs    els69  0  npn13G2 Nx=1
xrs69  els69  0     0          rppd w=1u l=1u
xls70  tails  bs    els70  0  npn13G2 Nx=1
xrs70  els70  0     0          rppd w=1u l=1u
xls71  tails  bs    els71  0  npn13G2 Nx=1
xrs71  els71  0     0          rppd w=1u l=1u

.control
set noaskquit
save all @q.xbias.xq0.qnpn13g2[ic]
tran 10p 40n
let trelease = 10e-9
let tpd = 9.9e-9
let tend = 39.9e-9

* levels in power-down and when running
meas tran pin_pd_v find v(iref) at=tpd
meas tran pin_run_v find v(iref) at=tend
let pin_shift_v = pin_run_v - pin_pd_v
echo pin_shift_v = $&pin_shift_v
meas tran supply_pd_a find i(vcc) at=tpd
meas tran supply_run_a find i(vcc) at=tend
let supply_run_ma = -supply_run_a*1e3
echo supply_run_ma = $&supply_run_ma
meas tran bt_v find v(bt) at=tend
meas tran bs_v find v(bs) at=tend
meas tran nref_v find v(xbias.nref) at=tend

* reference current reaching Q0, and unit currents
meas tran iq0_a find @q.xbias.xq0.qnpn13g2[ic] at=tend
let iref_diode_ua = iq0_a*1e6
echo iref_diode_ua = $&iref_diode_ua
let unit_bt = -i(vtailt)/36
let unit_bs = -i(vtails)/72
meas tran unit_bt_a find unit_bt at=tend
meas tran unit_bs_a find unit_bs at=tend
let unit_bt_ma = unit_bt_a*1e3
let unit_bs_ma = unit_bs_a*1e3
echo unit_bt_ma = $&unit_bt_ma
echo unit_bs_ma = $&unit_bs_ma

* collector-emitter voltages when running
let vce_q0 = v(xbias.nc0) - v(xbias.e0)
let vce_q1 = v(xbias.nc1) - v(bt)
let vce_qr = v(xbias.nmir) - v(xbias.er)
let vce_qbs = v(xbias.ncbs) - v(xbias.ebs)
let vce_qbh = v(xbias.ncbh) - v(bs)
meas tran vce_q0_v find vce_q0 at=tend
meas tran vce_q1_v find vce_q1 at=tend
meas tran vce_qr_v find vce_qr at=tend
meas tran vce_qbs_v find vce_qbs at=tend
meas tran vce_qbh_v find vce_qbh at=tend
let vce_max_v = max(vce_q0_v, max(vce_q1_v, max(vce_qr_v, max(vce_qbs_v, vce_qbh_v))))
echo vce_max_v = $&vce_max_v
let vbc_q1 = v(xbias.nref) - v(xbias.nc1)
let vbc_qbh = v(xbias.nbs) - v(xbias.ncbh)
meas tran vbc_q1_v find vbc_q1 at=tend
meas tran vbc_qbh_v find vbc_qbh at=tend

* wake-up, last exit from a 1 % band about the final level
let err_pin = abs(v(iref)/pin_run_v - 1)
let err_bt = abs(v(bt)/bt_v - 1)
let err_bs = abs(v(bs)/bs_v - 1)
meas tran t_pin when err_pin=0.01 fall=last
meas tran t_bt when err_bt=0.01 fall=last
meas tran t_bs when err_bs=0.01 fall=last
let wake_pin_ns = (t_pin - trelease)*1e9
let settle_bt_ns = (t_bt - trelease)*1e9
let settle_bs_ns = (t_bs - trelease)*1e9
echo wake_pin_ns = $&wake_pin_ns
echo settle_bt_ns = $&settle_bt_ns
echo settle_bs_ns = $&settle_bs_ns
.endc
.end
