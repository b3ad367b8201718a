* ============================================================================
* broken_element.spice    Runner case with a resistor that lacks a node
* ============================================================================
*
* The 6 dB pad of tests/cases/lna_attenuator.spice with its series arm cut
* short to one node and a value.

.subckt lna IN OUT EN VDD VSS
Rin    IN   VSS  150
Rser   IN   37.5
Rout   OUT  VSS  150
Rload  VDD  VSS  144
.ends lna
