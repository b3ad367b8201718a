* ============================================================================
* no_ends.spice    Subcircuit cut off before its .ends
* ============================================================================
.subckt cut A B
Rw0 A A__a 10
R1 A__a B 100
