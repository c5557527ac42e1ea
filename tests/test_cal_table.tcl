# ============================================================================
# test_cal_table.tcl  known answers and rejections of the calibration table
# ============================================================================
set here  [file dirname [file normalize [info script]]]
set table [file join [file dirname $here] scripts cal_table.tcl]
set cases [file join $here cases]
source [file join $here runner.tcl]

# Runs the table script on a case and returns status, stdout and stderr
proc table_of {path} {
    set tclsh [auto_execok tclsh]
    if {$tclsh eq ""} {
        error "no tclsh on the path"
    }
    close [file tempfile stderr_file]
    set code [catch {exec {*}$tclsh $::table $path 2> $stderr_file} output options]
    child_result "cal_table.tcl" $code $output $options $stderr_file
}

proc branch_row {output branch} {
    foreach line [split $output \n] {
        if {[regexp "^$branch\\s" $line]} {
            return [regexp -all -inline {\S+} $line]
        }
    }
    error "no row of branch $branch in \"$output\""
}

proc summary {output label} {
    if {![regexp -line "^$label\\s+(\\S+)" $output -> value]} {
        error "no \"$label\" line in \"$output\""
    }
    return $value
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# Branch 0 is the worst, 4% under the copy. Untrimmed outputs spread 24%,
# calibrated ones 5%, so a swap of the two columns shows.
proc test_known_answer {} {
    lassign [table_of [file join $::cases cal_worst_first cal_raw.txt]] status output errors
    expect_equal $status 0
    expect_equal $errors ""
    expect_equal [branch_row $output 0] {0 11 176.00 192.00 -4.00}
    expect_equal [branch_row $output 3] {3 14 194.00 201.80 +0.90}
    expect_equal [summary $output "spread before"] 24.00
    expect_equal [summary $output "spread after"] 5.00
    expect_equal [summary $output "worst error"] 4.00
    expect_equal [summary $output "done after"] 28.25
}

# The same worst at the last branch
proc test_worst_last {} {
    lassign [table_of [file join $::cases cal_worst_last cal_raw.txt]] status output errors
    expect_equal $status 0
    set worst [summary $output "worst error"]
    set row [branch_row $output 3]
    expect_equal [format %.2f [expr {abs([lindex $row 4])}]] $worst
}

# ----------------------------------------------------------------------------
# Rejections
# ----------------------------------------------------------------------------
proc expect_refused {name pattern} {
    lassign [table_of [file join $::cases $name cal_raw.txt]] status output errors
    if {$status == 0} {
        error "$name: exit status 0, printed \"$output\""
    }
    if {![string match -nocase $pattern $errors]} {
        error "$name: wrong message \"$errors\", expected \"$pattern\""
    }
}

proc test_missing_file {} {
    expect_refused no_such_case "*no such file*"
}

proc test_garbled {} {
    expect_refused cal_garbled "*cannot parse*"
}

proc test_truncated {} {
    expect_refused cal_truncated "*no \"*\" among*"
}

proc test_code_out_of_range {} {
    expect_refused bad_word "*word2 = 32* is not a 5-bit code*"
}

run_tests
