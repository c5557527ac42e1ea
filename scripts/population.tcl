# ============================================================================
# population.tcl  transistor and model spreads, draw by draw
# ============================================================================

source [file join [file dirname [info script]] model_fit.tcl]

namespace eval population {
    variable spread_limit_pct 1.5

    variable code_names  {trans_code0 trans_code1 trans_code2 trans_code3}
    variable model_names {model_code0 model_code1 model_code2 model_code3}
    variable names [concat $code_names trans_spread_pct $model_names model_spread_pct \
        code_exact code_within]
}

# ----------------------------------------------------------------------------
# One draw
# ----------------------------------------------------------------------------
# The model bench's log of one sample. A draw whose bench stopped, or that
# printed a figure as failed, is returned as failed with its reason. A figure
# that is neither a number nor "failed", or one given twice, is an error.
proc population::read_draw {folder} {
    variable names
    variable code_names
    variable model_names
    set log [file join $folder command.log]
    set draw [dict create status failed reason "" figures {}]
    if {![file isfile $log]} {
        dict set draw reason "no command.log"
        return $draw
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel

    set figures {}
    set failed  {}
    set stopped {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[regexp {^(\w+) = (.*)$} $line -> name text] && $name in $names} {
            if {[dict exists $figures $name] || $name in $failed} {
                error "$log:$line_number: figure $name given twice"
            }
            if {$text eq "failed"} {
                lappend failed $name
            } else {
                dict set figures $name [measure::number $text "$log:$line_number, figure $name"]
            }
        } elseif {[regexp {^model\.tcl: (.*)$} $line -> message]} {
            lappend stopped $message
        }
    }
    dict set draw figures $figures

    # reason of a failure
    set missing {}
    foreach name $names {
        if {![dict exists $figures $name] && $name ni $failed} {
            lappend missing $name
        }
    }
    if {[llength $stopped]} {
        dict set draw reason [lindex $stopped 0]
    } elseif {[llength $failed]} {
        dict set draw reason "[lindex $failed 0] failed"
    } elseif {[llength $missing]} {
        dict set draw reason "no [lindex $missing 0]"
    } else {
        set codes  [measure::need $figures {*}$code_names]
        set models [measure::need $figures {*}$model_names]
        foreach {name steps} {code_exact 0 code_within 1} {
            set count [codes_within $models $codes $steps]
            if {[dict get $figures $name] != $count} {
                error "$log: $name is [dict get $figures $name], but the codes give $count"
            }
        }
        dict set draw status ok
    }
    return $draw
}

# Draws of one corner, sample numbers from the seed base, in order. A sample
# with no run folder is a failed draw, and a folder that the seed base and
# count do not name is an error.
proc population::read_corner {folder corner seed count} {
    set seed  [measure::number $seed "seed base"]
    set count [measure::number $count "draws at $corner"]
    if {$seed != round($seed) || $seed < 0 || $count != round($count) || $count < 1} {
        error "seed base $seed and $count draws at $corner must be whole, and the draws at least 1"
    }
    set first [expr {int($seed) * 10000 + 1}]
    set last  [expr {$first + int($count) - 1}]

    set found {}
    foreach path [glob -nocomplain -type d [file join $folder * spec model ${corner}_sample_*]] {
        if {![regexp {_sample_([1-9]\d*)$} $path -> sample] || $sample < $first || $sample > $last} {
            error "$path is not a sample from $first to $last"
        }
        if {[dict exists $found $sample]} {
            error "sample $sample at $corner has two run folders: [dict get $found $sample] and $path"
        }
        dict set found $sample $path
    }

    set draws {}
    for {set sample $first} {$sample <= $last} {incr sample} {
        if {[dict exists $found $sample]} {
            set draw [read_draw [dict get $found $sample]]
        } else {
            set draw [dict create status failed reason "no run folder" figures {}]
        }
        dict set draw sample $sample
        lappend draws $draw
    }
    return $draws
}

# ----------------------------------------------------------------------------
# Corner figures
# ----------------------------------------------------------------------------
# Spread figures over the completed draws, and code agreement over every
# branch of every draw, a failed draw's branches counting as unequal
proc population::summary {draws} {
    if {[llength $draws] == 0} {
        error "summary: no draws"
    }
    set done {}
    foreach draw $draws {
        if {[dict get $draw status] eq "ok"} {
            lappend done $draw
        }
    }
    set result [dict create draws [llength $draws] failed [expr {[llength $draws] - [llength $done]}] \
        branches [expr {4 * [llength $draws]}] exact 0 within 0]
    if {[llength $done] == 0} {
        return $result
    }

    set differences {}
    foreach side {trans model} {
        set values {}
        set pairs  {}
        foreach draw $done {
            set value [dict get $draw figures ${side}_spread_pct]
            lappend values $value
            lappend pairs [dict get $draw sample] $value
        }
        lassign [measure::worst $pairs] sample worst
        dict set result $side [dict create median [measure::median $values] \
            percentile_90 [measure::percentile $values 90] worst $worst worst_sample $sample]
    }

    set pairs {}
    foreach draw $done {
        set figures [dict get $draw figures]
        dict incr result exact  [expr {int([dict get $figures code_exact])}]
        dict incr result within [expr {int([dict get $figures code_within])}]
        set difference [expr {[dict get $figures model_spread_pct] - [dict get $figures trans_spread_pct]}]
        dict set differences [dict get $draw sample] $difference
        lappend pairs [dict get $draw sample] [expr {abs($difference)}]
    }
    set sample [lindex [measure::worst $pairs] 0]
    dict set result difference [dict get $differences $sample]
    dict set result difference_sample $sample
    return $result
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc population::corner_lines {corner draws} {
    variable spread_limit_pct
    variable code_names
    variable model_names
    set figures [summary $draws]
    set first [dict get [lindex $draws 0] sample]
    set lines [list [format "%s, %d draws from sample %d, %d failed" $corner \
        [dict get $figures draws] $first [dict get $figures failed]]]

    if {[dict exists $figures trans]} {
        lappend lines [format "  %-24s %8s %8s %8s" "calibrated spread, %" median "90th" worst]
        foreach {side label} {trans transistors model model} {
            set spread [dict get $figures $side]
            lappend lines [format "  %-24s %8.3f %8.3f %8.3f  (sample %d)" $label \
                [dict get $spread median] [dict get $spread percentile_90] \
                [dict get $spread worst] [dict get $spread worst_sample]]
        }
        lappend lines [format "  %-24s %+8.3f points (sample %d, model less transistors)" \
            "worst difference" [dict get $figures difference] [dict get $figures difference_sample]]
    } else {
        lappend lines "  no draw completed"
    }
    foreach {name label} {exact "codes equal" within "codes within 1 LSB"} {
        lappend lines [format "  %-24s %d of %d branches" $label [dict get $figures $name] \
            [dict get $figures branches]]
    }

    lappend lines "" [format "  %-7s %-12s %8s  %-12s %8s %6s %7s %11s" sample "transistors" \
        "spread" "model" "spread" equal within difference]
    foreach draw $draws {
        set sample [dict get $draw sample]
        if {[dict get $draw status] ne "ok"} {
            lappend lines [format "  %-7d failed: %s" $sample [dict get $draw reason]]
            continue
        }
        set values [dict get $draw figures]
        set trans [dict get $values trans_spread_pct]
        set model [dict get $values model_spread_pct]
        set codes  [lmap name $code_names {expr {int([dict get $values $name])}}]
        set models [lmap name $model_names {expr {int([dict get $values $name])}}]
        set line [format "  %-7d %-12s %8.3f  %-12s %8.3f %6d %7d %+11.3f" $sample [join $codes] \
            $trans [join $models] $model [expr {int([dict get $values code_exact])}] \
            [expr {int([dict get $values code_within])}] [expr {$model - $trans}]]
        if {$trans > $spread_limit_pct} {
            append line "  over $spread_limit_pct %"
        }
        lappend lines $line
    }
    return $lines
}

# Every corner named, in the order given. Returns the lines and the number
# of failed draws.
proc population::report {folder seed counts} {
    if {![file isdirectory $folder]} {
        error "$folder: no such folder"
    }
    if {[llength $counts] == 0 || [llength $counts] % 2} {
        error "report: expected corner and draw count pairs, got \"$counts\""
    }
    set lines {}
    set failed 0
    foreach {corner count} $counts {
        set draws [read_corner $folder $corner $seed $count]
        if {[llength $lines]} {
            lappend lines ""
        }
        lappend lines {*}[corner_lines $corner $draws]
        incr failed [dict get [summary $draws] failed]
    }
    list $lines $failed
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
# A test that sources this file gets the procs and nothing is run.
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::run {
        if {[llength $argv] < 3} {
            error "usage: tclsh scripts/population.tcl FOLDER SEED CORNER=DRAWS ..."
        }
        set counts {}
        foreach argument [lrange $argv 2 end] {
            if {![regexp {^(\w+)=(\d+)$} $argument -> corner count]} {
                error "\"$argument\" is not CORNER=DRAWS"
            }
            lappend counts $corner $count
        }
        lassign [population::report [lindex $argv 0] [lindex $argv 1] $counts] lines failed
        puts [join $lines \n]
        if {$failed} {
            error "$failed draws failed"
        }
    }
}
