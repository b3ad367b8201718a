* ============================================================================
* layout_probe.spice    Netlist of the layout probe cell
* ============================================================================

.subckt layout_probe IN OUT TOP NB VDD VSS

* ----------------------------------------------------------------------------
* Inverter
* ----------------------------------------------------------------------------
XMN  OUT  IN   VSS  VSS  sg13_lv_nmos  w=2u   l=0.13u  ng=2  m=1
XMP  OUT  IN   VDD  VDD  sg13_lv_pmos  w=3u   l=0.13u  ng=3  m=1

* ----------------------------------------------------------------------------
* Mirror row with the reference between the halves of the device it sets
* ----------------------------------------------------------------------------
XMA  OUT  IN   VSS  VSS  sg13_lv_nmos  w=4u   l=0.13u  ng=4  m=1
XMD  NB   NB   VSS  VSS  sg13_lv_nmos  w=2u   l=0.13u  ng=2  m=1
XME  OUT  NB   VSS  VSS  sg13_lv_nmos  w=0.5u l=0.13u  ng=1  m=1

* ----------------------------------------------------------------------------
* Feedback resistor and top-plate capacitor
* ----------------------------------------------------------------------------
XR1  IN   OUT  VSS  rppd      w=0.5u  l=2u   b=0  m=1
XC1  TOP  OUT       cap_cmim  w=10u   l=10u  m=1

.ends layout_probe
