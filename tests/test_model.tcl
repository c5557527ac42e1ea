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

# The fit with node figures beside it, as the bench writes them
proc full_figures {} {
    set figures [fit_figures [held model_held_good.txt]]
    dict set figures node_farads 160e-15
    dict set figures latch_offset -2e-3
    dict set figures reset_charge 3e-16
    dict set figures ladder_ohms 5e5
    dict set figures reset_hold 1e-6
    return $figures
}

proc test_branch_means {} {
    set means [branch_means [full_figures]]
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

proc test_branch_means_node {} {
    set means [branch_means [full_figures]]
    expect_close [dict get $means node_farads] 160e-15
    expect_close [dict get $means latch_offset] -2e-3
    expect_close [dict get $means reset_charge] 3e-16
    expect_close [dict get $means ladder_ohms] 5e5
    expect_close [dict get $means reset_hold] 1e-6
}

proc test_exact_codes {} {
    expect_equal [exact_codes {15 16 14.0 15} {15.0 15 14 15}] 3
    expect_equal [exact_codes {0 31} {1 30}] 0
    expect_error {exact_codes {15 16} {15}} "*2 codes but 1 references*"
    expect_error {exact_codes {15 32} {15 15}} "*32.0 is not a 5-bit code*"
}

proc test_codes_within {} {
    expect_equal [codes_within {15 16 13.0 31} {15.0 15 15 30} 1] 3
    expect_equal [codes_within {15 14 17 0} {15 15 15 1} 1] 3
    expect_equal [codes_within {15 14 17 0} {15 15 15 1} 2] 4
    expect_error {codes_within {15 16} {15} 1} "*2 codes but 1 references*"
    expect_error {codes_within {15 -1} {15 15} 1} "*-1.0 is not a 5-bit code*"
    expect_error {codes_within {15 15} {15 15} x} "*\"x\" is not a number*"
}

# model_held_warm.txt: every current 10% higher, the bases 2% higher again
proc test_held_ratio_offset {} {
    set good [held model_held_good.txt]
    set warm [held model_held_warm.txt]
    expect_close [held_ratio_offset $warm $good] 0.02
    expect_close [held_ratio_offset $good $warm] [expr {1.0 / 1.02 - 1.0}]
    expect_close [held_ratio_offset $good $good] 0.0 0.0
    expect_error {held_ratio_offset [dict remove $warm out3_code31] $good} "*no \"out3_code31\"*"
}

proc test_fit_rejects {} {
    expect_error {fit_figures [held model_held_missing.txt]} "*no \"out3_code16\"*"
    expect_error {held model_held_garbled.txt} "*not a number*"
}

# ----------------------------------------------------------------------------
# Comparison node
# ----------------------------------------------------------------------------
# model_node_good.txt: cmp low up to -10 mV and high from +5 mV, a node of
# 160 fF, a ladder of 500 kOhm against a sink of 189 nA, a reset step of
# +2 mV, resets opening 1.0, 1.2, 0.8 and 1.0 us after sa_clk falls, cycle 0
# 4 mV above its prediction and cycle 3 20 mV below cycle 1. The early
# readings are 0.5 us after each release, the late ones 15.1588 us after each
# fall.
set node_early  0.5e-6
set node_late   15.1588e-6
set node_window 15.2588e-6

proc node_case {name injection} {
    node_figures [held $name] 189e-9 $injection $::node_early $::node_late $::node_window
}

proc test_trip_known {} {
    lassign [trip_readings [held model_node_good.txt] 8] differences levels
    expect_close [latch_trip $differences $levels 1.8] -2.5e-3
}

# Either order of the strobes, and a trip point above zero
proc test_trip_orders {} {
    expect_close [latch_trip {-0.01 0.005 -0.02 0.03} {0 1.8 0 1.8} 1.8] -2.5e-3
    expect_close [latch_trip {0.03 -0.02 0.005 -0.01} {1.8 0 1.8 0} 1.8] -2.5e-3
    expect_close [latch_trip {0.012 0.004 0.02} {1.8 0.1 1.8} 1.8] 8e-3
}

proc test_trip_rejects {} {
    expect_error {latch_trip {-0.01 0.01} {0 0} 1.8}                "*never rose*"
    expect_error {latch_trip {-0.01 0.01} {1.8 1.8} 1.8}            "*never fell*"
    expect_error {latch_trip {-0.01 0.01 0.02} {0 1.8 0.05} 1.8}    "*low at 0.02 V and high at 0.01 V*"
    expect_error {latch_trip {-0.01 0.01} {0 0.9} 1.8}              "*undecided*"
    expect_error {latch_trip {-0.01 0.01} {0} 1.8}                  "*2 differences but 1 levels*"
    expect_error {latch_trip {-0.01 x} {0 1.8} 1.8}                 "*\"x\" is not a number*"
    expect_error {trip_readings [held model_node_good.txt] 9}       "*no \"trip_difference8\"*"
    expect_error {trip_readings [held model_node_trip_reset.txt] 8} "*reset was still closed (1.79 V) at strobe 5*"
    expect_error {trip_readings [dict remove [held model_node_good.txt] trip_reset2] 8} "*no \"trip_reset2\"*"
}

# Cycles 1 and 2 have unequal holds, so the figures come out only when each
# is timed from its own release.
proc test_node_known {} {
    set node [node_case model_node_good.txt 1.5e-9]
    expect_close [dict get $node node_farads]  160e-15
    expect_close [dict get $node ladder_ohms]  500e3
    expect_close [dict get $node reset_step]   2e-3
    expect_close [dict get $node reset_charge] 3.2e-16
    expect_close [dict get $node reset_hold]   1e-6
    expect_close [dict get $node first_error]  4e-3
    expect_close [dict get $node code_kick]    -0.02
}

# A negative step, a current taken away, a branch above the threshold and
# longer holds
proc test_node_negative {} {
    set node [node_case model_node_negative.txt -1.5e-9]
    expect_close [dict get $node node_farads]  160e-15
    expect_close [dict get $node reset_step]   -3e-3
    expect_close [dict get $node reset_charge] -4.8e-16
    expect_close [dict get $node reset_hold]   1.77e-6
    expect_close [dict get $node first_error]  -4e-3
    expect_close [dict get $node code_kick]    0.015
}

# Cycle 0 against a clamp still gives the fitted figures
proc test_node_first_clamped {} {
    set node [node_case model_node_first_clamped.txt 1.5e-9]
    expect_close [dict get $node node_farads]  160e-15
    expect_close [dict get $node reset_step]   2e-3
    expect_close [dict get $node first_error]  -0.2
}

proc test_node_rejects {} {
    expect_error {node_case model_node_good.txt -1.5e-9}   "*moved the slope*"
    expect_error {node_case model_node_good.txt 0}         "*no current added*"
    expect_error {node_case model_node_clamped.txt 1.5e-9} "*near the node's clamps*"
    expect_error {node_case model_node_missing.txt 1.5e-9} "*no \"node2_late\"*"
    expect_error {held model_node_garbled.txt}             "*\"-9.3e-02V\" is not a number*"
    expect_error {node_figures [held model_node_good.txt] 189e-9 1.5e-9 $::node_late $::node_early $::node_window} \
        "*must lie inside the window*"
    set swapped [dict merge [held model_node_good.txt] {reset_vref 0.598 free_vref 0.5035}]
    expect_error {node_figures $swapped 189e-9 1.5e-9 $::node_early $::node_late $::node_window} \
        "*did not pull it down*"
}

proc test_node_hold_rejects {} {
    expect_error {node_case model_node_no_hold.txt 1.5e-9}      "*no \"node1_hold\"*"
    expect_error {held model_node_hold_garbled.txt}             "*\"8.0e-07s\" is not a number*"
    expect_error {node_case model_node_hold_swapped.txt 1.5e-9} "*cycle 1's reset opened -1.2e-6 s after sa_clk fell*"
    set zero [dict merge [held model_node_good.txt] {node3_hold 0}]
    expect_error {node_figures $zero 189e-9 1.5e-9 $::node_early $::node_late $::node_window} \
        "*cycle 3's reset opened 0 s after*"
    set long [dict merge [held model_node_good.txt] {node2_hold 14.7e-6}]
    expect_error {node_figures $long 189e-9 1.5e-9 $::node_early $::node_late $::node_window} \
        "*cycle 2's hold of 14.7e-6 s leaves the early reading*"
}

# ----------------------------------------------------------------------------
# Figures file and reset hold in the model
# ----------------------------------------------------------------------------
# The model's calibration bench reads a figures file. Every branch has a base
# of 157 nA and steps of 2 to 32 nA against a copy of 188 nA, with no half
# step, leakage, offset or ladder. A reset charge of 10 fC on 1 pF decides
# a branch within 10 fC / (15.259 us - hold) under the copy as above it, so
# holds of 0, 8.6 and 12.6 us end every branch at codes 15, 14 and 13.
set codes_image [file join $here .. build model_codes.vvp]

proc hold_figures {hold} {
    set figures {}
    foreach branch {0 1 2 3} {
        dict set figures base$branch 157e-9
        foreach bit {0 1 2 3 4} {
            dict set figures step${branch}_$bit [expr {2e-9 * (1 << $bit)}]
        }
    }
    dict set figures copy         188e-9
    dict set figures half_step    0
    dict set figures leak         0
    dict set figures vref         0.6
    dict set figures node_farads  1e-12
    dict set figures latch_offset 0
    dict set figures reset_charge 1e-14
    dict set figures ladder_ohms  0
    dict set figures reset_hold   $hold
    return $figures
}

# Runs the calibration bench on a figures file and returns its figures
proc model_codes {path} {
    if {![file exists $::codes_image]} {
        error "$::codes_image is missing (make all builds it)"
    }
    set out [file join [file dirname $path] codes.txt]
    file delete -force $out
    set failed [catch {exec vvp -n $::codes_image +figures=$path +out=$out 2>@1} output]
    if {$failed || [regexp -line {^(FATAL|ERROR|Error).*$} $output]} {
        error "model calibration failed: $output"
    }
    measure::read_figures $out
}

proc figures_folder {} {
    set folder [file join $::here .. build test_model]
    file mkdir $folder
    return $folder
}

proc test_model_hold_codes {} {
    set path [file join [figures_folder] figures.txt]
    foreach hold {0 8.6e-6 12.6e-6} code {15 14 13} {
        write_figures $path [hold_figures $hold]
        set codes [model_codes $path]
        foreach branch {0 1 2 3} {
            expect_close [measure::need $codes model_word$branch] $code 0.0
        }
    }
}

proc write_raw {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc test_model_figures_rejects {} {
    set good [file join [figures_folder] good.txt]
    write_figures $good [hold_figures 1e-6]
    set lines [lsearch -all -inline -not -glob [measure::read_lines $good] reset_hold*]
    set path [file join [figures_folder] bad.txt]

    write_raw $path $lines
    expect_error {model_codes $path} "*lacks required figures*"
    write_raw $path [linsert $lines 0 "reset_hold 1e-6" "reset_hold 2e-6"]
    expect_error {model_codes $path} "*figure reset_hold given twice*"
    write_raw $path [linsert $lines 0 "reset_hold -1e-6"]
    expect_error {model_codes $path} "*reset_hold of -1e-06 s*is negative*"
    write_raw $path [linsert $lines 0 "reset_hold x"]
    expect_error {model_codes $path} "*unreadable line*"
}

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
proc test_cell_sizes_known {} {
    set sizes [cell_sizes [file join $::cases model_cells]]
    expect_close [dict get $sizes base]            6.0
    expect_close [dict get $sizes unit]            8.0
    expect_close [dict get $sizes master_pmos]     864.0
    expect_close [dict get $sizes master_nmos]     512.0
    expect_close [dict get $sizes copy]            1024.0
    expect_close [dict get $sizes half]            735.0
    expect_close [dict get $sizes master_resistor] 50.0
    expect_close [dict get $sizes copy_resistor]   100.0
}

proc test_instance_area_rejects {} {
    set cells [file join $::cases model_cells]
    expect_error {instance_area [file join $cells master.sp] XMN9}            "*no instance matches XMN9"
    expect_error {instance_area [file join $::cases model_cells_no_length.sp] XMS0} "*XMS0 has no l=*"
    expect_error {instance_area [file join $::cases model_cells_bad_width.sp] XMS0} "*\"4u\" is not a number*"
    expect_error {instance_area [file join $cells missing.sp] XMS0}          "*no such file*"
}

# ----------------------------------------------------------------------------
# Mismatch study
# ----------------------------------------------------------------------------
proc draws {name} {
    measure::read_table [file join $::cases $name]
}

proc test_study_known {} {
    set study [study_figures [draws model_draws_good.txt] 10 0.55]
    expect_close [dict get $study pretrim_pct]        10.0
    expect_close [dict get $study pretrim_median_pct] 5.0
    expect_close [dict get $study spread_pct]         1.0
    expect_close [dict get $study spread_median_pct]  0.5
    expect_close [dict get $study cold_pct]           2.0
    expect_close [dict get $study cold_median_pct]    1.0
    expect_close [dict get $study hot_pct]            3.0
    expect_close [dict get $study hot_median_pct]     1.5
    expect_close [dict get $study yield_pct]          50.0
    expect_close [dict get $study out_of_range_pct]   20.0
}

proc test_out_of_range_known {} {
    expect_close [out_of_range_pct {code0 {0 15} code1 {15 15} code2 {15 15} code3 {15 31}}] 100.0
    expect_close [out_of_range_pct {code0 {0 15} code1 {15 15} code2 {15 15} code3 {15 15}}] 50.0
    expect_close [out_of_range_pct {code0 {1 30} code1 {15 15} code2 {15 15} code3 {15 15}}] 0.0
    expect_close [out_of_range_pct {code0 {15 31} code1 {15 15} code2 {15 15} code3 {15 15}}] 50.0
}

proc test_study_rejects {} {
    expect_error {study_figures [draws model_draws_short.txt] 10 1.5}    "*calibrated_pct holds 9 of 10 draws*"
    expect_error {study_figures [draws model_draws_bad_code.txt] 10 1.5} "*draw 5 has \"32.0\" for a 5-bit code*"
    expect_error {study_figures [draws model_draws_no_hot.txt] 10 1.5}   "*no \"hot_pct\"*"
    expect_error {out_of_range_pct {code0 {15} code1 {15} code2 {15 15} code3 {15}}} "*draw 2 has \"\"*"
}

run_tests
