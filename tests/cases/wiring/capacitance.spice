* ============================================================================
* capacitance.spice    Wiring capacitors around one drain net
* ============================================================================
.subckt load IN OUT VDD VSS
Rw0 d1 d1__a_1 10
Rw1 OUT OUT__a_1 20
Cw0 d1 d1__a_1 1e-15
Cw1 d1__a_1 VSS 2.5f
Cw2 VDD__a_2 d1__a_1 0.25f
Cw3 IN OUT__a_1 4e-15
cw4 OUT d1 1.5e-16
C1 d1 VSS 1p
X0 d1__a_1 OUT cap_cmim l=10u w=10u
X1 d1 IN VSS VSS sg13_lv_nmos w=5u l=0.13u pre_layout=0
.ends load
