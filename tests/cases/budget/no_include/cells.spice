* The cells of bench rf
* lna, extracted by Magic
.subckt lna IN OUT EN VDD VSS
X0 d1 gn1 VSS VSS sg13_lv_nmos w=5u l=0.13u
X1 d1 gp1 VDD VDD sg13_lv_pmos w=5u l=0.13u
Rw0 IN IN__label0xt0 0.5
Rw1 gn1 gn1__a_1_2t0 2.5
Cw0 gn1 VSS 1e-15
X2 IN__label0xt0 gn1__a_1_2t0 cap_cmim l=10u w=10u
.ends lna
