* ============================================================================
* ties.spice    Supply pieces joined across the 1 Mohm limit
* ============================================================================
.subckt ties A VSS
Rw0 VSS VSS__p1 999999
Rw1 VSS__p1 VSS__p2 1e6
Rw2 VSS__p2 VSS__p3 1meg
Rw3 VSS__p3 VSS__p4 1e14
Rfloat0 net_1 0 1e15
Cw0 VSS__p1 net_1 1e-16
X0 A A VSS__p4 VSS__p2 sg13_lv_nmos w=1u l=0.13u pre_layout=0
.ends ties
