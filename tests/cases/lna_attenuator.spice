* ============================================================================
* lna_attenuator.spice    Resistive 6 dB pad standing in for the LNA
* ============================================================================
*
* A matched pi pad for 50 ohm with a voltage ratio of 2 has shunt arms of
* 50 (2 + 1) / (2 - 1) = 150 ohm and a series arm of 50 (4 - 1) / 4 = 37.5
* ohm, so S11 = S22 = 0 and S21 = S12 = 0.5. Rload draws 1.2 V / 144 ohm,
* which is 10 mW from VDD. EN is left open, as a logic input draws nothing.

.subckt lna IN OUT EN VDD VSS

* ----------------------------------------------------------------------------
* Pi pad
* ----------------------------------------------------------------------------
Rin    IN   VSS  150
Rser   IN   OUT  37.5
Rout   OUT  VSS  150

* ----------------------------------------------------------------------------
* Known supply load
* ----------------------------------------------------------------------------
Rload  VDD  VSS  144

.ends lna
