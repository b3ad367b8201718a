* ============================================================================
* short_c.spice    Wiring capacitor without its value
* ============================================================================
.subckt short A B
Rw0 A A__a 10
Cw0 A__a B
.ends short
