# ============================================================================
# truncated.tcl    Sizes case cut off inside its dictionary
# ============================================================================

set sizes {
    M1  {model sg13_lv_nmos  w 1.0  l 0.13  ng 1}
    M2  {model sg13_lv_pmos  w 2.0
