# ============================================================================
# test_measure.tcl  unit tests for the measurement library
# ============================================================================
set here    [file dirname [file normalize [info script]]]
set library [file join $here .. scripts measure.tcl]
set cases   [file join $here cases]
source $library

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
proc case {name} {
    file join $::cases $name
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc expect_close {actual expected {relative 1e-6}} {
    if {![string is double -strict $actual]} {
        error "got \"$actual\", expected $expected"
    }
    if {abs($actual - $expected) > $relative * abs($expected)} {
        error "got $actual, expected $expected within $relative relative"
    }
}

proc capture_stdout {script} {
    set ::captured ""
    chan push stdout capture_transform
    try {
        uplevel 1 $script
    } finally {
        chan pop stdout
    }
    return $::captured
}

proc capture_transform {command channel args} {
    switch -- $command {
        initialize { return {initialize finalize write} }
        write      { append ::captured [lindex $args 0]; return "" }
    }
}

# measure::run ends the process, so it is tested in a separate tclsh
proc child {body} {
    set script "source [list $::library]\n$body\n"
    close [file tempfile stderr_file]
    set code [catch {exec [info nameofexecutable] << $script 2> $stderr_file} output options]
    child_result "child tclsh" $code $output $options $stderr_file
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
proc test_package {} {
    expect_equal [package present olobias_measure] 1.0
}

proc test_read_table_good {} {
    set table [measure::read_table [case sweep_good.txt]]
    expect_equal [dict keys $table] {v-sweep v(out) i(v1)}
    set sweep [dict get $table v-sweep]
    expect_equal [llength $sweep] 19
    expect_equal [llength [dict get $table v(out)]] 19
    expect_equal [llength [dict get $table i(v1)]] 19
    expect_close [lindex $sweep end] 1.8
    expect_close [lindex [dict get $table v(out)] 3] 0.2
    expect_close [lindex [dict get $table i(v1)] end] -6e-5
}

proc test_read_table_descending {} {
    set table [measure::read_table [case sweep_descending.txt]]
    expect_equal [dict keys $table] {v-sweep v(out)}
    expect_equal [llength [dict get $table v-sweep]] 7
    expect {[lindex [dict get $table v-sweep] end] < 0}  "last point should keep its sign"
}

proc test_read_table_blank_lines {} {
    set table [measure::read_table [case table_blank_lines.txt]]
    expect_equal [dict keys $table] {v-sweep v(out)}
    expect_equal [dict get $table v-sweep] {1.8 1.5 1.2}
    expect_equal [dict get $table v(out)]  {1.2 1.0 0.8}
}

proc test_read_table_rejects {} {
    expect_error {measure::read_table [case no_such_file.txt]}          "*no such file*"
    expect_error {measure::read_table [case empty.txt]}                 "*empty*"
    expect_error {measure::read_table [case blank_only.txt]}            "*empty*"
    expect_error {measure::read_table [case table_no_header.txt]}       "*no header*"
    expect_error {measure::read_table [case table_nan.txt]}             "*table_nan.txt:4, column v(out)*\"nan\" is not a number"
    expect_error {measure::read_table [case table_inf.txt]}             "*table_inf.txt:5*\"-inf\" is not a number"
    expect_error {measure::read_table [case table_garbage.txt]}         "*\"1.#QNAN0e+00\" is not a number"
    expect_error {measure::read_table [case table_ragged.txt]}          "*table_ragged.txt:6: 2 fields, header has 3"
    expect_error {measure::read_table [case table_long_row.txt]}        "*table_long_row.txt:5: 4 fields, header has 3"
    expect_error {measure::read_table [case table_one_row.txt]}         "*1 data rows, at least 2*"
    expect_error {measure::read_table [case table_duplicate_column.txt]} "*column \"v(out)\" appears twice"
}

# ----------------------------------------------------------------------------
# Figures files
# ----------------------------------------------------------------------------
proc test_read_figures_good {} {
    set figures [measure::read_figures [case figures_good.txt]]
    expect_equal [lsort [dict keys $figures]] {cal.code_out0 cal.error_pct neg vdd x}
    expect_close [dict get $figures x]             1.9e-7
    expect_close [dict get $figures cal.error_pct] 0.8125
    expect_close [dict get $figures cal.code_out0] 17
    expect_close [dict get $figures vdd]           1.8
    expect_close [dict get $figures neg]           -2.5e-3
}

proc test_read_figures_rejects {} {
    expect_error {measure::read_figures [case no_such_file.txt]}        "*no such file*"
    expect_error {measure::read_figures [case empty.txt]}               "*empty*"
    expect_error {measure::read_figures [case figures_garbled.txt]}     "*figures_garbled.txt:2: cannot parse \"Error: no such vector cal_code\""
    expect_error {measure::read_figures [case figures_no_value.txt]}    "*figures_no_value.txt:2: cannot parse*"
    expect_error {measure::read_figures [case figures_nan.txt]}         "*figure cal.error_pct: \"nan\" is not a number"
    expect_error {measure::read_figures [case figures_inf.txt]}         "*\"-inf\" is not a number"
    expect_error {measure::read_figures [case figures_text.txt]}        "*\"failed\" is not a number"
    expect_error {measure::read_figures [case figures_duplicate.txt]}   "*figures_duplicate.txt:3: figure \"cal.error_pct\" given twice"
}

proc test_need {} {
    set figures [dict create a 1.5 b -2 c 0]
    expect_equal [measure::need $figures b] -2
    expect_equal [measure::need $figures c a] {0 1.5}
    expect_error {measure::need $figures a missing_one} "*\"missing_one\"*"
    expect_error {measure::need $figures}               "*no names*"
    expect_error {measure::need {a 1 b} a}              "*not a dictionary*"
}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
proc test_check_sweep_accepts {} {
    set ascending [dict get [measure::read_table [case sweep_good.txt]] v-sweep]
    expect_equal [measure::check_sweep $ascending 0 1.8] ""
    set descending [dict get [measure::read_table [case sweep_descending.txt]] v-sweep]
    expect_equal [measure::check_sweep $descending 1.8 0] ""

    # ends inside 0.1 % of the span
    expect_equal [measure::check_sweep {0.001 0.5 1.0 1.5 1.799} 0 1.8] ""
    expect_equal [measure::check_sweep {70 35 -0.05} 70 0] ""

    # a step of 3.5 times the median is not a gap
    expect_equal [measure::check_sweep {0 0.1 0.2 0.3 0.65 0.7 0.8 0.9 1.0} 0 1.0] ""
}

proc test_check_sweep_rejects {} {
    set truncated [dict get [measure::read_table [case sweep_truncated.txt]] v-sweep]
    expect_error {measure::check_sweep $truncated 0 1.8}        "*ends at 0.9, expected 1.8*"
    set gap [dict get [measure::read_table [case sweep_gap.txt]] v-sweep]
    expect_error {measure::check_sweep $gap 0 1.8}              "*gap*between 0.5 and 1.2*"
    set ascending [dict get [measure::read_table [case sweep_good.txt]] v-sweep]
    expect_error {measure::check_sweep $ascending 1.8 0}        "*not strictly monotonic*"
    expect_error {measure::check_sweep [lreverse $ascending] 0 1.8} "*not strictly monotonic*"

    # repeated, reversed and late points
    expect_error {measure::check_sweep {0 0.5 0.5 1.0} 0 1.0}   "*not strictly monotonic*"
    expect_error {measure::check_sweep {0 0.5 0.4 1.0} 0 1.0}   "*not strictly monotonic*"
    expect_error {measure::check_sweep {1.0 0.5 0.6 0} 1.0 0}   "*not strictly monotonic*"
    expect_error {measure::check_sweep {0.01 0.5 1.0} 0 1.0}    "*starts at 0.01*"
    expect_error {measure::check_sweep {0 0.5 0.998} 0 1.0}     "*ends at 0.998*"
    expect_error {measure::check_sweep {0 0.1 0.2 0.3 0.75 0.8 0.9 1.0} 0 1.0} "*gap*"

    # malformed requests
    expect_error {measure::check_sweep {0} 0 1.0}               "*1 points*"
    expect_error {measure::check_sweep {} 0 1.0}                "*0 points*"
    expect_error {measure::check_sweep {0 1} 1 1}               "*start and end*"
    expect_error {measure::check_sweep {0 nan 1} 0 1}           "*not a number*"
}

proc test_interp {} {
    expect_close [measure::interp {0 1 2} {0 10 -20} 0.5]   5.0
    expect_close [measure::interp {0 1 2} {0 10 -20} 1.5]   -5.0
    expect_close [measure::interp {0 1 2} {0 10 -20} 1.0]   10.0
    expect_close [measure::interp {0 1 2} {0 10 -20} 0.25]  2.5
    expect_close [measure::interp {0 1 2} {0 10 -20} 2]     -20.0
    expect_close [measure::interp {2 1 0} {-20 10 0} 1.5]   -5.0
    expect_close [measure::interp {2 1 0} {-20 10 0} 0.5]   5.0

    set table [measure::read_table [case sweep_good.txt]]
    lassign [measure::need $table v-sweep v(out)] sweep vout
    expect_close [measure::interp $sweep $vout 0.45] 0.3

    # ngspice ends this sweep at -2.2e-16 in place of 0
    set table [measure::read_table [case sweep_descending.txt]]
    lassign [measure::need $table v-sweep v(out)] sweep vout
    expect_close [measure::interp $sweep $vout 1.65] 1.1
    expect {abs([measure::interp $sweep $vout 0]) < 1e-12} "endpoint of a descending sweep"

    expect_error {measure::interp {0 1 2} {0 10 -20} 2.01}  "*outside*"
    expect_error {measure::interp {0 1 2} {0 10 -20} -0.01} "*outside*"
    expect_error {measure::interp {0 1 2} {0 10} 1}         "*3 x values but 2*"
    expect_error {measure::interp {0 2 1} {0 10 -20} 1}     "*not strictly monotonic*"
    expect_error {measure::interp {0} {0} 0}                "*at least 2*"
    expect_error {measure::interp {0 1} {0 inf} 0.5}        "*not a number*"
}

# ----------------------------------------------------------------------------
# Figures of merit
# ----------------------------------------------------------------------------
proc test_spread_pct {} {
    set expected [expr {2.0 / 100.125 * 100}]
    expect_close [measure::spread_pct {100 101 99 100.5}] $expected 1e-9
    expect_close [measure::spread_pct {99 100 100.5 101}] $expected 1e-9
    expect_close [measure::spread_pct {101 100.5 100 99}] $expected 1e-9
    expect_close [measure::spread_pct {101 100 100.5 99}] $expected 1e-9
    expect_close [measure::spread_pct {1.9e-7 2.0e-7}]    [expr {0.1 / 1.95 * 100}]
    expect_equal [measure::spread_pct {5 5 5}] 0.0

    expect_error {measure::spread_pct {100}}        "*1 values*"
    expect_error {measure::spread_pct {}}           "*0 values*"
    expect_error {measure::spread_pct {-1 -2}}      "*not positive*"
    expect_error {measure::spread_pct {1 -1}}       "*not positive*"
    expect_error {measure::spread_pct {100 failed}} "*not a number*"
}

proc test_worst_error_pct {} {
    expect_close [measure::worst_error_pct {101 98 100.5} 100]   2.0
    expect_close [measure::worst_error_pct {102 99} 100]         2.0
    expect_close [measure::worst_error_pct {99 102} 100]         2.0
    expect_close [measure::worst_error_pct {97 102} 100]         3.0
    expect_close [measure::worst_error_pct {102 97} 100]         3.0
    expect_close [measure::worst_error_pct {1.9e-7} 2e-7]        5.0
    expect_close [measure::worst_error_pct {190 200} {200 190}]  [expr {10.0 / 190 * 100}]
    expect_close [measure::worst_error_pct {200 190} {190 200}]  [expr {10.0 / 190 * 100}]
    expect_close [measure::worst_error_pct {100 100} {100 100}]  0.0 0

    expect_error {measure::worst_error_pct {} 100}               "*no values*"
    expect_error {measure::worst_error_pct {1 2 3} {1 2}}        "*3 values but 2 references*"
    expect_error {measure::worst_error_pct {1 2} 0}              "*not positive*"
    expect_error {measure::worst_error_pct {1 2} {1 -2}}         "*not positive*"
    expect_error {measure::worst_error_pct {1 nan} 1}            "*not a number*"
}

proc test_excursion_pct {} {
    # a 4% dip on the second output is the worst, whichever side it is on
    expect_close [measure::excursion_pct {100 100.5} {99.5 96} {100 100}]      4.0
    expect_close [measure::excursion_pct {100.5 100} {96 99.5} {100 100}]      4.0
    expect_close [measure::excursion_pct {104 100} {100 99} {100 100}]         4.0
    expect_close [measure::excursion_pct {100 104} {99 100} {100 100}]         4.0
    expect_close [measure::excursion_pct {2.02e-7 1.9e-7} {2e-7 1.9e-7} {2e-7 1.9e-7}] 1.0
    expect_close [measure::excursion_pct {100 100} {100 100} {100 100}]        0.0 0

    expect_error {measure::excursion_pct {} {} {}}                  "*no values*"
    expect_error {measure::excursion_pct {1 2} {1 2} {1 2 3}}       "*2 highs and 2 lows for 3 finals*"
    expect_error {measure::excursion_pct {1 2} {1 2} {1 0}}         "*not positive*"
    expect_error {measure::excursion_pct {1 2} {2 2} {1 2}}         "*low 2.0 above high 1.0*"
    expect_error {measure::excursion_pct {1 nan} {1 1} {1 1}}       "*not a number*"
}

proc test_variation_pct {} {
    set supply {1.6 1.7 1.8 1.9 2.0}
    expect_close [measure::variation_pct $supply {95 98 100 101 99} 1.6 2.0 1.8]       6.0
    expect_close [measure::variation_pct $supply {95 98 100 101 99} 1.6 2.0 1.75]      [expr {600.0 / 99}]
    expect_close [measure::variation_pct $supply {-95 -98 -100 -101 -99} 1.6 2.0 1.8]  6.0
    expect_close [measure::variation_pct [lreverse $supply] {99 101 100 98 95} 2.0 1.6 1.8] 6.0

    # from a file, where v(out) is two thirds of the sweep
    set table [measure::read_table [case sweep_good.txt]]
    lassign [measure::need $table v-sweep v(out)] sweep vout
    expect_close [measure::variation_pct $sweep $vout 0 1.8 0.9] [expr {1.2 / 0.6 * 100}]

    set truncated [measure::read_table [case sweep_truncated.txt]]
    lassign [measure::need $truncated v-sweep v(out)] sweep vout
    expect_error {measure::variation_pct $sweep $vout 0 1.8 0.9}          "*ends at 0.9*"
    expect_error {measure::variation_pct $supply {1 2 0 3 4} 1.6 2.0 1.8} "*zero*"
    expect_error {measure::variation_pct $supply {1 2 3} 1.6 2.0 1.8}     "*5 x values but 3*"
    expect_error {measure::variation_pct $supply {1 2 3 4 5} 1.6 2.0 2.5} "*outside*"
}

proc test_worst {} {
    expect_equal [measure::worst {out0 1.2 out1 0.4}]          {out0 1.2}
    expect_equal [measure::worst {out1 0.4 out0 1.2}]          {out0 1.2}
    expect_equal [measure::worst {a 1 b 3 c 2}]                {b 3.0}
    expect_equal [measure::worst {a -5 b -2}]                  {b -2.0}
    expect_equal [measure::worst {b -2 a -5}]                  {b -2.0}
    expect_equal [measure::worst {only 7}]                     {only 7.0}

    expect_error {measure::worst {}}                           "*no values*"
    expect_error {measure::worst {a 1 b}}                      "*odd*"
    expect_error {measure::worst {a 1 b failed}}               "*label b*not a number*"
    expect_error {measure::worst {a nan b 1}}                  "*not a number*"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
proc test_emit_numbers {} {
    expect_equal [capture_stdout {measure::emit cal.spread_pct 1.9975031210986267}] "cal.spread_pct = 1.9975\n"
    expect_equal [capture_stdout {measure::emit out0.current 1.9e-7}]              "out0.current = 1.9e-07\n"
    expect_equal [capture_stdout {measure::emit code 17}]                          "code = 17\n"
    expect_equal [capture_stdout {measure::emit offset -0.0001234567}]             "offset = -0.000123457\n"
}

proc test_emit_failed {} {
    foreach value {nan NaN -nan inf Inf -Inf 1e999 failed "" "1.0 2.0" 0x10} {
        expect_equal [capture_stdout [list measure::emit cal.error_pct $value]] "cal.error_pct = failed\n"
    }
    expect_error {measure::emit "two words" 1} "*bad figure name*"
    expect_error {measure::emit "" 1}          "*bad figure name*"
}

proc test_run_scope {} {
    set local 1
    set result [measure::run {
        set local 2
        set added [expr {$local + 1}]
    }]
    expect_equal $local  2
    expect_equal $added  3
    expect_equal $result 3
}

proc test_run_error_exits {} {
    lassign [child {
        measure::run {
            measure::emit first 1
            measure::read_figures /nonexistent/figures.txt
            measure::emit second 2
        }
        puts "after run"
    }] status output errors
    expect_equal $status 1
    expect_equal $output "first = 1"
    expect {[string match "*/nonexistent/figures.txt: no such file" $errors]} "stderr was \"$errors\""
}

proc test_run_success {} {
    lassign [child {
        measure::run {
            measure::emit spread [measure::spread_pct {100 101 99 100.5}]
        }
    }] status output errors
    expect_equal $status 0
    expect_equal $output "spread = 1.9975"
    expect_equal $errors ""
}

# ----------------------------------------------------------------------------
# Mismatch study and model codes
# ----------------------------------------------------------------------------
# Ten values, unsorted: the 90th percentile by nearest rank is the ninth
# smallest and the median the fifth.
proc test_percentile_known {} {
    set values {0.7 0.1 1.0 0.4 0.9 0.2 0.6 0.3 0.8 0.5}
    expect_close [measure::percentile $values 90] 0.9
    expect_close [measure::percentile $values 50] 0.5
    expect_close [measure::percentile $values 100] 1.0
    expect_close [measure::percentile $values 1] 0.1
    expect_close [measure::percentile [lreverse $values] 90] 0.9
}

proc test_percentile_rejects {} {
    expect_error {measure::percentile {} 50} "*no values*"
    expect_error {measure::percentile {0.1 0.2} 0} "*outside 0 to 100*"
    expect_error {measure::percentile {0.1 0.2} 101} "*outside 0 to 100*"
    expect_error {measure::percentile {0.1 x} 50} "*not a number*"
}

# Limit values count as inside; 3 of 4 are at or below 1.5.
proc test_yield_known {} {
    expect_close [measure::yield_pct {1.0 1.5 2.0 0.5} 1.5] 75.0
    expect_close [measure::yield_pct {2.0 0.5 1.5 1.0} 1.5] 75.0
    expect_close [measure::yield_pct {3.0 2.0} 1.5] 0.0
}

proc test_yield_rejects {} {
    expect_error {measure::yield_pct {} 1.5} "*no values*"
    expect_error {measure::yield_pct {1.0 nan} 1.5} "*not a number*"
}

proc test_code_error_both_orders {} {
    expect_equal [measure::worst_code_error {14 13 15 31} {14 15 15 0}] 31
    expect_equal [measure::worst_code_error {14 15 15 0} {14 13 15 31}] 31
    expect_equal [measure::worst_code_error {14 13 15 16} {14 15 15 15}] 2
    expect_equal [measure::worst_code_error {14.0 1.5e1} {14 15}] 0
}

proc test_code_error_rejects {} {
    expect_error {measure::worst_code_error {} {}} "*no codes*"
    expect_error {measure::worst_code_error {1 2 3} {1 2}} "*3 codes but 2 references*"
    expect_error {measure::worst_code_error {14.5} {14}} "*not a 5-bit code*"
    expect_error {measure::worst_code_error {32} {14}} "*not a 5-bit code*"
    expect_error {measure::worst_code_error {14} {-1}} "*not a 5-bit code*"
    expect_error {measure::worst_code_error {14 x} {14 15}} "*not a number*"
}

# ----------------------------------------------------------------------------
# Settling of a driven gate
# ----------------------------------------------------------------------------
# Piecewise linear waveforms, so that the answers are exact. code0 crosses
# 0.9 V at 105 ns. In settle_fall.txt the gate last enters the band about pon
# at 225 ns. Against a fixed 0.94 V it would seem to enter at 210 ns, and its
# first entry is near 174 ns.
proc test_settle_fall {} {
    set table [measure::read_table [case settle_fall.txt]]
    expect_close [measure::settle_time $table code0 rise 0.9 on0 pon 0.01 0 400e-9] 120e-9
    expect_close [measure::settle_time $table code0 rise 0.9 on0 pon 0.01 80e-9 300e-9] 120e-9
}

# The gate last enters the band under a drooping vdd at 200 + 20 * 5/13 ns.
proc test_settle_rise {} {
    set table [measure::read_table [case settle_rise.txt]]
    expect_close [measure::settle_time $table code0 fall 0.9 on0 vdd 0.01 0 400e-9] \
        [expr {(200.0 + 20.0 * 5.0 / 13.0 - 105.0) * 1e-9}]
}

proc test_settle_swapped {} {
    set fall [measure::read_table [case settle_fall.txt]]
    set rise [measure::read_table [case settle_rise.txt]]
    expect_error {measure::settle_time $fall code0 fall 0.9 on0 pon 0.01 0 400e-9} "*code0 rises at*where it should fall"
    expect_error {measure::settle_time $rise code0 rise 0.9 on0 vdd 0.01 0 400e-9} "*code0 falls at*where it should rise"
    expect_error {measure::settle_time $fall code0 rise 0.9 on0 vdd 0.01 0 400e-9} "*already within 0.01 of vdd*"
    expect_error {measure::settle_time $rise code0 fall 0.9 on0 pon 0.01 0 400e-9} "*already within 0.01 of pon*"
}

proc test_settle_unsettled {} {
    set table [measure::read_table [case settle_unsettled.txt]]
    set code [catch {measure::settle_time $table code0 rise 0.9 on0 pon 0.01 0 400e-9} message options]
    expect_equal $code 1
    expect_equal [dict get $options -errorcode] {MEASURE UNSETTLED}
    expect {[string match "*0.03 V from pon at 4e-7, outside 0.01" $message]} "message was \"$message\""

    # a window that ends before the gate has settled
    set table [measure::read_table [case settle_fall.txt]]
    set code [catch {measure::settle_time $table code0 rise 0.9 on0 pon 0.01 0 220e-9} message options]
    expect_equal [dict get $options -errorcode] {MEASURE UNSETTLED}
}

proc test_settle_rejects {} {
    set fall [measure::read_table [case settle_fall.txt]]
    expect_error {measure::settle_time [measure::read_table [case settle_no_rail.txt]] code0 rise 0.9 on0 pon 0.01 0 400e-9} \
        "*no \"pon\"*"
    expect_error {measure::read_table [case settle_garbled.txt]}                              "*settle_garbled.txt:8, column on0*\"nan\" is not a number"
    expect_error {measure::settle_time [measure::read_table [case settle_truncated.txt]] code0 rise 0.9 on0 pon 0.01 0 400e-9} \
        "*covers 0.0 to 2e-7, not the window 0.0 to 4e-7"
    expect_error {measure::settle_time [measure::read_table [case settle_glitch.txt]] code0 rise 0.9 on0 pon 0.01 0 400e-9} \
        "*code0 crosses 0.9 3 times*"
    expect_close [measure::settle_time [measure::read_table [case settle_glitch.txt]] code0 rise 0.9 on0 pon 0.01 80e-9 400e-9] 120e-9
    expect_error {measure::settle_time $fall code0 rise 0.9 on0 pon 0.01 150e-9 400e-9}       "*code0 does not cross 0.9*"
    expect_error {measure::settle_time $fall code0 rise 0.9 on0 pon 0.01 0 500e-9}            "*not the window*"
    expect_error {measure::settle_time $fall code0 up 0.9 on0 pon 0.01 0 400e-9}              "*neither rise nor fall"
    expect_error {measure::settle_time $fall code0 rise 0.9 on0 pon 0 0 400e-9}               "*empty"
    expect_error {measure::settle_time $fall code0 rise 0.9 on0 pon 0.01 400e-9 0}            "*empty"
    expect_error {measure::settle_time {time {0 1} code0 {0 1} on0 {1 0}} code0 rise 0.5 on0 pon 0.01 0 1} "*no \"pon\"*"
    expect_error {measure::settle_time {time {0 1 1} code0 {0 1 1} on0 {1 0 0} pon {0 0 0}} code0 rise 0.5 on0 pon 0.01 0 1} \
        "*not strictly increasing*"
    expect_error {measure::settle_time {time {0 1} code0 {0 1} on0 {1 0 0} pon {0 0}} code0 rise 0.5 on0 pon 0.01 0 1} \
        "*unequal length"
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] runner.tcl]
run_tests
