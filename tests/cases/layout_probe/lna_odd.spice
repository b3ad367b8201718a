* ============================================================================
* lna_odd.spice    Odd finger counts, tiny fingers and small capacitors
* ============================================================================

.subckt lna IN OUT EN VDD VSS

* ----------------------------------------------------------------------------
* Transistors
* ----------------------------------------------------------------------------
XM1    D1 GP1 VDD VDD        sg13_lv_pmos  w=105u l=0.13u ng=21 m=1
XM2    D1 GN1 VSS VSS        sg13_lv_nmos  w=95u l=0.13u ng=19 m=1
XM3    D2 GP2 VDD VDD        sg13_lv_pmos  w=30u l=0.13u ng=6 m=1
XM4    D2 GN2 VSS VSS        sg13_lv_nmos  w=12u l=0.13u ng=4 m=1
XM5    D3 G5 VSS VSS         sg13_lv_nmos  w=35u l=0.13u ng=7 m=1
XM6    VBN VBN VSS VSS       sg13_lv_nmos  w=9u l=0.13u ng=3 m=1
XM7    NREF ENB VDD VDD      sg13_lv_pmos  w=3u l=0.13u ng=1 m=1
XM8    VBN ENB VSS VSS       sg13_lv_nmos  w=0.6u l=0.13u ng=2 m=1
XM9    ENB EN VDD VDD        sg13_lv_pmos  w=0.3u l=0.13u ng=1 m=1
XM10   ENB EN VSS VSS        sg13_lv_nmos  w=0.3u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------------
* Resistors
* ----------------------------------------------------------------------------
XR1    IN D1 VSS             rppd          w=2.0u l=8.0u m=1 b=0
XR2    X2 D2 VSS             rppd          w=0.5u l=0.5u m=1 b=0
XRD    VDD D3 VSS            rppd          w=3.0u l=0.6u m=1 b=0
XRREF  NREF VBN VSS          rppd          w=0.5u l=20u m=1 b=0
XRB1   GN1 VBN VSS           rppd          w=0.5u l=40u m=1 b=0
XRB2   GP1 D1 VSS            rppd          w=0.5u l=0.5u m=1 b=0
XRB3   GN2 VBN VSS           rppd          w=0.5u l=35u m=1 b=0
XRB4   GP2 D2 VSS            rppd          w=0.5u l=2u m=1 b=0
XRB5   G5 VBN VSS            rppd          w=0.5u l=1.0u m=1 b=0

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
XC1    IN GN1                cap_cmim      w=75u l=75u m=1
XC2    IN GP1                cap_cmim      w=75u l=75u m=1
XC3    X2 D1                 cap_cmim      w=12u l=12u m=1
XC4    X2 GN2                cap_cmim      w=6u l=6u m=1
XC5    X2 GP2                cap_cmim      w=5u l=5u m=1
XC6    D2 G5                 cap_cmim      w=5u l=5u m=1
XC7_1  OUT D3                cap_cmim      w=30u l=30u m=1
XC7_2  OUT D3                cap_cmim      w=30u l=30u m=1
XC7_3  OUT D3                cap_cmim      w=30u l=30u m=1
XC8    VBN VSS               cap_cmim      w=8u l=8u m=1

.ends lna
