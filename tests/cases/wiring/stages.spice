* ============================================================================
* stages.spice    Two inverter stages and a dummy on shared supplies
* ============================================================================
.subckt stages IN OUT VDD VSS
X0 d1 gn1 VSS__label3xt1 VSS__label3xt2 sg13_lv_nmos w=5u l=0.13u pre_layout=0
X1 d1 gp1 VDD__label2xt1 VDD__label2xt2 sg13_lv_pmos w=5u l=0.13u pre_layout=0
X2 OUT gn2 VSS__label3xt1 VSS__label3xt3 sg13_lv_nmos w=5u l=0.13u pre_layout=0
X3 VDD__label2xt3 VDD__label2xt3 VDD__label2xt3 VDD__label2xt2 sg13_lv_pmos w=5u l=0.13u pre_layout=0
X4 VSS__label3xt1 gn1 VSS__label3xt4 rppd l=2u w=0.5u b=0
X5 IN gn1 cap_cmim l=50u w=50u
X6 IN gp1 cap_cmim l=40u w=40u
X7 d1 gn2 cap_cmim l=30u w=30u
Rw0 VSS VSS__label3xt1 1
Rw1 VSS__label3xt1 VSS__label3xt2 1
Rw2 VDD VDD__label2xt1 1
Rw3 VDD__label2xt1 VDD__label2xt2 1
Cw0 VSS__label3xt1 d1 1e-15
.ends stages
