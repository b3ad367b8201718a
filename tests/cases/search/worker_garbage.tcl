# ============================================================================
# worker_garbage.tcl    Stand-in search worker that answers with given text
# ============================================================================

# The first argument is the answer to every request.
set answer [lindex $argv 0]
while {[gets stdin line] >= 0} {
    puts $answer
    flush stdout
}
