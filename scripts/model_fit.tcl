# ============================================================================
# model_fit.tcl  model figures, device sizes and the mismatch study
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

# Number of branches whose two codes differ by at most a number of steps, the
# codes checked as for the code error
proc codes_within {codes references steps} {
    measure::worst_code_error $codes $references
    set steps [measure::number $steps "codes_within steps"]
    set count 0
    foreach code $codes reference $references {
        if {abs(round($code) - round($reference)) <= $steps} {
            incr count
        }
    }
    return $count
}

proc exact_codes {codes references} {
    codes_within $codes $references 0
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
    foreach name {copy half_step leak vref node_farads latch_offset reset_charge ladder_ohms reset_hold} {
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

# ----------------------------------------------------------------------------
# Comparison node
# ----------------------------------------------------------------------------
# Strobe readings of the node deck as a list of differences and a list of
# cmp levels. The reset must have opened before each strobe, or else the
# difference is the closed switch's and not the drive's.
proc trip_readings {node count} {
    set supply [measure::need $node supply]
    set differences {}
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend differences [measure::need $node trip_difference$index]
        lappend levels [measure::need $node trip_cmp$index]
        set reset [measure::need $node trip_reset$index]
        if {$reset > 0.5 * $supply} {
            error "trip_readings: the reset was still closed ($reset V) at strobe $index"
        }
    }
    list $differences $levels
}

# The latch's trip point from strobes at known input differences (cal less
# vref): midway between the highest difference read low and the lowest read
# high. cmp must read clearly low or high, and the two sets must not overlap.
proc latch_trip {differences levels supply} {
    set differences [measure::numbers $differences "latch_trip differences"]
    set levels      [measure::numbers $levels "latch_trip levels"]
    set supply      [measure::number $supply "latch_trip supply"]
    if {[llength $differences] != [llength $levels]} {
        error "latch_trip: [llength $differences] differences but [llength $levels] levels"
    }
    set lows  {}
    set highs {}
    foreach difference $differences level $levels {
        if {$level < 0.2 * $supply} {
            lappend lows $difference
        } elseif {$level > 0.8 * $supply} {
            lappend highs $difference
        } else {
            error "latch_trip: cmp at $level V is undecided at a difference of $difference V"
        }
    }
    if {[llength $lows] == 0 || [llength $highs] == 0} {
        error "latch_trip: cmp never [expr {[llength $lows] ? {rose} : {fell}}], the trip point lies outside [tcl::mathfunc::min {*}$differences] to [tcl::mathfunc::max {*}$differences] V"
    }
    set highest_low [tcl::mathfunc::max {*}$lows]
    set lowest_high [tcl::mathfunc::min {*}$highs]
    if {$highest_low >= $lowest_high} {
        error "latch_trip: cmp read low at $highest_low V and high at $lowest_high V"
    }
    expr {($highest_low + $lowest_high) / 2.0}
}

# Node figures from the node deck. Each cycle's reset opens a hold after
# sa_clk falls, and the deck reads the node early, a fixed time after that
# release, and late, a fixed time after the fall. Cycles 1 and 2 integrate
# branch 0 at one code, cycle 2 with a known current added. The added current
# over the change of slope is the node's capacitance, and cycle 1
# extrapolated back to its release is the reset's step. With no branch
# selected the copy pulls vref down through the closed reset, and that drop
# over the node's sink is the ladder's resistance. The mean hold of the four
# cycles is the model's reset hold.
# Two readings are kept for the record. first_error is cycle 0's late reading
# against the prediction from these figures. Cycle 0 follows the drop, which
# has recovered by the end of the hold, so it is predicted as cycle 1.
# code_kick is cycle 3's late reading less cycle 1's, since cycle 3 toggles
# the MSB and an ideal current takes its step back.
proc node_figures {node sink injection early late window} {
    foreach name {sink injection early late window} {
        set $name [measure::number [set $name] "node_figures $name"]
    }
    if {!($early > 0 && $late > $early && $window > $late)} {
        error "node_figures: read times $early and $late s must lie inside the window of $window s"
    }
    if {$injection == 0} {
        error "node_figures: no current added"
    }
    if {$sink <= 0} {
        error "node_figures: node sink of $sink A"
    }

    # Cycle 0 feeds only a figure for the record, so only the fitted cycles
    # must stay clear of the clamps.
    set readings {}
    foreach cycle {0 1 2 3} {
        foreach when {early late} {
            set value [measure::need $node node${cycle}_$when]
            if {$cycle > 0 && abs($value) > 0.25} {
                error "node_figures: cycle $cycle reads $value V against vref, near the node's clamps"
            }
            dict set readings $cycle $when $value
        }
        set hold [measure::need $node node${cycle}_hold]
        if {$hold <= 0} {
            error "node_figures: cycle $cycle's reset opened $hold s after sa_clk fell"
        }
        if {$hold + $early >= $late} {
            error "node_figures: cycle $cycle's hold of $hold s leaves the early reading at or after the late one"
        }
        dict set readings $cycle span [expr {$late - $hold - $early}]
        dict set readings $cycle hold $hold
    }
    lassign [measure::need $node reset_vref free_vref] reset_vref free_vref

    set slope1 [expr {([dict get $readings 1 late] - [dict get $readings 1 early]) / [dict get $readings 1 span]}]
    set slope2 [expr {([dict get $readings 2 late] - [dict get $readings 2 early]) / [dict get $readings 2 span]}]
    if {$injection * ($slope2 - $slope1) <= 0} {
        error "node_figures: an added [expr {$injection * 1e9}] nA moved the slope from $slope1 to $slope2 V/s"
    }
    set farads [expr {$injection / ($slope2 - $slope1)}]

    set ohms [expr {($free_vref - $reset_vref) / $sink}]
    if {$ohms <= 0} {
        error "node_figures: vref reads $reset_vref V in the reset and $free_vref V free, so the copy did not pull it down"
    }

    # the reset's own droop with the branch selected is the model's already
    set start [expr {[dict get $readings 1 early] - $slope1 * $early}]
    set step  [expr {$start - $slope1 * $farads * $ohms}]

    set hold 0.0
    foreach cycle {0 1 2 3} {
        set hold [expr {$hold + [dict get $readings $cycle hold] / 4.0}]
    }
    set predicted [expr {$start + $slope1 * ($late - [dict get $readings 0 hold])}]
    dict create node_farads $farads reset_charge [expr {$step * $farads}] ladder_ohms $ohms \
        reset_hold $hold reset_step $step first_error [expr {[dict get $readings 0 late] - $predicted}] \
        code_kick [expr {[dict get $readings 3 late] - [dict get $readings 1 late]}]
}

# Change of the bases' ratio to the units between two held-code runs, as a
# fraction. Every branch counts, and a change common to all currents cancels.
proc held_ratio_offset {held reference} {
    set ratios {}
    foreach run [list $held $reference] {
        set bases 0.0
        set steps 0.0
        foreach branch {0 1 2 3} {
            lassign [measure::need $run out${branch}_code0 out${branch}_code31] base full
            set bases [expr {$bases + $base}]
            set steps [expr {$steps + $full - $base}]
        }
        if {$bases <= 0 || $steps <= 0} {
            error "held_ratio_offset: bases of $bases A and steps of $steps A"
        }
        lappend ratios [expr {$bases / $steps}]
    }
    expr {[lindex $ratios 0] / [lindex $ratios 1] - 1.0}
}

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Area of the instances of a SPICE file whose names match a glob pattern, W
# times L summed over them, in um2. A series stack or a parallel group counts
# with its whole area. A length written as {149*rtemp} counts as 149.
proc instance_area {path pattern} {
    set area  0.0
    set found 0
    set line_number 0
    foreach line [measure::read_lines $path] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || ![string match -nocase $pattern [lindex $fields 0]]} {
            continue
        }
        set size {}
        foreach name {w l} {
            if {![regexp -nocase "\\m$name=(\\S+)" $line -> text]} {
                error "$path:$line_number: [lindex $fields 0] has no $name="
            }
            regexp {^\{([^*]+)\*rtemp\}$} $text -> text
            lappend size [measure::number $text "$path:$line_number, [lindex $fields 0] $name"]
        }
        set area [expr {$area + [lindex $size 0] * [lindex $size 1]}]
        incr found
    }
    if {$found == 0} {
        error "$path: no instance matches $pattern"
    }
    return $area
}

# The parts that the mismatch study draws, from the cells
proc cell_sizes {cells} {
    set parts {
        base                 dist_mirror.sp  XMS0
        unit                 trim_array.sp   {XMS0[a-d]}
        master_pmos          master.sp       {XMP2[ab]}
        master_nmos          master.sp       XMN2
        copy                 compare.sp      Xcopy_low
        half                 compare.sp      {Xhalf_[0-9]*}
        master_resistor      master.sp       XR1
        copy_resistor        compare.sp      {Xcopy_r[ab]}
    }
    set sizes {}
    foreach {name file pattern} $parts {
        dict set sizes $name [instance_area [file join $cells $file] $pattern]
    }
    return $sizes
}

# ----------------------------------------------------------------------------
# Mismatch study
# ----------------------------------------------------------------------------
# Share of draws in which any branch ended its search at code 0 or 31, %
proc out_of_range_pct {table} {
    set columns {}
    foreach branch {0 1 2 3} {
        lappend columns [measure::need $table code$branch]
    }
    set count [tcl::mathfunc::max {*}[lmap column $columns {llength $column}]]
    if {$count == 0} {
        error "out_of_range_pct: no draws"
    }
    set edge 0
    for {set draw 0} {$draw < $count} {incr draw} {
        set hit 0
        foreach column $columns {
            set code [lindex $column $draw]
            if {$code eq "" || $code != round($code) || $code < 0 || $code > 31} {
                error "out_of_range_pct: draw [expr {$draw + 1}] has \"$code\" for a 5-bit code"
            }
            if {$code == 0 || $code == 31} {
                set hit 1
            }
        }
        incr edge $hit
    }
    expr {100.0 * $edge / $count}
}

# Figures of a draws table: the 99.865th percentile and the median of each
# spread, the yield against the specification and the share out of range
proc study_figures {table draws limit_pct} {
    set figures {}
    foreach {name column} {
        spread calibrated_pct  pretrim untrimmed_pct  cold cold_pct  hot hot_pct
    } {
        set values [measure::need $table $column]
        if {[llength $values] != $draws} {
            error "study_figures: $column holds [llength $values] of $draws draws"
        }
        dict set figures ${name}_pct        [measure::percentile $values 99.865]
        dict set figures ${name}_median_pct [measure::percentile $values 50]
    }
    dict set figures yield_pct [measure::yield_pct [dict get $table calibrated_pct] $limit_pct]
    dict set figures out_of_range_pct [out_of_range_pct $table]
    return $figures
}
