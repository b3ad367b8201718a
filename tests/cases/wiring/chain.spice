* ============================================================================
* chain.spice    Gate net wired as a chain, beside other nets
* ============================================================================
.subckt stage IN OUT VDD VSS
Rw0 gn1 gn1__a_1 10
Rw1 gn1__a_1 gn1__a_2 20
Rw2 gn1__a_2 gn1__a_3 30
Rw3 IN IN__label0xt0 5
Rw4 VSS VSS__label3xt1 2
Cw0 gn1__a_1 gn1__a_3 1e-15
Cw1 gn1__a_2 IN__label0xt0 2e-15
X0 OUT gn1__a_3 VSS__label3xt1 VSS__label3xt1 sg13_lv_nmos w=5u l=0.13u pre_layout=0
X1 IN__label0xt0 gn1__a_1 cap_cmim l=50u w=50u
.ends stage
