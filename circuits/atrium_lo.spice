* ============================================================================
* atrium_lo.spice  ATRIUM-LO top level and divider-mixer chain
* ============================================================================
* Wire loads are estimates at 0.15 fF/um (cparasitic, which follows the
* kit's parasitic corner) and are dropped for a block once it is drawn.

.include sequencer_cosim.spice

* ----------------------------------------------------------------------------
* Divider and mixer chain, VCO buffer output to LO pins
* ----------------------------------------------------------------------------
.subckt lo_chain CKP CKN BS BT EN ENB D3EN D3ENB MDB MDBB LUP LUPB
+ LO1_IP LO1_IN LO1_QP LO1_QN LO2_IP LO2_IN LO2_QP LO2_QN VCC VSS

* vco_buffer to div1, 60 um
xw_ckp   CKP    VSS  cparasitic c=9f
xw_ckn   CKN    VSS  cparasitic c=9f
xdiv1    VCC VSS BS CKP CKN d1ip d1in d1qp d1qn div1

* div1 to div2 and lo1_buffer, 100 um; Q carries div2's input dummy
xw_d1ip  d1ip   VSS  cparasitic c=15f
xw_d1in  d1in   VSS  cparasitic c=15f
xw_d1qp  d1qp   VSS  cparasitic c=15f
xw_d1qn  d1qn   VSS  cparasitic c=15f
xdiv2    VCC VSS BS d1ip d1in d2ip d2in d2qp d2qn div2
xdiv2d   VCC VSS BS d1qp d1qn div2_dummy
xlo1i    VCC VSS BS d1ip d1in LO1_IP LO1_IN lo1_buffer
xlo1q    VCC VSS BS d1qp d1qn LO1_QP LO1_QN lo1_buffer

* div2 to the polyphase filter at the mixers, 150 um, and to div3 or its
* dummy, 80 um
xw_d2ip  d2ip   VSS  cparasitic c=34.5f
xw_d2in  d2in   VSS  cparasitic c=34.5f
xw_d2qp  d2qp   VSS  cparasitic c=34.5f
xw_d2qn  d2qn   VSS  cparasitic c=34.5f
xdiv3    VCC VSS BS EN D3EN D3ENB d2ip d2in d3p d3n div3
xdiv3d   VCC VSS BS EN D3EN D3ENB d2qp d2qn div3_dummy

* polyphase filter beside the mixers, 20 um to the quads
* DIV3 stays on DIV2's own outputs, where the swing is larger and the
* 4.8 GHz phase does not bear on the quadrature.
xppf     VSS d2ip d2in d2qp d2qn lip lin lqp lqn polyphase
xw_lip   lip    VSS  cparasitic c=3f
xw_lin   lin    VSS  cparasitic c=3f
xw_lqp   lqp    VSS  cparasitic c=3f
xw_lqn   lqn    VSS  cparasitic c=3f

* div3 to mixers, 150 um
xw_d3p   d3p    VSS  cparasitic c=22.5f
xw_d3n   d3n    VSS  cparasitic c=22.5f
xmixi    VCC VSS BT EN ENB MDB MDBB LUP LUPB lip lin d3p d3n mip min mixer
xmixq    VCC VSS BT EN ENB MDB MDBB LUP LUPB lqp lqn d3p d3n mqp mqn mixer

* mixer to lo2_buffer, 50 um
xw_mip   mip    VSS  cparasitic c=7.5f
xw_min   min    VSS  cparasitic c=7.5f
xw_mqp   mqp    VSS  cparasitic c=7.5f
xw_mqn   mqn    VSS  cparasitic c=7.5f
xlo2i    VCC VSS BS EN ENB mip min LO2_IP LO2_IN lo2_buffer
xlo2q    VCC VSS BS EN ENB mqp mqn LO2_QP LO2_QN lo2_buffer

* buffers to pins, 100 um
xw_lo1ip LO1_IP VSS  cparasitic c=15f
xw_lo1in LO1_IN VSS  cparasitic c=15f
xw_lo1qp LO1_QP VSS  cparasitic c=15f
xw_lo1qn LO1_QN VSS  cparasitic c=15f
xw_lo2ip LO2_IP VSS  cparasitic c=15f
xw_lo2in LO2_IN VSS  cparasitic c=15f
xw_lo2qp LO2_QP VSS  cparasitic c=15f
xw_lo2qn LO2_QN VSS  cparasitic c=15f

.ends lo_chain

* ----------------------------------------------------------------------------
* ATRIUM-LO macro
* ----------------------------------------------------------------------------
.subckt atrium_lo VCC VDDL VSS IREF VTUNE COARSE0 COARSE1 CLK RST_N PD BAND READY
+ LO1_IP LO1_IN LO1_QP LO1_QN LO2_IP LO2_IN LO2_QP LO2_QN

* sequencer and level shifters
xseq     CLK RST_N PD BAND en_l d3en_l mdb_l lup_l READY VDDL VSS sequencer_cosim
xls_en   en_l   en   enb   VDDL VCC VSS level_shifter
xls_d3   d3en_l d3en d3enb VDDL VCC VSS level_shifter
xls_mdb  mdb_l  mdb  mdbb  VDDL VCC VSS level_shifter
xls_lup  lup_l  lup  lupb  VDDL VCC VSS level_shifter

* bias lines, sensed where they end
xbias    IREF bt bt bs bs en enb VCC VSS bias

* VCO
xcore    VCC VSS bt enb tp tn vco_core
xtank    VSS VDDL en VTUNE COARSE0 COARSE1 tp tn vco_tank
xvbuf    VCC VSS bs tp tn vcop vcon vco_buffer

* dividers, mixers and buffers
xchain   vcop vcon bs bt en enb d3en d3enb mdb mdbb lup lupb
+ LO1_IP LO1_IN LO1_QP LO1_QN LO2_IP LO2_IN LO2_QP LO2_QN VCC VSS lo_chain

* supply decoupling, 20 pF of cap_cmim
xdec1    VCC VSS cap_cmim w=58u l=58u
xdec2    VCC VSS cap_cmim w=58u l=58u
xdec3    VCC VSS cap_cmim w=58u l=58u
xdec4    VCC VSS cap_cmim w=58u l=58u

.ends atrium_lo
