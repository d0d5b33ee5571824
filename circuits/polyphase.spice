* ============================================================================
* polyphase.spice  one-stage RC polyphase filter, 9.6 GHz
* ============================================================================

.subckt polyphase VSS IP IN QP QN OIP OIN OQP OQN

* Each output takes its own input through R and the input a quarter
* period behind through C. At the pole, 9.6 GHz, the reversed sequence,
* which carries the inputs' phase and amplitude error, is nulled and the
* wanted one doubled before the load. The null needs only R*C, so the
* loads on either side leave it in place.

* ----------------------------------------------------------------------------
* Through resistors
* ----------------------------------------------------------------------------
* 600 ohm gives the quads the most drive: a lower R loads DIV2 more, a
* higher one loses more to the quad bases. 36 um2 of rppd holds each
* resistor's mismatch near 0.3%.
xrip     IP       OIP      VSS      rppd w=4u l=9u              $ 600 ohm
xrqp     QP       OQP      VSS      rppd w=4u l=9u
xrin     IN       OIN      VSS      rppd w=4u l=9u
xrqn     QN       OQN      VSS      rppd w=4u l=9u

* ----------------------------------------------------------------------------
* Cross capacitors, each from the input a quarter period behind
* ----------------------------------------------------------------------------
xcip     QP       OIP      cap_cmim w=4.24u l=4.24u            $ 27.6 fF
xcqp     IN       OQP      cap_cmim w=4.24u l=4.24u
xcin     QN       OIN      cap_cmim w=4.24u l=4.24u
xcqn     IP       OQN      cap_cmim w=4.24u l=4.24u

.ends polyphase
