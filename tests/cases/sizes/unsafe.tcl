# ============================================================================
# unsafe.tcl    Sizes case that tries to run a program
# ============================================================================

exec touch unsafe_ran
set sizes {
    M1  {model sg13_lv_nmos  w 1.0  l 0.13  ng 1}
}
