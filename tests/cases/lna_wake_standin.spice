* ============================================================================
* lna_wake_standin.spice    Known supply load, input decay and wake envelope
* ============================================================================
*
* Rload draws 1.2 V / 1.2 Mohm, which is 1.2 uW from VDD whatever EN does.
* The B sources take their current from VSS, which the bench does not count.
*
* IN returns through Rin = 450 ohm to a level of 1.1 V with EN low and
* 0.6 V with EN high. Behind the bench's 100 pF block and 50 ohm source the
* block's charge decays after the edge with tau = 100 pF (450 + 50) ohm =
* 50 ns. The replica Rrep, Crep follows the same decay, so that OUT carries
* only the tone that reaches IN, gated by the envelope.
*
* The envelope is 1 - exp(-(t - te) / 40 ns) from Renv and Cenv, so the
* tone comes within 1 dB of its final amplitude 40 ns ln(1 / (1 - 10^(-1/20)))
* = 40 ns * 2.21875 = 88.75 ns after the EN edge.

.subckt lna IN OUT EN VDD VSS

* ----------------------------------------------------------------------------
* Known supply load
* ----------------------------------------------------------------------------
Rload  VDD  VSS  1.2Meg

* ----------------------------------------------------------------------------
* Input level that EN moves
* ----------------------------------------------------------------------------
Blevel level VSS  V = 1.1 - 0.5 * V(EN, VSS) / 1.2
Rin    IN    level  450

* ----------------------------------------------------------------------------
* Replica of the input decay
* ----------------------------------------------------------------------------
Rrep   level held   500
Crep   held  VSS    100p
Bdc    dc    VSS    V = 0.1 * V(level, VSS) + 0.9 * V(held, VSS)

* ----------------------------------------------------------------------------
* Wake envelope
* ----------------------------------------------------------------------------
Bstep  step  VSS    V = V(EN, VSS) / 1.2
Renv   step  gate   1k
Cenv   gate  VSS    40p

* ----------------------------------------------------------------------------
* Output tone into the bench's 50 ohm load
* ----------------------------------------------------------------------------
Bout   drive VSS    V = 20 * (V(IN, VSS) - V(dc, VSS)) * V(gate, VSS)
Rout   drive OUT    50

.ends lna
