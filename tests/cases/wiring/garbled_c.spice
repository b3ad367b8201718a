* ============================================================================
* garbled_c.spice    Wiring capacitor with a garbled value
* ============================================================================
.subckt garbled A B
Rw0 A A__a 10
Cw0 A__a B 2.5ff
.ends garbled
