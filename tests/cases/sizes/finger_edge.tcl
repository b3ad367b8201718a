# ============================================================================
# finger_edge.tcl    Sizes case with fingers exactly at the PCell limit
# ============================================================================

set sizes {
    M1  {model sg13_lv_nmos  w 0.3   l 0.13  ng 1}
    C1  {model cap_cmim      w 75.0  l 75.0  count 1}
    R1  {model rppd          w 0.5   l 1.0   b 0}
}
