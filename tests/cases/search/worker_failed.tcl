# ============================================================================
# worker_failed.tcl    Stand-in search worker that fails every request
# ============================================================================

while {[gets stdin line] >= 0} {
    puts [list failed "the stand-in draws no point"]
    flush stdout
}
