powerdown  whole macro in power-down with the clock running
* ============================================================================
* powerdown.sp  supply current of the macro in power-down
* ============================================================================
* PD stays high, CLK runs at 100 MHz, IREF is applied from its own supply
* and VTUNE sits at 1.2 V. The band lines start low and charge toward
* their rails for some 50 ns (LOAD_UP and its neighbours in the upper band
* at ss, 3.6 V), so the current is averaged over the last 10 ns of a 60 ns
* run, once they have settled, and is the standing power-down current.
* The sequencer runs here as RTL in co-simulation, which draws nothing, so
* the figure is the macro's less the sequencer's gates, and is printed
* under its own name rather than as the row's i_total_ua.

.include iref_source.inc
.include ../circuits/atrium_lo.spice
.param band=1 vddl=1.2

* No HBT carries current here, and the kit's self-heating network stalls
* the operating point at zero current (ff, 85 C), so it is switched off.
.param hbt_selft=0

vcc_source   vcc    0      {vdd}
vddl_source  vddl   0      {vddl}
xiref        iref   iref_source
vtune_source vtsrc  0      1.2
rtune        vtsrc  vtune  1k
vcoarse0     coarse0 0     0
vcoarse1     coarse1 0     {vddl}
vclk         clk    0      pulse(0 {vddl} 2n 100p 100p 4.9n 10n)
vrst         rst_n  0      {vddl}
vpd          pd     0      {vddl}
vband        band   0      {vddl*band}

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

.tran 10p 60n
.control
run
meas tran icc_avg avg i(vcc_source) from=50n to=60n
meas tran iddl_avg avg i(vddl_source) from=50n to=60n
meas tran iref_pin_v avg v(iref) from=50n to=60n
let i_vcc_ua = -icc_avg*1e6
let i_vddl_ua = -iddl_avg*1e6
let i_without_sequencer_ua = i_vcc_ua + i_vddl_ua
echo i_vcc_ua = $&i_vcc_ua
echo i_vddl_ua = $&i_vddl_ua
echo i_without_sequencer_ua = $&i_without_sequencer_ua
.endc
.end
