* ============================================================================
* level_shifter.spice  VDDL logic to VCC levels, true and complement
* ============================================================================

.subckt level_shifter IN OUT OUTB VDDL VCC VSS

* ----------------------------------------------------------------------------
* Input inverter on VDDL
* ----------------------------------------------------------------------------
xpi     inb   IN    VDDL  VDDL  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
xni     inb   IN    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Pull-downs see only 1.2 V of gate drive (42 uA/um at ss, hv NMOS table),
* so they are 8 times the width of the long, weak PMOS loads.
xn1     xb    IN    VSS   VSS   sg13_hv_nmos w=4u   l=0.45u ng=2 as=0.6p  ad=0.6p  ps=5.2u pd=5.2u
xn2     xt    inb   VSS   VSS   sg13_hv_nmos w=4u   l=0.45u ng=2 as=0.6p  ad=0.6p  ps=5.2u pd=5.2u
xp1     xb    xt    VCC   VCC   sg13_hv_pmos w=0.5u l=0.8u  ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xp2     xt    xb    VCC   VCC   sg13_hv_pmos w=0.5u l=0.8u  ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ----------------------------------------------------------------------------
* Output drivers on VCC
* ----------------------------------------------------------------------------
* each drives up to 200 fF of switch gates and wire
xpo     OUT   xb    VCC   VCC   sg13_hv_pmos w=4u   l=0.45u ng=2 as=0.6p  ad=0.6p  ps=5.2u pd=5.2u
xno     OUT   xb    VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
xpob    OUTB  xt    VCC   VCC   sg13_hv_pmos w=4u   l=0.45u ng=2 as=0.6p  ad=0.6p  ps=5.2u pd=5.2u
xnob    OUTB  xt    VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u

.ends level_shifter
