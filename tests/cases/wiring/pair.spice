* ============================================================================
* pair.spice    Two wired nets joined by two resistors
* ============================================================================
.subckt pair P Q
Rw0 P P__a 100
Rw1 P__a P__b 100
Rw2 Q Q__a 100
R1 P__a Q__a 300
R2 P__b Q 400
.ends pair
