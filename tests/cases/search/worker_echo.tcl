# ============================================================================
# worker_echo.tcl    Stand-in search worker that echoes each request
# ============================================================================

# Each answer carries the process id, so that a test can tell the workers
# apart.
while {[gets stdin line] >= 0} {
    puts [list ok [list [pid] $line]]
    flush stdout
}
