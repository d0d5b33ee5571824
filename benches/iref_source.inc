* ============================================================================
* iref_source.inc  bench reference current with 2.3 V of compliance
* ============================================================================
* 100 uA into the pin from its own supply, apart from VCC. The clamp diode
* takes the current once the pin passes 2.1 V and all of it at 2.3 V, as a
* real source runs out of headroom. Its temperature is held at 27 C, since
* the source sits on the bench rather than on the die.

.subckt iref_source PIN
isource  0     PIN    100u
vlimit   limit 0      2.0
dlimit   PIN   limit  compliance temp=27
cpin     PIN   0      0.5p
.model compliance d(is=1n n=1)
.ends iref_source
