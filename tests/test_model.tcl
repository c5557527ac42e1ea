# ============================================================================
# test_model.tcl  unit tests for the model fit
# ============================================================================
set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts model_fit.tcl]
source [file join $here runner.tcl]

proc expect_close {actual expected {relative 1e-6}} {
    if {abs($actual - $expected) > $relative * abs($expected)} {
        error "got $actual, expected $expected within $relative relative"
    }
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# model_held_good.txt: bases 160, 161, 162 and 159 nA, bit k of branch b
# adds 1.9 nA (1 + 0.01 b) 2^k, copy 188 nA, half step 0.71 nA and a node
# sink of 188.72 nA, which leaves 10 pA of leakage.
proc held {name} {
    measure::read_figures [file join $::cases $name]
}

proc test_fit_known {} {
    set figures [fit_figures [held model_held_good.txt]]
    expect_close [dict get $figures base2] 162e-9
    expect_close [dict get $figures step2_0] [expr {1.9e-9 * 1.02}]
    expect_close [dict get $figures step2_3] [expr {1.9e-9 * 1.02 * 8}]
    expect_close [dict get $figures step3_4] [expr {1.9e-9 * 1.03 * 16}]
    expect_close [dict get $figures copy] 188e-9
    expect_close [dict get $figures leak] 10e-12 1e-3
    expect_close [dict get $figures vref] 0.598
}

# Code 14 sets bits 1 to 3, code 16 bit 4 alone; the codes arrive as
# ngspice prints them.
proc test_model_amps_known {} {
    set figures [fit_figures [held model_held_good.txt]]
    expect_close [model_amps $figures 1 1.4e+01] [expr {161e-9 + 1.9e-9 * 1.01 * 14}]
    expect_close [model_amps $figures 1 16] [expr {161e-9 + 1.9e-9 * 1.01 * 16}]
    expect_close [model_amps $figures 0 0] 160e-9
}

# The fit against the held code 31, which no step was taken from
proc test_fit_sum_matches_code_31 {} {
    set held    [held model_held_good.txt]
    set figures [fit_figures $held]
    foreach branch {0 1 2 3} {
        expect_close [model_amps $figures $branch 31] [dict get $held out${branch}_code31] 1e-9
    }
}

proc test_branch_means {} {
    set means [branch_means [fit_figures [held model_held_good.txt]]]
    expect_close [dict get $means base0] 160.5e-9
    expect_close [dict get $means base3] 160.5e-9
    expect_close [dict get $means step1_2] [expr {1.9e-9 * 1.015 * 4}]
    expect_close [dict get $means copy] 188e-9
}

proc test_figures_file_round_trip {} {
    set figures [fit_figures [held model_held_good.txt]]
    set path [file join [file dirname $::cases] .. build test_model_figures.txt]
    file mkdir [file dirname $path]
    write_figures $path $figures
    set back [measure::read_figures $path]
    file delete $path
    expect_equal [llength [dict keys $back]] 28
    expect_close [dict get $back step0_4] [dict get $figures step0_4]
}

proc test_fit_rejects {} {
    expect_error {fit_figures [held model_held_missing.txt]} "*no \"out3_code16\"*"
    expect_error {held model_held_garbled.txt} "*not a number*"
}

run_tests
