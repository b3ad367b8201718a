* ============================================================================
* unknown_model.spice    Runner case with a device of no kit model
* ============================================================================
*
* The 6 dB pad of tests/cases/lna_attenuator.spice with its input arm drawn
* as a transistor of a model that the kit does not have.

.subckt lna IN OUT EN VDD VSS
XM1    IN   VSS  VSS  VSS  sg13_no_such_nmos  w=1u  l=0.13u
Rser   IN   OUT  37.5
Rout   OUT  VSS  150
Rload  VDD  VSS  144
.ends lna
