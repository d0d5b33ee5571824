* ============================================================================
* lo1_buffer.spice  LO1 output stage, 19.2 GHz
* ============================================================================

.subckt lo1_buffer VCC VSS BS INP INN OUTP OUTN

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* The bases take the divider's collector level directly. The conducting
* device then has up to 0.45 V forward on its collector junction at the swing
* peaks, which is short of saturation in this device.
* Nx=2 for 2.5 mA, 1.25 mA per emitter at fT 320 GHz (npn13G2 table, tt 27 C, 1.25 mA)
xswp    OUTN   INP    emit    VSS  npn13G2 Nx=2 selft={hbt_selft}
xswn    OUTP   INN    emit    VSS  npn13G2 Nx=2 selft={hbt_selft}

* 477 ohm, takes 1.19 V off the tail's Vce
xdrop   emit   tail   VSS     rsil w=2u l=135u
xtail   tail   BS     degen   VSS  npn13G2 Nx=5 selft={hbt_selft}
xdegen  degen  VSS    VSS     rppd w=1u l=1u m=5

* 235 ohm, 590 mV on BS
xloadp  VCC    OUTP   VSS     rsil w=2u l=66.4u
xloadn  VCC    OUTN   VSS     rsil w=2u l=66.4u

* ----------------------------------------------------------------------------
* Power-down returns
* ----------------------------------------------------------------------------
* BS is clamped to VSS in power-down, which leaves the emitters one
* junction below VCC on leakage alone. The bleeder ties them to VCC, so
* that 10 nA of tail collector leakage moves them by under 1 mV. While
* running, it carries part of the tail current.
xbleed  VCC    emit   VSS     rppd w=0.5u l=144u   $ 74 kohm, 15 uA running

.ends lo1_buffer
