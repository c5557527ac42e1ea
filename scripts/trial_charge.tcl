# ============================================================================
# trial_charge.tcl  charge error of each trial from the node waveform
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]

namespace eval trial {
    variable trials     20
    variable skip       0.5e-6
    variable skip_share 0.4
    variable guard      50e-9
    variable before     10e-9
    variable limit      0.15
    variable min_span   0.1e-6
    variable samples    11
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
# Times at which a column crosses a level in one direction, interpolated
proc trial::crossings {times values level direction} {
    set result {}
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set before_value [lindex $values $k-1]
        set value [lindex $values $k]
        if {$direction eq "fall"} {
            set crossed [expr {$before_value > $level && $value <= $level}]
        } else {
            set crossed [expr {$before_value < $level && $value >= $level}]
        }
        if {$crossed} {
            set t0 [lindex $times $k-1]
            set t1 [lindex $times $k]
            lappend result [expr {$t0 + ($t1 - $t0) * ($level - $before_value) / ($value - $before_value)}]
        }
    }
    return $result
}

# Integration windows: each release of the node reset up to the next latch
# strobe. The last complete ones are the trials.
proc trial::windows {table supply} {
    variable trials
    set times  [dict get $table time]
    set half   [expr {$supply / 2.0}]
    set releases [crossings $times [dict get $table v(xdut.xcompare.reset)] $half fall]
    set strobes  [crossings $times [dict get $table sa_clk] $half rise]
    set precharges [crossings $times [dict get $table sa_clk] $half fall]

    set windows {}
    foreach release $releases {
        set strobe {}
        foreach candidate $strobes {
            if {$candidate > $release} {
                set strobe $candidate
                break
            }
        }
        if {$strobe eq ""} {
            continue
        }
        set precharge {}
        foreach candidate $precharges {
            if {$candidate <= $release} {
                set precharge $candidate
            }
        }
        lappend windows [list $release $strobe $precharge]
    }
    if {[llength $windows] < $trials} {
        error "trial windows: [llength $windows] complete windows, $trials trials expected"
    }
    lrange $windows end-[expr {$trials - 1}] end
}

# Value at a time inside the table, by straight lines between its points.
# The table's times rise, as read_table has checked its numbers.
proc trial::at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "at: [format %.6g $time] s lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 <= $t0} {
        error "at: times do not rise at [format %.6g $t0] s"
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# Least-squares line through points, as slope and value at time origin
proc trial::line {times values origin} {
    set count [llength $times]
    set mean_t [expr {[tcl::mathop::+ {*}$times] / double($count)}]
    set mean_v [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sxx 0.0
    set sxv 0.0
    foreach t $times v $values {
        set sxx [expr {$sxx + ($t - $mean_t) ** 2}]
        set sxv [expr {$sxv + ($t - $mean_t) * ($v - $mean_v)}]
    }
    if {$sxx == 0} {
        error "line: all points at one time"
    }
    set slope [expr {$sxv / $sxx}]
    list $slope [expr {$mean_v + $slope * ($origin - $mean_t)}]
}

# The node's slope over the part of the window where it stays within limit of
# its start, and the charge error as the line's value at the release less
# the node's value just before it. The part starts after skip, or earlier for
# a node that leaves the range quickly, and is sampled at evenly spaced times
# on the simulator's points joined by straight lines.
proc trial::fit_window {times values release strobe} {
    variable skip
    variable skip_share
    variable guard
    variable before
    variable limit
    variable min_span
    variable samples

    set start [at $times $values [expr {$release - $before}]]
    set end [expr {$strobe - $guard}]
    set count [llength $times]
    set previous_t {}
    set previous_v {}
    for {set k 0} {$k < $count} {incr k} {
        set t [lindex $times $k]
        set v [lindex $values $k]
        if {$t > $release && $t < $end && abs($v - $start) > $limit} {
            set level [expr {$v > $start ? $start + $limit : $start - $limit}]
            if {$previous_t ne "" && $previous_t > $release} {
                set end [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
            } else {
                set end $t
            }
            break
        }
        set previous_t $t
        set previous_v $v
    }
    set span [expr {$end - $release}]
    if {$span < $min_span} {
        error "trial at [format %.6g $release] s: node leaves $limit V of its start within [format %.3g $span] s"
    }

    set from [expr {$release + min($skip, $skip_share * $span)}]
    set sample_times {}
    set sample_values {}
    for {set k 0} {$k < $samples} {incr k} {
        set t [expr {$from + ($end - $from) * $k / double($samples - 1)}]
        lappend sample_times $t
        lappend sample_values [at $times $values $t]
    }
    lassign [line $sample_times $sample_values $release] slope intercept
    list $slope [expr {$intercept - $start}]
}

# ----------------------------------------------------------------------------
# Charge errors
# ----------------------------------------------------------------------------
# Trial code of one branch at a time, from its five code columns
proc trial::code_at {table branch time supply} {
    set times [dict get $table time]
    set code 0
    for {set bit 0} {$bit < 5} {incr bit} {
        set column code[expr {5 * $branch + $bit}]
        if {[at $times [dict get $table $column] $time] > $supply / 2.0} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# The node's slope for one step of code, pooled over the branches: each
# branch's slopes against its trial codes about their own means, so that a
# branch's base does not count.
proc trial::step_slope {fits} {
    set groups [dict create]
    foreach fit $fits {
        dict lappend groups [dict get $fit branch] $fit
    }
    set sxx 0.0
    set sxy 0.0
    dict for {branch members} $groups {
        set count [llength $members]
        set mean_code 0.0
        set mean_slope 0.0
        foreach fit $members {
            set mean_code  [expr {$mean_code + [dict get $fit code] / double($count)}]
            set mean_slope [expr {$mean_slope + [dict get $fit slope] / double($count)}]
        }
        foreach fit $members {
            set dx [expr {[dict get $fit code] - $mean_code}]
            set sxx [expr {$sxx + $dx * $dx}]
            set sxy [expr {$sxy + $dx * ([dict get $fit slope] - $mean_slope)}]
        }
    }
    if {$sxx == 0} {
        error "step_slope: no branch tried two codes"
    }
    set step [expr {$sxy / $sxx}]
    if {$step <= 0} {
        error "step_slope: the node's slope falls as the code rises ([format %.4g $step] V/s a step)"
    }
    return $step
}

# Every trial's charge error in steps of the branch's current integrated over
# its window, with the window's hold from the latch's precharge
proc trial::charge_errors {table supply} {
    variable trials
    foreach column {time v(xdut.cal) v(xdut.xcompare.reset) sa_clk} {
        if {![dict exists $table $column]} {
            error "charge_errors: no column $column"
        }
    }
    for {set bit 0} {$bit < 20} {incr bit} {
        if {![dict exists $table code$bit]} {
            error "charge_errors: no column code$bit"
        }
    }
    set supply [measure::number $supply "charge_errors supply"]
    if {$supply <= 0} {
        error "charge_errors: supply of $supply V"
    }

    set times [dict get $table time]
    set node  [dict get $table v(xdut.cal)]
    set fits {}
    set index 0
    foreach window [windows $table $supply] {
        lassign $window release strobe precharge
        set branch [expr {$index / 5}]
        set code [code_at $table $branch [expr {($release + $strobe) / 2}] $supply]
        lassign [fit_window $times $node $release $strobe] slope error
        set hold [expr {$precharge eq "" ? "" : $release - $precharge}]
        lappend fits [dict create branch $branch code $code slope $slope error $error \
            length [expr {$strobe - $release}] hold $hold]
        incr index
    }

    set step [step_slope $fits]
    set result {}
    foreach fit $fits {
        dict set fit lsb [expr {[dict get $fit error] / ($step * [dict get $fit length])}]
        lappend result $fit
    }
    return $result
}
