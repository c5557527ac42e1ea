# ============================================================================
# model_fit.tcl  model figures from held-code operating points
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

# Figures of the model from the stepped held-code run
proc fit_figures {held} {
    set figures {}
    foreach branch {0 1 2 3} {
        set base [measure::need $held out${branch}_code0]
        dict set figures base$branch $base
        foreach bit {0 1 2 3 4} {
            set step [expr {[measure::need $held out${branch}_code[expr {1 << $bit}]] - $base}]
            dict set figures step${branch}_$bit $step
        }
    }
    lassign [measure::need $held copy half_step node_sink vref] copy half sink vref
    dict set figures copy $copy
    dict set figures half_step $half
    dict set figures leak [expr {$sink - $copy - $half}]
    dict set figures vref $vref
    return $figures
}

# Model output of a branch at a code, base plus the steps of its set bits
proc model_amps {figures branch code} {
    set code [expr {int(round($code))}]
    set amps [dict get $figures base$branch]
    foreach bit {0 1 2 3 4} {
        if {($code >> $bit) & 1} {
            set amps [expr {$amps + [dict get $figures step${branch}_$bit]}]
        }
    }
    return $amps
}

# The mismatch study draws about the mean of the four branches
proc branch_means {figures} {
    set means {}
    foreach name {base step0 step1 step2 step3 step4} {
        set sum 0.0
        foreach branch {0 1 2 3} {
            set key [expr {$name eq "base" ? "base$branch" : "step${branch}_[string index $name end]"}]
            set sum [expr {$sum + [dict get $figures $key]}]
        }
        foreach branch {0 1 2 3} {
            set key [expr {$name eq "base" ? "base$branch" : "step${branch}_[string index $name end]"}]
            dict set means $key [expr {$sum / 4.0}]
        }
    }
    foreach name {copy half_step leak vref} {
        dict set means $name [dict get $figures $name]
    }
    return $means
}

proc write_figures {path figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%-12s %.9e" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
