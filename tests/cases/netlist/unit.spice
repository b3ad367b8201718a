* unit.spice    Netlist case with a width in no SPICE unit
.subckt pair A B VDD VSS
XM1 A B VSS VSS sg13_lv_nmos w=10.0u l=0.13u ng=2 m=1
XR1 A B VSS rppd w=0.5q
+ l=2.0u m=1 b=0
XC1_1 A B cap_cmim w=20.0u l=20.0u m=1
XC1_2 A B cap_cmim w=2e-05 l=2e-05 m=1
.ends
