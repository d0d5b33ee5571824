* ============================================================================
* lo2_buffer.spice  LO2 output stage behind two RC high-pass sections
* ============================================================================

.subckt lo2_buffer VCC VSS BS EN ENB INP INN OUTP OUTN

* ----------------------------------------------------------------------------
* Base reference
* ----------------------------------------------------------------------------
* divider, 40 uA, 2.68 V at tt
xrefon  reftop ENB    VCC     VCC  sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xreftop reftop ref    VSS     rppd w=0.5u l=19.9u
xrefbot ref    refbot VSS     rppd w=0.5u l=138.6u
xrefoff refbot EN     VSS     VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* The divider and BS no longer set the reference and the tail in
* power-down, so both are held at VCC.
xrefpd  ref    EN     VCC     VCC  sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ----------------------------------------------------------------------------
* High-pass sections
* ----------------------------------------------------------------------------
* 75 fF and 338 ohm each, 6.2 GHz, rppd of 25 um2
* The sections run at about the impedance of the LC load, so that they set
* its loaded Q together with the mixer's own rppd. At a higher impedance the
* output stage's input capacitance would divide the signal down instead.
xhp1p   INP    midp   cap_cmim w=7.02u l=7.02u
xhp1n   INN    midn   cap_cmim w=7.02u l=7.02u
xsh1p   midp   ref    VSS     rppd w=4.5u l=5.6u
xsh1n   midn   ref    VSS     rppd w=4.5u l=5.6u
xhp2p   midp   basep  cap_cmim w=7.02u l=7.02u
xhp2n   midn   basen  cap_cmim w=7.02u l=7.02u
xsh2p   basep  ref    VSS     rppd w=4.5u l=5.6u
xsh2n   basen  ref    VSS     rppd w=4.5u l=5.6u

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* Nx=2 for 2.5 mA, 1.25 mA per emitter at fT 320 GHz (npn13G2 table, tt 27 C, 1.25 mA)
xswp    OUTN   basep  emit    VSS  npn13G2 Nx=2 selft={hbt_selft}
xswn    OUTP   basen  emit    VSS  npn13G2 Nx=2 selft={hbt_selft}

* 264 ohm, takes 0.66 V off the tail's Vce
xdrop   emit   tail   VSS     rsil w=2u l=74u
xtail   tail   BS     degen   VSS  npn13G2 Nx=5 selft={hbt_selft}
xtailpd tail   EN     VCC     VCC  sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdegen  degen  VSS    VSS     rppd w=1u l=1u m=5

* 235 ohm, 590 mV on BS
xloadp  VCC    OUTP   VSS     rsil w=2u l=66.4u
xloadn  VCC    OUTN   VSS     rsil w=2u l=66.4u

.ends lo2_buffer
