# ============================================================================
# runner.tcl  runs every test_* proc and prints the closing line
# ============================================================================
proc run_tests {} {
    set passed 0
    set failed 0
    foreach test [lsort [info procs ::test_*]] {
        if {[catch {$test} message]} {
            incr failed
            puts stderr "FAIL $test: $message"
        } else {
            incr passed
        }
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
