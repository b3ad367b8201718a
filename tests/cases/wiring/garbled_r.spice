* ============================================================================
* garbled_r.spice    Wiring resistor with a garbled value
* ============================================================================
.subckt garbled A B
Rw0 A A__a 10
Rw1 A__a A__b 1.2.3
R1 A__b B 100
.ends garbled
