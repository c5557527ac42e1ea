# ============================================================================
# reports.tcl  figures from the flow's route log and timing reports
# ============================================================================
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

namespace eval flow {}

# ----------------------------------------------------------------------------
# Route log
# ----------------------------------------------------------------------------
# The detailed router prints a count after every pass, and again after each
# rerun for antennas, so the last count counts only once routing completes
# after it.
proc flow::route_violations {path} {
    set count    ""
    set complete 0
    set number   0
    foreach line [measure::read_lines $path] {
        incr number
        set line [string trim $line]
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $line -> count]} {
                error "$path:$number: cannot parse \"$line\""
            }
            set complete 0
        } elseif {$line eq {[INFO DRT-0198] Complete detail routing.}} {
            set complete 1
        }
    }
    if {$count eq ""} {
        error "$path: no violation count"
    }
    if {!$complete} {
        error "$path: detailed routing did not complete after the last count"
    }
    scan $count %d
}

# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------
# report_worst_slack writes "worst slack max X" and "worst slack min X". An
# unconstrained design gives INF, which is no number and so fails.
proc flow::corner_slacks {path} {
    set slacks {}
    set number 0
    foreach line [measure::read_lines $path] {
        incr number
        set line [string trim $line]
        if {![string match {worst slack*} $line]} {
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> side value]} {
            error "$path:$number: cannot parse \"$line\""
        }
        set check [dict get {max setup min hold} $side]
        if {[dict exists $slacks $check]} {
            error "$path:$number: $check slack given twice"
        }
        dict set slacks $check [measure::number $value "$path:$number, $check slack"]
    }
    foreach check {setup hold} {
        if {![dict exists $slacks $check]} {
            error "$path: no $check slack"
        }
    }
    dict create setup [dict get $slacks setup] hold [dict get $slacks hold]
}

# Least setup and least hold slack over the corners' reports
proc flow::worst_slacks {paths} {
    if {[llength $paths] == 0} {
        error "worst_slacks: no reports"
    }
    set worst {}
    foreach path $paths {
        dict for {check value} [corner_slacks $path] {
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}
