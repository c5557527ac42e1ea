# ============================================================================
# runner.tcl  shared checks and the runner of the Tcl tests
# ============================================================================
# ----------------------------------------------------------------------------
# Shared checks
# ----------------------------------------------------------------------------
proc expect_equal {actual expected} {
    if {$actual ne $expected} {
        error "got \"$actual\", expected \"$expected\""
    }
}

# The message is matched as well, so that a slip in the code under test (an
# unknown command, a bad expression) does not count as a rejection.
proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from {$script}, returned \"$message\""
    }
    if {![string match -nocase $pattern $message]} {
        error "wrong error from {$script}: \"$message\", expected \"$pattern\""
    }
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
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
