* ============================================================================
* nodes_x.spice    MOS device with three nodes
* ============================================================================
.subckt nodes A B VSS
X0 A B VSS sg13_lv_nmos w=5u l=0.13u
.ends nodes
