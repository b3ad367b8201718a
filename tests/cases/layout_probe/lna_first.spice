* ============================================================================
* lna_first.spice    First sizes of the LNA, M6 in one diffusion with M5
* ============================================================================

.subckt lna IN OUT EN VDD VSS

* ----------------------------------------------------------------------------
* Transistors
* ----------------------------------------------------------------------------
XM1    D1 GP1 VDD VDD        sg13_lv_pmos  w=120u l=0.13u ng=24 m=1
XM2    D1 GN1 VSS VSS        sg13_lv_nmos  w=90u l=0.13u ng=18 m=1
XM3    D2 GP2 VDD VDD        sg13_lv_pmos  w=45u l=0.13u ng=9 m=1
XM4    D2 GN2 VSS VSS        sg13_lv_nmos  w=25u l=0.13u ng=5 m=1
XM5    D3 G5 VSS VSS         sg13_lv_nmos  w=40u l=0.13u ng=8 m=1
XM6    VBN VBN VSS VSS       sg13_lv_nmos  w=10u l=0.13u ng=2 m=1
XM7    NREF ENB VDD VDD      sg13_lv_pmos  w=10u l=0.13u ng=2 m=1
XM8    VBN ENB VSS VSS       sg13_lv_nmos  w=1u l=0.13u ng=1 m=1
XM9    ENB EN VDD VDD        sg13_lv_pmos  w=1u l=0.13u ng=1 m=1
XM10   ENB EN VSS VSS        sg13_lv_nmos  w=0.5u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------------
* Resistors
* ----------------------------------------------------------------------------
XR1    IN D1 VSS             rppd          w=1.0u l=1.0u m=1 b=0
XR2    X2 D2 VSS             rppd          w=0.5u l=2.9u m=1 b=0
XRD    VDD D3 VSS            rppd          w=1.0u l=0.5u m=1 b=0
XRREF  NREF VBN VSS          rppd          w=0.5u l=3.2u m=1 b=0
XRB1   GN1 VBN VSS           rppd          w=0.5u l=10u m=1 b=0
XRB2   GP1 D1 VSS            rppd          w=0.5u l=10u m=1 b=0
XRB3   GN2 VBN VSS           rppd          w=0.5u l=10u m=1 b=0
XRB4   GP2 D2 VSS            rppd          w=0.5u l=10u m=1 b=0
XRB5   G5 VBN VSS            rppd          w=0.5u l=10u m=1 b=0

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
XC1    IN GN1                cap_cmim      w=41u l=41u m=1
XC2    IN GP1                cap_cmim      w=36u l=36u m=1
XC3    X2 D1                 cap_cmim      w=60u l=60u m=1
XC4    X2 GN2                cap_cmim      w=25u l=25u m=1
XC5    X2 GP2                cap_cmim      w=19u l=19u m=1
XC6    D2 G5                 cap_cmim      w=24u l=24u m=1
XC7_1  OUT D3                cap_cmim      w=70u l=70u m=1
XC7_2  OUT D3                cap_cmim      w=70u l=70u m=1
XC8    VBN VSS               cap_cmim      w=30u l=30u m=1

.ends lna
