* unsized.spice    LNA netlist with the width of M1 left out
.subckt lna IN OUT EN VDD VSS
*.PININFO IN:I EN:I OUT:O VDD:B VSS:B
XC2 IN GP1 cap_cmim w=46.4u l=46.4u m=1
XC1 IN GN1 cap_cmim w=49.9u l=49.9u m=1
XM1 D1 GP1 VDD VDD sg13_lv_pmos l=0.13u ng=21 m=1
XM2 D1 GN1 VSS VSS sg13_lv_nmos w=110.66u l=0.13u ng=22 m=1
XR1 IN D1 VSS rppd w=1.00u l=1.25u m=1 b=0
XRB2 GP1 D1 VSS rppd w=0.50u l=3.24u m=1 b=0
XRB1 GN1 VBN VSS rppd w=0.50u l=2.77u m=1 b=0
XC3 X2 D1 cap_cmim w=49.7u l=49.7u m=1
XC5 X2 GP2 cap_cmim w=27.7u l=27.7u m=1
XC4 X2 GN2 cap_cmim w=36.8u l=36.8u m=1
XM3 D2 GP2 VDD VDD sg13_lv_pmos w=23.80u l=0.13u ng=5 m=1
XM4 D2 GN2 VSS VSS sg13_lv_nmos w=39.44u l=0.13u ng=8 m=1
XR2 X2 D2 VSS rppd w=0.50u l=15.48u m=1 b=0
XRB4 GP2 D2 VSS rppd w=0.50u l=9.52u m=1 b=0
XRB3 GN2 VBN VSS rppd w=0.50u l=5.29u m=1 b=0
XC6 D2 G5 cap_cmim w=22.3u l=22.3u m=1
XRB5 G5 VBN VSS rppd w=0.50u l=14.80u m=1 b=0
XM5 D3 G5 VSS VSS sg13_lv_nmos w=43.56u l=0.13u ng=9 m=1
XRD VDD D3 VSS rppd w=1.00u l=0.96u m=1 b=0
XC7 OUT D3 cap_cmim w=52.2u l=52.2u m=1
XM7 NREF ENB VDD VDD sg13_lv_pmos w=10.00u l=0.13u ng=2 m=1
XRREF NREF VBN VSS rppd w=0.50u l=3.84u m=1 b=0
XM6 VBN VBN VSS VSS sg13_lv_nmos w=5.75u l=0.13u ng=1 m=1
XM8 VBN ENB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XC8 VBN VSS cap_cmim w=30.0u l=30.0u m=1
XM9 ENB EN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XM10 ENB EN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
