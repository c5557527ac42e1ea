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

# Exit status, stdout and stderr of a child process run under catch, with its
# stderr sent to stderr_file, which is deleted here. A child that could not
# start is an error, not a failing status.
proc child_result {what code output options stderr_file} {
    set status 0
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            file delete $stderr_file
            error "$what did not run: $output"
        }
        set status [lindex $error_code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    set channel [open $stderr_file r]
    set errors [read $channel]
    close $channel
    file delete $stderr_file
    list $status $output [string trim $errors]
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
