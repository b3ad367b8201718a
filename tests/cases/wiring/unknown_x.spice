* ============================================================================
* unknown_x.spice    Device of a model that extraction does not write
* ============================================================================
.subckt unknown A B VSS
X0 A B VSS VSS sg13_lv_nmosx w=5u l=0.13u
.ends unknown
