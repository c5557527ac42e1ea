# ============================================================================
# logic.tcl  logic and reset benches of the sequencer in Icarus
# ============================================================================
# Runs as a sign-off command bench from the project root and writes its
# images and logs to $SIGNOFF_DIR, or to build/logic outside sign-off. A test
# that sources this file gets the procs and nothing is run.

source [file join [file dirname [info script]] measure.tcl]

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # bench top, figure it prints, sources from the project root
    variable items {
        logic_tb failures        {model/olobias_ip.sv model/olobias_model.sv rtl/sequencer.sv tests/logic_tb.sv}
        reset_tb unknown_outputs {model/olobias_ip.sv model/olobias_model.sv rtl/sequencer.sv tests/reset_tb.sv}
    }
}

# ----------------------------------------------------------------------------
# Summary lines
# ----------------------------------------------------------------------------
# Every line whose first word is the name is taken as a summary, so that a
# repeated or garbled one is an error and not a figure.
proc logic::summary {path name} {
    set found {}
    set line_number 0
    foreach line [measure::read_lines $path] {
        incr line_number
        if {[regexp {^\s*(\w+)} $line -> word] && $word eq $name} {
            lappend found $line_number $line
        }
    }
    if {[llength $found] == 0} {
        error "$path: no $name line"
    }
    if {[llength $found] > 2} {
        set numbers [dict keys $found]
        error "$path: $name given [llength $numbers] times, on lines [join $numbers {, }]"
    }
    lassign $found line_number line
    if {![regexp {^(\w+) = (0|[1-9][0-9]{0,8})$} $line -> word count]} {
        error "$path:$line_number: cannot read \"$line\" as $name = COUNT"
    }
    return $count
}

# The count must agree with the FAIL lines, one for each failed check.
proc logic::failures {path} {
    set count [summary $path failures]
    set listed 0
    foreach line [measure::read_lines $path] {
        if {[string match "FAIL *" $line]} {
            incr listed
        }
    }
    if {$listed != $count} {
        error "$path: $listed FAIL lines but a count of $count failures"
    }
    return $count
}

proc logic::fail_lines {path} {
    lsearch -all -inline -glob [measure::read_lines $path] "FAIL *"
}

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------
proc logic::compile {top sources folder} {
    variable root
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    set image [file join $folder $top.vvp]
    set log   [file join $folder $top.compile.log]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$paths > $log 2>@1}]} {
        error "iverilog failed on $top (see $log)"
    }
    return $image
}

# vvp reports some run-time errors on stderr and still exits 0, so anything
# on stderr fails the run.
proc logic::simulate {image log} {
    set errors [file rootname $log].stderr
    file delete -force $log $errors
    if {[catch {exec vvp -n $image > $log 2> $errors}]} {
        error "vvp failed on [file tail $image] (see $log and $errors)"
    }
    if {[file size $errors] > 0} {
        error "vvp wrote to stderr on [file tail $image] (see $errors)"
    }
    return $log
}

proc logic::item {top figure sources folder} {
    set log [simulate [compile $top $sources $folder] [file join $folder $top.log]]
    if {$figure eq "failures"} {
        return [failures $log]
    }
    return [summary $log $figure]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
# An item that cannot be read prints no figure, and the others still run.
# Returns the exit status.
proc logic::report {folder items} {
    file mkdir $folder
    set status 0
    foreach {top figure sources} $items {
        if {[catch {item $top $figure $sources $folder} count]} {
            puts stderr "logic.tcl: $count"
            set status 1
            continue
        }
        measure::emit $figure $count
        foreach line [fail_lines [file join $folder $top.log]] {
            puts stderr "$top: $line"
        }
    }
    return $status
}

proc logic::main {} {
    variable root
    variable items
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    report $folder $items
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [measure::run { logic::main }]
}
