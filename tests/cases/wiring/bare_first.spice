* ============================================================================
* bare_first.spice    Bare net name before its pieces, one net without it
* ============================================================================
.subckt order A B
Rw0 d1 d1__a_2 10
Rw1 d1__a_2 d1__a_1 10
Rw2 x2__a_2 x2__a_1 10
R0 A d1__a_1 100
R1 x2__a_1 B 100
.ends order
