# ============================================================================
# test_population.tcl  unit tests for the population table
# ============================================================================
set here    [file dirname [file normalize [info script]]]
set cases   [file join $here cases]
set command [file join $here .. scripts population.tcl]
source $command
source [file join $here runner.tcl]

proc expect_close {actual expected {tolerance 1e-9}} {
    if {abs($actual - $expected) > $tolerance} {
        error "got $actual, expected $expected within $tolerance"
    }
}

proc corner {case name count} {
    population::read_corner [file join $::cases $case] $name 31 $count
}

proc figures {case name count} {
    population::summary [corner $case $name $count]
}

proc spread {figures side name} {
    dict get $figures $side $name
}

# Exit status and output of the command
proc run_command {args} {
    set failed [catch {exec tclsh $::command {*}$args 2>@1} output]
    list $failed $output
}

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
proc test_typical_known {} {
    set figures [figures population_good typical 4]
    expect_equal [dict get $figures draws] 4
    expect_equal [dict get $figures failed] 0
    expect_close [spread $figures trans median]        0.70
    expect_close [spread $figures trans percentile_90] 1.20
    expect_close [spread $figures trans worst]         1.20
    expect_equal [spread $figures trans worst_sample]  310003
    expect_close [spread $figures model median]        0.675
    expect_close [spread $figures model percentile_90] 0.90
    expect_equal [spread $figures model worst_sample]  310003
    expect_close [dict get $figures difference] -0.30
    expect_equal [dict get $figures difference_sample] 310003
    expect_equal [dict get $figures exact] 14
    expect_equal [dict get $figures within] 15
    expect_equal [dict get $figures branches] 16
}

# Ties in the difference go to the first draw.
proc test_extreme_corners_known {} {
    set figures [figures population_good slow_cold 2]
    expect_close [spread $figures trans median] 1.25
    expect_close [spread $figures model worst]  1.10
    expect_close [dict get $figures difference] -0.50
    expect_equal [dict get $figures within] 8
    set figures [figures population_good fast_hot 2]
    expect_close [dict get $figures difference] 0.0
    expect_equal [dict get $figures difference_sample] 310001
    expect_equal [dict get $figures exact] 7
}

proc test_worst_first {} {
    set figures [figures population_worst_first typical 3]
    expect_equal [spread $figures trans worst_sample] 310001
    expect_close [spread $figures trans worst] 1.00
    expect_equal [spread $figures model worst_sample] 310001
    expect_close [spread $figures model worst] 1.30
    expect_close [dict get $figures difference] 0.30
    expect_equal [dict get $figures difference_sample] 310001
}

proc test_worst_last {} {
    set figures [figures population_worst_last typical 3]
    expect_equal [spread $figures trans worst_sample] 310003
    expect_close [spread $figures trans worst] 1.30
    expect_equal [spread $figures model worst_sample] 310003
    expect_close [spread $figures model worst] 1.00
    expect_close [dict get $figures difference] -0.30
    expect_equal [dict get $figures difference_sample] 310003
}

proc test_command_known {} {
    lassign [run_command [file join $::cases population_good] 31 typical=4 slow_cold=2 fast_hot=2] failed output
    expect_equal $failed 0
    foreach pattern {
        "*typical, 4 draws from sample 310001, 0 failed*"
        "*transistors*0.700*1.200*1.200  (sample 310003)*"
        "*codes within 1 LSB*15 of 16 branches*"
        "*310002  18 18 18 21*1.600  18 18 18 20*-0.500  over 1.5 %*"
        "*fast_hot, 2 draws*"
    } {
        if {![string match $pattern $output]} {
            error "no \"$pattern\" in:\n$output"
        }
    }
}

# ----------------------------------------------------------------------------
# Failed draws
# ----------------------------------------------------------------------------
# A failed draw stays in the table and counts as unequal codes.
proc test_failed_listed {} {
    set draws [corner population_failed typical 3]
    expect_equal [llength $draws] 3
    expect_equal [dict get [lindex $draws 1] status] failed
    expect_equal [dict get [lindex $draws 1] reason] \
        "ngspice failed on node: child process exited abnormally (see node.log)"
    expect_equal [dict get [lindex $draws 2] reason] "model_spread_pct failed"
    set figures [population::summary $draws]
    expect_equal [dict get $figures failed] 2
    expect_equal [dict get $figures exact] 4
    expect_equal [dict get $figures branches] 12
    expect_close [spread $figures trans worst] 0.40

    lassign [run_command [file join $::cases population_failed] 31 typical=3] failed output
    expect_equal $failed 1
    if {![string match "*310002  failed: ngspice failed*310003  failed: model_spread_pct failed*2 draws failed*" $output]} {
        error "failed draws not listed in:\n$output"
    }
}

proc test_missing_draws_listed {} {
    set draws [corner population_missing_draw typical 3]
    expect_equal [dict get [lindex $draws 0] status] ok
    expect_equal [dict get [lindex $draws 1] reason] "no run folder"
    expect_equal [dict get [lindex $draws 2] reason] "no command.log"
    set draws [corner population_good fast_hot 3]
    expect_equal [dict get [lindex $draws 2] reason] "no run folder"
    set figures [population::summary [corner population_missing_draw slow_cold 2]]
    expect_equal [dict get $figures failed] 2
    expect_equal [dict exists $figures trans] 0
}

# ----------------------------------------------------------------------------
# Unreadable runs
# ----------------------------------------------------------------------------
proc test_rejects {} {
    expect_error {corner population_garbled typical 1}     "*figure trans_spread_pct: \"0.40%\" is not a number*"
    expect_error {corner population_twice typical 1}       "*figure trans_code3 given twice*"
    expect_error {corner population_count_wrong typical 1} "*code_exact is 4.0, but the codes give 3*"
    expect_error {corner population_stray typical 3}       "*typical_sample_310009 is not a sample from 310001 to 310003*"
    expect_error {corner population_good typical 0}        "*the draws at least 1*"
    expect_error {population::read_corner [file join $::cases population_good] typical 3.5 4} "*must be whole*"
    expect_error {population::read_corner [file join $::cases population_good] typical x 4} "*\"x\" is not a number*"
    expect_error {population::report [file join $::cases population_none] 31 {typical 4}} "*no such folder*"
    expect_error {population::report [file join $::cases population_good] 31 {typical}} "*corner and draw count pairs*"
    expect_error {population::summary {}} "*no draws*"
}

proc test_command_rejects {} {
    lassign [run_command [file join $::cases population_garbled] 31 typical=1] failed output
    expect_equal $failed 1
    if {![string match "*is not a number*" $output] || [string match "*draws from sample*" $output]} {
        error "garbled run not refused: $output"
    }
    lassign [run_command [file join $::cases population_good] 31 typical] failed output
    expect_equal $failed 1
    if {![string match "*\"typical\" is not CORNER=DRAWS*" $output]} {
        error "wrong refusal: $output"
    }
    lassign [run_command [file join $::cases population_good]] failed output
    expect_equal $failed 1
    if {![string match "*usage:*" $output]} {
        error "wrong refusal: $output"
    }
}

run_tests
