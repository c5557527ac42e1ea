# ============================================================================
# states_measure.tcl  low states from the state bench's sweeps and runs
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]

namespace eval states {
    # A state is low when an output or the master current is below this
    # share of its operating value. The operating point moves less than 2%
    # over the supply and the trickle states seen so far held 0.5% to 3% of
    # it, so half sits far from both.
    variable low_share   0.5

    # starting states from the sweeps, at most, for a corner and a code
    variable state_limit 3

    # the operating point of the reference run must drop at least this share
    # of UT ln K across the master's resistor
    variable resistor_share 0.5

    variable quantities {iout0 iout1 iout2 iout3 master}

    # windows of the ramp run: after the slow power-up, then after each dip
    variable windows {ramp dip0_short dip0_long dip05_short dip05_long dip09_short dip09_long}
}

# ----------------------------------------------------------------------------
# Operating values
# ----------------------------------------------------------------------------
# A reference that is itself a low state would hide every other one, so the
# reference run must show the master's resistor drop of an operating point.
proc states::reference {path celsius} {
    variable quantities
    variable resistor_share
    set figures [measure::read_figures $path]
    set reference [dict create]
    foreach name $quantities {
        set value [measure::need $figures $name]
        if {$value <= 0} {
            error "$path: $name = $value is not positive"
        }
        dict set reference $name $value
    }
    set celsius [measure::number $celsius "temperature"]
    set thermal [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set needed  [expr {$resistor_share * $thermal * log(4.0)}]
    set drop    [measure::need $figures resistor]
    if {$drop < $needed} {
        error "$path: resistor drop $drop V is under $needed V, so the reference run is not at the operating point"
    }
    return $reference
}

# 1 when any quantity is below its share of the reference
proc states::is_low {values reference} {
    variable quantities
    variable low_share
    foreach name $quantities {
        set value [measure::number [measure::need $values $name] "$name"]
        if {$value < $low_share * [dict get $reference $name]} {
            return 1
        }
    }
    return 0
}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
# Indices of the low points of a supply sweep, which must hold every point
# from one end to the other.
proc states::sweep_low {path reference from to step} {
    variable quantities
    set table [measure::read_table $path]
    set name [lindex [dict keys $table] 0]
    if {$name ne "v-sweep"} {
        error "$path: first column is \"$name\", not v-sweep"
    }
    set supply [dict get $table $name]
    measure::check_sweep $supply $from $to
    set expected [expr {int(round(($to - $from) / $step)) + 1}]
    if {[llength $supply] != $expected} {
        error "$path: [llength $supply] points, expected $expected"
    }
    set low {}
    for {set index 0} {$index < $expected} {incr index} {
        set values [dict create]
        foreach quantity $quantities {
            dict set values $quantity [lindex [measure::need $table $quantity] $index]
        }
        if {[is_low $values $reference]} {
            lappend low $index
        }
    }
    list $table $low
}

# Runs of consecutive indices, as first and last
proc states::segments {indices} {
    set segments {}
    set first {}
    set last  {}
    foreach index [lsort -integer -unique $indices] {
        if {$first ne "" && $index == $last + 1} {
            set last $index
            continue
        }
        if {$first ne ""} {
            lappend segments [list $first $last]
        }
        set first $index
        set last  $index
    }
    if {$first ne ""} {
        lappend segments [list $first $last]
    }
    return $segments
}

# One starting point for each run of low points, the one with the least
# master current, for the first state_limit runs in supply order
proc states::starts {table low} {
    variable state_limit
    set master [measure::need $table master]
    set starts {}
    foreach segment [segments $low] {
        if {[llength $starts] >= $state_limit} {
            break
        }
        lassign $segment first last
        set best $first
        for {set index $first} {$index <= $last} {incr index} {
            if {[lindex $master $index] < [lindex $master $best]} {
                set best $index
            }
        }
        lappend starts $best
    }
    return $starts
}

# ----------------------------------------------------------------------------
# Initial conditions
# ----------------------------------------------------------------------------
# Node voltages of one sweep point from wrdata of every vector. The scale,
# branch currents and device vectors are not nodes.
proc states::node_voltages {path index} {
    set lines [measure::read_lines $path]
    set header {}
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $header] == 0} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$line_number: [llength $fields] fields, header has [llength $header]"
        }
        lappend rows $fields
    }
    if {[llength $header] == 0} {
        error "$path: no header line of vector names"
    }
    if {$index < 0 || $index >= [llength $rows]} {
        error "$path: no point $index among [llength $rows]"
    }
    set row [lindex $rows $index]
    set nodes [dict create]
    foreach name $header value $row {
        if {$name eq "v-sweep" || [regexp {[#@()\[\]]} $name]} {
            continue
        }
        if {[dict exists $nodes $name]} {
            error "$path: node $name appears twice"
        }
        dict set nodes $name [measure::number $value "$path, node $name"]
    }
    if {[dict size $nodes] == 0} {
        error "$path: no node voltages"
    }
    return $nodes
}

# Gmin stepping can leave a node of the kit's poly resistor at hundreds of
# volts, where its model holds the node there. A start is taken between the
# rails instead. Returns the nodes and how many moved by over 0.1 V.
proc states::clamp {nodes low high} {
    set moved 0
    set result [dict create]
    dict for {name value} $nodes {
        set limited [expr {min(max($value, $low), $high)}]
        if {abs($limited - $value) > 0.1} {
            incr moved
        }
        dict set result $name $limited
    }
    list $result $moved
}

# ----------------------------------------------------------------------------
# Tally
# ----------------------------------------------------------------------------
# Figures of a finished bench folder. Every run that the sweeps and the ramp
# call for must have left its end values, or the tally fails.
proc states::tally {folder words celsius from to step} {
    variable windows
    set references [dict create]
    set low_points 0
    set runs 0
    set low_runs 0
    foreach word $words {
        set reference [reference [file join $folder reference_$word.txt] $celsius]
        dict set references $word $reference
        lassign [sweep_low [file join $folder sweep_$word.txt] $reference $from $to $step] table low
        incr low_points [llength $low]
        foreach index [starts $table $low] {
            set ends [measure::read_figures [file join $folder state_${word}_$index.txt]]
            incr runs
            incr low_runs [is_low $ends $reference]
        }
    }

    # The ramp and dips run at the last code.
    set reference [dict get $references [lindex $words end]]
    set ends [measure::read_figures [file join $folder ramp.txt]]
    foreach window $windows {
        set values [dict create]
        foreach {name value} $ends {
            if {[regexp "^(.+)_$window\$" $name -> quantity]} {
                dict set values $quantity $value
            }
        }
        incr runs
        incr low_runs [is_low $values $reference]
    }
    dict create low_dc_points $low_points state_runs $runs low_states $low_runs
}
