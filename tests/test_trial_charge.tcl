# ============================================================================
# test_trial_charge.tcl  known answers and rejections of the trial charge
# ============================================================================
set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts trial_charge.tcl]
source [file join $here runner.tcl]

# Window of the generated cases: half a 32.768 kHz period less the 1 us hold
set window [expr {1.0 / 65536 - 1.0e-6}]
set step_slope 1.0e4

proc errors_of {name} {
    set table [measure::read_table [file join $::cases $name cal_wave]]
    trial::charge_errors $table 1.8
}

proc expect_near {actual expected tolerance} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "got $actual, expected $expected within $tolerance"
    }
}

proc worst {fits} {
    set worst_index -1
    set worst_value 0.0
    set index 0
    foreach fit $fits {
        if {abs([dict get $fit lsb]) > abs($worst_value)} {
            set worst_value [dict get $fit lsb]
            set worst_index $index
        }
        incr index
    }
    list $worst_index $worst_value
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
proc test_clean {} {
    set fits [errors_of trial_clean]
    expect_equal [llength $fits] 20
    foreach fit $fits {
        expect_near [dict get $fit lsb] 0.0 1e-4
        expect_near [dict get $fit hold] 1.0e-6 1e-9
    }
}

proc test_codes_and_branches {} {
    set fits [errors_of trial_clean]
    set codes {}
    set branches {}
    foreach fit $fits {
        lappend codes [dict get $fit code]
        lappend branches [dict get $fit branch]
    }
    expect_equal $codes {16 8 12 14 13 16 24 20 18 19 16 8 12 10 9 16 8 12 14 15}
    expect_equal $branches {0 0 0 0 0 1 1 1 1 1 2 2 2 2 2 3 3 3 3 3}
}

# A step's slope is 10 kV/s, and a 2 mV loss over a 14.26 us window is
# 0.0140 steps. Half or twice that fails, and so does a gain.
proc test_one_low {} {
    lassign [worst [errors_of trial_one_low]] index value
    expect_equal $index 6
    expect_near $value [expr {-2e-3 / ($::step_slope * $::window)}] 2e-4
}

proc test_step_slope {} {
    expect_near [trial::step_slope [errors_of trial_clean]] $::step_slope 1.0
}

# The larger error is picked whichever trial comes first.
proc test_worst_first {} {
    lassign [worst [errors_of trial_worst_first]] index value
    expect_equal $index 3
    expect_near $value [expr {4e-3 / ($::step_slope * $::window)}] 2e-4
}

proc test_worst_last {} {
    lassign [worst [errors_of trial_worst_last]] index value
    expect_equal $index 17
    expect_near $value [expr {4e-3 / ($::step_slope * $::window)}] 2e-4
}

# ----------------------------------------------------------------------------
# Rejections
# ----------------------------------------------------------------------------
proc test_missing_column {} {
    expect_error {errors_of trial_no_code7} "*no column code7*"
}

proc test_reset_inverted {} {
    expect_error {errors_of trial_reset_inverted} "*node leaves*"
}

proc test_garbled {} {
    expect_error {errors_of trial_garbled} "*is not a number*"
}

proc test_polarity {} {
    expect_error {errors_of trial_polarity} "*slope falls as the code rises*"
}

proc test_missing_file {} {
    expect_error {errors_of trial_none} "*no such file*"
}

proc test_too_few_windows {} {
    set table [measure::read_table [file join $::cases trial_clean cal_wave]]
    set cut {}
    set limit [expr {10.0 / 32768}]
    set times [dict get $table time]
    set count 0
    foreach time $times {
        if {$time < $limit} {
            incr count
        }
    }
    dict for {name values} $table {
        dict set cut $name [lrange $values 0 [expr {$count - 1}]]
    }
    expect_error {trial::charge_errors $cut 1.8} "*complete windows, 20 trials expected*"
}

proc test_bad_supply {} {
    set table [measure::read_table [file join $::cases trial_clean cal_wave]]
    expect_error {trial::charge_errors $table 0} "*supply of 0*"
    expect_error {trial::charge_errors $table x} "*is not a number*"
}

run_tests
