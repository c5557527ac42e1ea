# ============================================================================
# test_logic.tcl  summary reading and failures of the logic command
# ============================================================================
set here    [file dirname [file normalize [info script]]]
set command [file join $here .. scripts logic.tcl]
set cases   [file join $here cases]
source $command

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc case {name} {
    file join $::cases $name
}

proc case_source {name} {
    file join tests cases $name
}

proc temporary_folder {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

proc write_log {folder text} {
    set path [file join $folder summary.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# Returns what the script wrote to stdout and to stderr
proc capture {script} {
    set ::captured [dict create stdout "" stderr ""]
    chan push stdout [list capture_transform stdout]
    chan push stderr [list capture_transform stderr]
    try {
        uplevel 1 $script
    } finally {
        chan pop stderr
        chan pop stdout
    }
    dict values $::captured
}

proc capture_transform {name command channel args} {
    switch -- $command {
        initialize { return {initialize finalize write} }
        write      { dict append ::captured $name [lindex $args 0]; return "" }
    }
}

# Runs scripts/logic.tcl as sign-off does, from the project root
proc command_run {folder} {
    global env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_DIR) $folder
    close [file tempfile stderr_file]
    try {
        set code [catch {
            exec [info nameofexecutable] $::command 2> $stderr_file
        } output options]
    } finally {
        array unset env SIGNOFF_*
        array set env $saved
    }
    child_result logic.tcl $code $output $options $stderr_file
}

# ----------------------------------------------------------------------------
# Summary lines
# ----------------------------------------------------------------------------
proc test_summary_known_answer {} {
    expect_equal [logic::failures [case logic_failures_3.log]]                 3
    expect_equal [logic::summary [case logic_failures_3.log] failures]         3
    expect_equal [logic::summary [case logic_unknowns_2.log] unknown_outputs]  2
}

proc test_summary_missing {} {
    expect_error {logic::failures [case logic_missing.log]}                     "*no failures line*"
    expect_error {logic::summary [case logic_failures_3.log] unknown_outputs}   "*no unknown_outputs line*"
}

proc test_summary_garbled {} {
    expect_error {logic::failures [case logic_garbled.log]}   "*cannot read*as failures = COUNT*"
}

proc test_summary_repeated {} {
    expect_error {logic::failures [case logic_repeated.log]}  "*failures given 2 times, on lines 1, 3*"
}

proc test_failures_against_fail_lines {} {
    expect_error {logic::failures [case logic_count_mismatch.log]}  "*2 FAIL lines but a count of 0*"
}

proc test_summary_forms {} {
    set folder [temporary_folder]
    try {
        foreach text {
            "failures = -1\n"
            "failures = 1.0\n"
            "failures = 1e3\n"
            "failures = 007\n"
            "failures = 0x3\n"
            "failures=0\n"
            "failures: 0\n"
            " failures = 0\n"
            "failures = 0 \n"
            "failures =\n"
            "failures = 1234567890\n"
        } {
            expect_error {logic::summary [write_log $folder $text] failures} "*cannot read*"
        }

        # other words and other lines
        set path [write_log $folder "failures_total = 5\nFAIL x: failures = 2\nfailures = 1\n"]
        expect_equal [logic::summary $path failures] 1
        set path [write_log $folder "\n\n"]
        expect_error {logic::summary $path failures} "*file is empty*"
    } finally {
        file delete -force $folder
    }
}

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------
proc test_compile_failure {} {
    set folder [temporary_folder]
    try {
        expect_error {logic::compile logic_echo_tb [list [case_source logic_no_such_tb.sv]] $folder} \
            "*iverilog failed on logic_echo_tb*"
    } finally {
        file delete -force $folder
    }
}

proc test_run_failures {} {
    set folder [temporary_folder]
    try {
        set image [logic::compile logic_fatal_tb [list [case_source logic_fatal_tb.sv]] $folder]
        expect_error {logic::simulate $image [file join $folder fatal.log]}  "*vvp failed*"
        set image [logic::compile logic_stderr_tb [list [case_source logic_stderr_tb.sv]] $folder]
        expect_error {logic::simulate $image [file join $folder stderr.log]} "*wrote to stderr*"
    } finally {
        file delete -force $folder
    }
}

# A failed item prints no figure and sets the status, and the other items
# still print theirs.
proc test_report_items {} {
    set folder [temporary_folder]
    try {
        set items [list \
            logic_fatal_tb  unknown_outputs [list [case_source logic_fatal_tb.sv]] \
            logic_echo_tb   failures        [list [case_source logic_echo_tb.sv]] \
            logic_stderr_tb failures        [list [case_source logic_stderr_tb.sv]]]
        set status 0
        lassign [capture {set status [logic::report $folder $items]}] output errors
        expect_equal $output "failures = 1\n"
        expect_equal $status 1
        expect {[string match "*vvp failed on logic_fatal_tb.vvp*" $errors]} "stderr was \"$errors\""
        expect {[string match "*logic_echo_tb: FAIL stand-in check*" $errors]} "stderr was \"$errors\""
        expect {[string match "*wrote to stderr on logic_stderr_tb.vvp*" $errors]} "stderr was \"$errors\""
    } finally {
        file delete -force $folder
    }
}

proc test_command_output {} {
    set folder [temporary_folder]
    try {
        lassign [command_run $folder] status output errors
        expect_equal $status 0
        expect {[regexp {^failures = (0|[1-9][0-9]*)\nunknown_outputs = (0|[1-9][0-9]*)$} $output]} \
            "printed \"$output\""
        foreach name {logic_tb.log reset_tb.log logic_tb.vvp reset_tb.vvp} {
            expect {[file isfile [file join $folder $name]]} "no $name in the folder"
        }
    } finally {
        file delete -force $folder
    }
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] runner.tcl]
run_tests
