* ============================================================================
* lo2_buffer.spice  LO2 output stage with capacitive emitter degeneration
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
* High-pass section
* ----------------------------------------------------------------------------
* 75 fF and 338 ohm, 6.2 GHz, rppd of 25 um2
* One section only, with the bases on its shunt node. A second section
* would divide against the pair's input capacitance and halve the drive,
* so its share of the image rejection is taken by the emitter capacitor.
xhpp    INP    basep  cap_cmim w=7.02u l=7.02u
xhpn    INN    basen  cap_cmim w=7.02u l=7.02u
xshp    basep  ref    VSS     rppd w=4.5u l=5.6u
xshn    basen  ref    VSS     rppd w=4.5u l=5.6u

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* two Nx=1 instances a side for 2.5 mA, 1.25 mA per emitter at fT 320 GHz
* (npn13G2 table, tt 27 C, 1.25 mA). The kit gives each instance its own
* 10% area sigma whatever its Nx, and one Nx=2 device a side set 0.36
* degree of LO2 quadrature per sigma in the upper band at tt (spectrum
* bench, one instance at a time), so the pair is two instances a side.
xswp1   OUTN   basep  emitp   VSS  npn13G2 Nx=1 selft={hbt_selft}
xswp2   OUTN   basep  emitp   VSS  npn13G2 Nx=1 selft={hbt_selft}
xswn1   OUTP   basen  emitn   VSS  npn13G2 Nx=1 selft={hbt_selft}
xswn2   OUTP   basen  emitn   VSS  npn13G2 Nx=1 selft={hbt_selft}

* 552 ohm each, takes 0.69 V off the tail's Vce
xdropp  emitp  tail   VSS     rsil w=2u l=156u
xdropn  emitn  tail   VSS     rsil w=2u l=156u

* 150 fF between the emitters
* The degeneration falls away with frequency, so the pair rejects the
* 4.8 GHz image while 14.4 GHz sees most of its gm. Its corner rises with
* gm when cold, where the image needs it most. A larger capacitor adds
* slow-corner swing but lets the ff image through, because the pair limits
* there and the 24 GHz tone at its input mixes down onto 4.8 GHz.
xdegcap emitp  emitn  cap_cmim w=10u l=10u

* tail, five unit instances, each with its own degeneration (0.20 degree
* per sigma as one Nx=5 device)
xtail1  tail   BS     degen1  VSS  npn13G2 Nx=1 selft={hbt_selft}
xtail2  tail   BS     degen2  VSS  npn13G2 Nx=1 selft={hbt_selft}
xtail3  tail   BS     degen3  VSS  npn13G2 Nx=1 selft={hbt_selft}
xtail4  tail   BS     degen4  VSS  npn13G2 Nx=1 selft={hbt_selft}
xtail5  tail   BS     degen5  VSS  npn13G2 Nx=1 selft={hbt_selft}
xdegen1 degen1 VSS    VSS     rppd w=1u l=1u
xdegen2 degen2 VSS    VSS     rppd w=1u l=1u
xdegen3 degen3 VSS    VSS     rppd w=1u l=1u
xdegen4 degen4 VSS    VSS     rppd w=1u l=1u
xdegen5 degen5 VSS    VSS     rppd w=1u l=1u
xtailpd tail   EN     VCC     VCC  sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* 235 ohm, 590 mV on BS
xloadp  VCC    OUTP   VSS     rsil w=2u l=66.4u
xloadn  VCC    OUTN   VSS     rsil w=2u l=66.4u

.ends lo2_buffer
