mixer_load  loaded Q and centre frequency of the mixer LC load in each band
* ============================================================================
* mixer_load.sp  loaded Q and centre of the mixer LC load
* ============================================================================
* Two mixers, one set for each band, each loaded by its own lo2_buffer and
* the wire between them. A differential AC current into the mixer output
* gives the load impedance. The quad bases sit at the DIV2 output level
* behind the DIV2 load resistance, and the transconductor inputs behind the
* DIV3 filter resistance.

.include iref_source.inc

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
vcc_source  vcc    0     {vdd}
xiref       iref   iref_source
ven         en     0     {vdd}
venb        enb    0     0
vhigh       high   0     {vdd}
vlow        low    0     0
xbias       iref   bt    bt    bs    bs    en    enb   vcc   0   bias

* DIV2 output level, 0.21 V under VCC through 211 ohm
vlo         lo_s   0     {vdd-0.21}
* DIV3 filter output, at VCC while DIV3 is off
vgm         gm_s   0     {vdd}

* ----------------------------------------------------------------------------
* Lower band: MDB and LUP low
* ----------------------------------------------------------------------------
rlop_lower  lo_s   lop_lower  211
rlon_lower  lo_s   lon_lower  211
rgmp_lower  gm_s   gmp_lower  654
rgmn_lower  gm_s   gmn_lower  654
xmix_lower  vcc 0 bt en enb low high low high lop_lower lon_lower
+ gmp_lower gmn_lower outp_lower outn_lower mixer
xw_p_lower  outp_lower  0  cparasitic c=7.5f
xw_n_lower  outn_lower  0  cparasitic c=7.5f
xbuf_lower  vcc 0 bs en enb outp_lower outn_lower pinp_lower pinn_lower lo2_buffer
xw_pinp_lower  pinp_lower  0  cparasitic c=15f
xw_pinn_lower  pinn_lower  0  cparasitic c=15f
cpinp_lower pinp_lower  0  50f
cpinn_lower pinn_lower  0  50f
iinp_lower  0  outp_lower  dc 0 ac 1
iinn_lower  0  outn_lower  dc 0 ac 1 180

* ----------------------------------------------------------------------------
* Upper band: MDB and LUP high
* ----------------------------------------------------------------------------
rlop_upper  lo_s   lop_upper  211
rlon_upper  lo_s   lon_upper  211
rgmp_upper  gm_s   gmp_upper  654
rgmn_upper  gm_s   gmn_upper  654
xmix_upper  vcc 0 bt en enb high low high low lop_upper lon_upper
+ gmp_upper gmn_upper outp_upper outn_upper mixer
xw_p_upper  outp_upper  0  cparasitic c=7.5f
xw_n_upper  outn_upper  0  cparasitic c=7.5f
xbuf_upper  vcc 0 bs en enb outp_upper outn_upper pinp_upper pinn_upper lo2_buffer
xw_pinp_upper  pinp_upper  0  cparasitic c=15f
xw_pinn_upper  pinn_upper  0  cparasitic c=15f
cpinp_upper pinp_upper  0  50f
cpinn_upper pinn_upper  0  50f
iinp_upper  0  outp_upper  dc 0 ac 1
iinn_upper  0  outn_upper  dc 0 ac 1 180

* ----------------------------------------------------------------------------
* Impedance sweep
* ----------------------------------------------------------------------------
.ac lin 2701 3g 30g
.control
run
let z_lower = v(outp_lower) - v(outn_lower)
let z_upper = v(outp_upper) - v(outn_upper)

* centre at zero phase, Q from the -3 dB width
foreach setting lower upper
  meas ac z_peak max vm(z_$setting)
  let z_edge = z_peak / sqrt(2)
  meas ac f_centre when vp(z_$setting)=0 cross=1
  meas ac f_low when vm(z_$setting)=$&z_edge rise=1
  meas ac f_high when vm(z_$setting)=$&z_edge fall=1
  let f_centre_ghz = f_centre / 1e9
  let q_loaded = f_centre / (f_high - f_low)
  let r_peak = z_peak / 2
  echo f_centre_{$setting}_ghz = $&f_centre_ghz
  echo q_{$setting} = $&q_loaded
  echo r_{$setting}_ohm = $&r_peak
end
.endc
.end
