* The cells of bench rf
* lna, extracted by Magic
.subckt lna IN OUT EN VDD VSS
X0 d1 gn1 VSS__label3xt1 VSS sg13_lv_nmos w=5u l=0.13u
X1 d1__a_5_5t0 gp1 VDD__label2xt1 VDD sg13_lv_pmos w=5u l=0.13u
Rw0 IN IN__label0xt0 0.5
Rw1 gn1 gn1__a_1_2t0 2.5
Rw2 d1 d1__a_5_5t0 1.0
Rw3 VSS VSS__label3xt1 0.2
Rw4 VDD VDD__label2xt1 0.2
Cw0 gn1 VSS 1e-15
X2 IN__label0xt0 gn1__a_1_2t0 cap_cmim l=10u w=10u
.ends lna
