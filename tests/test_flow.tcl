# ============================================================================
# test_flow.tcl  unit tests for the flow's report reading
# ============================================================================
set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. flow reports.tcl]

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
proc case {name} {
    file join $::cases $name
}

proc expect_close {actual expected {relative 1e-9}} {
    if {![string is double -strict $actual]} {
        error "got \"$actual\", expected $expected"
    }
    if {abs($actual - $expected) > $relative * abs($expected)} {
        error "got $actual, expected $expected within $relative relative"
    }
}

proc expect_slacks {slacks setup hold} {
    expect_equal [dict keys $slacks] {setup hold}
    expect_close [dict get $slacks setup] $setup
    expect_close [dict get $slacks hold]  $hold
}

# ----------------------------------------------------------------------------
# Route log
# ----------------------------------------------------------------------------
proc test_route_clean {} {
    expect_equal [flow::route_violations [case flow_route_clean.log]] 0
}

# The last of 112, 47, 6 and 3 remains
proc test_route_left {} {
    expect_equal [flow::route_violations [case flow_route_left.log]] 3
}

# A rerun for antennas ends with 2, after a first run that ended with 0
proc test_route_rerun {} {
    expect_equal [flow::route_violations [case flow_route_rerun.log]] 2
}

proc test_route_rejects {} {
    expect_error {flow::route_violations [case flow_route_missing.log]}    "*no such file*"
    expect_error {flow::route_violations [case empty.txt]}                 "*empty*"
    expect_error {flow::route_violations [case flow_route_garbled.log]}    "*flow_route_garbled.log:5: cannot parse \"*Number of violations =\""
    expect_error {flow::route_violations [case flow_route_incomplete.log]} "*did not complete*"
    expect_error {flow::route_violations [case flow_route_no_count.log]}   "*no violation count"
}

# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------
proc test_corner_slacks {} {
    expect_slacks [flow::corner_slacks [case flow_timing_slow.rpt]]       10.2376 0.6483
    expect_slacks [flow::corner_slacks [case flow_timing_fast.rpt]]       10.0545 0.1635
    expect_slacks [flow::corner_slacks [case flow_timing_slow_tight.rpt]] -0.0420 0.0870
}

proc test_corner_slacks_rejects {} {
    expect_error {flow::corner_slacks [case flow_timing_missing.rpt]} "*no such file*"
    expect_error {flow::corner_slacks [case empty.txt]}               "*empty*"
    expect_error {flow::corner_slacks [case flow_timing_garbled.rpt]} "*flow_timing_garbled.rpt:2: cannot parse \"worst slack min\""
    expect_error {flow::corner_slacks [case flow_timing_inf.rpt]}     "*flow_timing_inf.rpt:1, setup slack: \"INF\" is not a number"
    expect_error {flow::corner_slacks [case flow_timing_no_hold.rpt]} "*no hold slack"
    expect_error {flow::corner_slacks [case flow_timing_twice.rpt]}   "*flow_timing_twice.rpt:3: setup slack given twice"
}

# fast is worse in both checks
proc test_worst_fast {} {
    set slow [case flow_timing_slow.rpt]
    set fast [case flow_timing_fast.rpt]
    expect_slacks [flow::worst_slacks [list $slow $fast]] 10.0545 0.1635
    expect_slacks [flow::worst_slacks [list $fast $slow]] 10.0545 0.1635
}

# slow is worse in both checks, with a negative setup slack
proc test_worst_slow {} {
    set slow [case flow_timing_slow_tight.rpt]
    set fast [case flow_timing_fast.rpt]
    expect_slacks [flow::worst_slacks [list $slow $fast]] -0.0420 0.0870
    expect_slacks [flow::worst_slacks [list $fast $slow]] -0.0420 0.0870
}

proc test_worst_one {} {
    expect_slacks [flow::worst_slacks [list [case flow_timing_slow.rpt]]] 10.2376 0.6483
}

proc test_worst_rejects {} {
    set fast [case flow_timing_fast.rpt]
    expect_error {flow::worst_slacks {}}                                          "*no reports"
    expect_error {flow::worst_slacks [list $fast [case flow_timing_missing.rpt]]} "*no such file*"
    expect_error {flow::worst_slacks [list [case flow_timing_garbled.rpt] $fast]} "*cannot parse*"
}

# ----------------------------------------------------------------------------
# Flow script
# ----------------------------------------------------------------------------
# Without FLOW_HOME the script must stop before it touches build/flow, print
# no figure and exit non-zero.
proc test_run_without_flow_home {} {
    set saved [array get ::env FLOW_HOME]
    unset -nocomplain ::env(FLOW_HOME)
    try {
        set code [catch {
            exec [info nameofexecutable] [file join $::here .. flow run.tcl] 2>@1
        } output options]
    } finally {
        array set ::env $saved
    }
    expect_equal $code 1
    expect_equal [lindex [dict get $options -errorcode] 0] CHILDSTATUS
    regsub {\nchild process exited abnormally$} $output "" output
    expect_equal $output "run.tcl: FLOW_HOME is not set"
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
source [file join $here runner.tcl]
run_tests
