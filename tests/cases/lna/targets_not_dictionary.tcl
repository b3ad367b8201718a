# ============================================================================
# targets_not_dictionary.tcl    Targets case whose targets are no dictionary
# ============================================================================

set targets {supply 1.2 sizing_corner}
