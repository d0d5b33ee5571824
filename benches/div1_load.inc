* ============================================================================
* div1_load.inc  DIV1 as the VCO buffer's load, with its own loads
* ============================================================================

.subckt div1_load VCC VSS BS CKP CKN

* clock wires, 60 um
cwckp    CKP      VSS      9f
cwckn    CKN      VSS      9f

xdiv1    VCC      VSS      BS       CKP   CKN      d1ip     d1in     d1qp  d1qn  div1

* output wires, 100 um
cwip     d1ip     VSS      15f
cwin     d1in     VSS      15f
cwqp     d1qp     VSS      15f
cwqn     d1qn     VSS      15f

* DIV2's input on both sides, and the LO1 buffers with their pins
xdiv2i   VCC      VSS      BS       d1ip  d1in     div2_dummy
xdiv2q   VCC      VSS      BS       d1qp  d1qn     div2_dummy
xlo1i    VCC      VSS      BS       d1ip  d1in     lo1ip    lo1in    lo1_buffer
xlo1q    VCC      VSS      BS       d1qp  d1qn     lo1qp    lo1qn    lo1_buffer
cl1      lo1ip    VSS      65f
cl2      lo1in    VSS      65f
cl3      lo1qp    VSS      65f
cl4      lo1qn    VSS      65f

.ends div1_load
