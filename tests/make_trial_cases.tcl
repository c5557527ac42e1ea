# ============================================================================
# make_trial_cases.tcl  generator of the comparison node waveforms
# ============================================================================
# Each case is a cal_wave as the cal bench writes it, built from straight
# lines: 22 clock cycles of a 1.8 V run, the last 20 of them trials, a reset
# that opens a hold after the latch precharges, and a node that ramps from
# vref at a slope of a step per 10 kV/s for each code above its branch's
# balance. A charge error is a step of the node within 20 ns of the release.

set cases [file join [file dirname [file normalize [info script]]] cases]

namespace eval trialcase {
    variable supply  1.8
    variable period  [expr {1.0 / 32768}]
    variable hold    1.0e-6
    variable vref    0.6
    variable step    1.0e4
    variable edge    10e-9
    variable cycles  22
    variable balance {13.4 18.6 9.5 15.2}
    variable trials  {
        {16 8 12 14 13}
        {16 24 20 18 19}
        {16 8 12 10 9}
        {16 8 12 14 15}
    }
}

# Node, reset, latch clock and code levels at one time. errors maps a trial
# index to its charge error in volts.
proc trialcase::levels {time errors} {
    variable supply
    variable period
    variable hold
    variable vref
    variable step
    variable edge
    variable balance
    variable trials

    set cycle [expr {int(floor($time / $period))}]
    set phase [expr {$time - $cycle * $period}]
    set half  [expr {$period / 2}]
    set trial [expr {$cycle - 2}]

    # latch clock high in the second half, reset high until the hold ends
    set sa_clk [expr {$phase >= $half ? $supply : 0.0}]
    set reset  [expr {$phase < $hold || $phase >= $half ? $supply : 0.0}]

    # codes: untrimmed 15 until the trials, each branch's last trial after
    set codes {15 15 15 15}
    for {set branch 0} {$branch < 4} {incr branch} {
        set last [expr {min($trial, 5 * $branch + 4)}]
        if {$last >= 5 * $branch} {
            lset codes $branch [lindex $trials $branch [expr {$last - 5 * $branch}]]
        }
    }

    # node
    set node $vref
    if {$trial >= 0 && $phase >= $hold && $phase < $half} {
        set branch [expr {$trial / 5}]
        set code [lindex $codes $branch]
        set since [expr {$phase - $hold}]
        set error [expr {[dict exists $errors $trial] ? [dict get $errors $trial] : 0.0}]
        set node [expr {$vref + $error * min(1.0, $since / 20e-9)
                        + $step * ($code - [lindex $balance $branch]) * $since}]
    }

    set row [list $node $reset $sa_clk]
    foreach code $codes {
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend row [expr {($code >> $bit) & 1 ? $supply : 0.0}]
        }
    }
    return $row
}

# Sample times: each edge between two samples half an edge time either side,
# so that an interpolated crossing lands on the edge itself, and the windows
# every 2 us
proc trialcase::times {} {
    variable period
    variable hold
    variable cycles
    variable edge
    set half [expr {$period / 2}]
    set side [expr {$edge / 2}]
    set result {0}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $period}]
        foreach offset [list $side [expr {$hold - $side}] [expr {$hold + $side}] [expr {$hold + 20e-9}] \
                [expr {$hold + 0.5e-6}] [expr {$hold + 1e-6}]] {
            lappend result [expr {$start + $offset}]
        }
        for {set t [expr {$hold + 2e-6}]} {$t < $half - 0.1e-6} {set t [expr {$t + 2e-6}]} {
            lappend result [expr {$start + $t}]
        }
        foreach offset [list [expr {$half - 60e-9}] [expr {$half - $side}] [expr {$half + $side}] \
                [expr {$period - 5e-6}] [expr {$period - $side}]] {
            lappend result [expr {$start + $offset}]
        }
    }
    return $result
}

# Straight edges: a level that changes between two samples ramps across the
# edge time instead of jumping
proc trialcase::wave_text {errors {columns {}}} {
    variable edge
    set names [list time v(xdut.cal) v(xdut.xcompare.reset) sa_clk]
    for {set bit 0} {$bit < 20} {incr bit} {
        lappend names code$bit
    }
    set text ""
    if {$columns eq ""} {
        set columns $names
    }
    set keep {}
    foreach name $columns {
        lappend keep [lsearch -exact $names $name]
    }
    foreach index $keep {
        append text [format " %-16s" [lindex $names $index]]
    }
    append text "\n"
    foreach time [times] {
        set row [concat [list $time] [levels $time $errors]]
        foreach index $keep {
            append text [format " %-16.10g" [lindex $row $index]]
        }
        append text "\n"
    }
    return $text
}

proc trialcase::write {name errors {columns {}}} {
    set path [file join $::cases $name]
    file delete -force $path
    file mkdir $path
    set channel [open [file join $path cal_wave] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [wave_text $errors $columns]
    close $channel
    return [file join $path cal_wave]
}

# One column of a written case turned over about half of level
proc trialcase::turn {path column level} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set out [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        lset fields $column [expr {$level - [lindex $fields $column]}]
        lappend out [join [lmap field $fields {format " %-16.10g" $field}] ""]
    }
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel [join $out \n]
    close $channel
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
if {[info script] eq $::argv0} {
    trialcase::write trial_clean {}
    trialcase::write trial_one_low {6 -2e-3}
    trialcase::write trial_worst_first {3 4e-3 17 -3e-3}
    trialcase::write trial_worst_last {3 -3e-3 17 4e-3}

    # a column missing, and the reset's polarity turned over
    set names [list time v(xdut.cal) v(xdut.xcompare.reset) sa_clk]
    for {set bit 0} {$bit < 20} {incr bit} {
        if {$bit != 7} {
            lappend names code$bit
        }
    }
    trialcase::write trial_no_code7 {} $names

    trialcase::turn [trialcase::write trial_reset_inverted {}] 2 1.8

    # a garbled row
    set path [trialcase::write trial_garbled {}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    lset lines 40 [string map {e- x-} [lindex $lines 40]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    # codes whose node falls as they rise: the node's polarity turned over
    trialcase::turn [trialcase::write trial_polarity {}] 1 1.2
}
