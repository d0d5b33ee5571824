* ============================================================================
* sequencer_cosim.spice  sequencer RTL under Icarus, with kit output buffers
* ============================================================================
* The RTL runs in ngspice's d_cosim; build/rtl/sequencer_cosim.vvp comes from
* `make rtl`. Vector bits are listed most significant first. The bridges'
* edges match the kit cells' output slew, and the kit's buffer cells drive
* the level shifters as transistors.

.subckt sequencer_cosim CLK RST_N PD BAND EN_L D3EN_L MDB_L LUP_L READY VDDL VSS

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
.model seq_rtl  d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=20p
* One threshold at half of VDDL: with two, every edge passes through x and
* Icarus counts 0 to x and x to 1 as two clock edges at fine analog steps.
.model seq_in   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p)
.model seq_out  dac_bridge(out_low=0 out_high=1.2 t_rise=60p t_fall=50p)
abits   [BAND PD RST_N CLK] [dband dpd drst dclk] seq_in
artl    [dband dpd drst dclk] [dready dload dmix ddiv3 den] seq_rtl
alevels [dready dload dmix ddiv3 den] [bready bload bmix bdiv3 ben] seq_out

* ----------------------------------------------------------------------------
* Kit buffers
* ----------------------------------------------------------------------------
xbuf_en    EN_L    ben    VDDL VSS sg13g2_buf_2
xbuf_div3  D3EN_L  bdiv3  VDDL VSS sg13g2_buf_1
xbuf_mix   MDB_L   bmix   VDDL VSS sg13g2_buf_1
xbuf_load  LUP_L   bload  VDDL VSS sg13g2_buf_1
xbuf_ready READY   bready VDDL VSS sg13g2_buf_1

.ends sequencer_cosim
