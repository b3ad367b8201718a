* ============================================================================
* other_line.spice    Source line inside an extracted subcircuit
* ============================================================================
.subckt other A B
Rw0 A A__a 10
V1 A__a B 0
.ends other
