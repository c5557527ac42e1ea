# ============================================================================
# measure.tcl  figures from bench tables for post scripts
# ============================================================================
package provide olobias_measure 1.0

namespace eval measure {
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable edge_tolerance 1e-3
    variable gap_ratio      4.0
    variable interp_slack   1e-9
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
# Decimal notation only. Tcl itself would also take nan, inf and hex, none of
# which a bench writes for a good result.
proc measure::number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$what: \"$text\" is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) == Inf} {
        error "$what: \"$text\" is not finite"
    }
    return $value
}

proc measure::numbers {values what} {
    if {[catch {llength $values} count]} {
        error "$what: not a list"
    }
    set result {}
    set index 0
    foreach value $values {
        lappend result [number $value "$what, item $index"]
        incr index
    }
    return $result
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
proc measure::read_lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        error "$path: file is empty"
    }
    return [split $text \n]
}

# Header of vector names, then one row per point, as wrdata writes them with
# wr_singlescale and wr_vecnames set
proc measure::read_table {path} {
    set names {}
    set rows  0
    set line_number 0
    foreach line [read_lines $path] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set where "$path:$line_number"

        # header
        if {[llength $names] == 0} {
            foreach field $fields {
                if {[string is double -strict $field]} {
                    error "$where: no header line of vector names"
                }
                if {$field in $names} {
                    error "$where: column \"$field\" appears twice"
                }
                lappend names $field
            }
            set columns [dict create]
            foreach name $names {
                dict set columns $name {}
            }
            continue
        }

        # data rows
        if {[llength $fields] != [llength $names]} {
            error "$where: [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names field $fields {
            dict lappend columns $name [number $field "$where, column $name"]
        }
        incr rows
    }

    if {$rows < 2} {
        error "$path: $rows data rows, at least 2 needed"
    }
    return $columns
}

# Lines of "name value" or "name = value"
proc measure::read_figures {path} {
    set figures [dict create]
    set line_number 0
    foreach line [read_lines $path] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set where "$path:$line_number"
        if {![regexp {^\s*([^\s=]+)\s*(?:=|\s)\s*([^\s=]+)\s*$} $line -> name text]} {
            error "$where: cannot parse \"[string trim $line]\""
        }
        if {[dict exists $figures $name]} {
            error "$where: figure \"$name\" given twice"
        }
        dict set figures $name [number $text "$where, figure $name"]
    }
    return $figures
}

proc measure::need {values args} {
    if {[llength $args] == 0} {
        error "need: no names asked for"
    }
    if {[catch {dict size $values}]} {
        error "need: not a dictionary"
    }
    set result {}
    foreach name $args {
        if {![dict exists $values $name]} {
            error "need: no \"$name\" among [lsort [dict keys $values]]"
        }
        lappend result [dict get $values $name]
    }
    if {[llength $args] == 1} {
        return [lindex $result 0]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
proc measure::median {values} {
    set sorted [lsort -real $values]
    set count  [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# ngspice keeps the last good plot after a failed analysis, so a short or
# holed sweep is the sign of a failure and not of a smaller request.
proc measure::check_sweep {xs from to} {
    variable edge_tolerance
    variable gap_ratio
    set xs   [numbers $xs "check_sweep"]
    set from [number $from "check_sweep start"]
    set to   [number $to "check_sweep end"]
    set span [expr {abs($to - $from)}]
    if {$span == 0} {
        error "check_sweep: start and end are both $from"
    }
    if {[llength $xs] < 2} {
        error "check_sweep: [llength $xs] points, at least 2 needed"
    }

    # monotonic
    set direction [expr {$to > $from ? 1 : -1}]
    set steps {}
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set step [expr {[lindex $xs $k] - [lindex $xs $k-1]}]
        if {$step * $direction <= 0} {
            error "check_sweep: not strictly monotonic from $from to $to at point $k ([lindex $xs $k-1] then [lindex $xs $k])"
        }
        lappend steps [expr {abs($step)}]
    }

    # ends
    set first [lindex $xs 0]
    set last  [lindex $xs end]
    if {abs($first - $from) > $edge_tolerance * $span} {
        error "check_sweep: starts at $first, expected $from"
    }
    if {abs($last - $to) > $edge_tolerance * $span} {
        error "check_sweep: ends at $last, expected $to (truncated or failed analysis)"
    }

    # gaps
    set limit [expr {$gap_ratio * [median $steps]}]
    set k 1
    foreach step $steps {
        if {$step > $limit} {
            error "check_sweep: gap of $step between [lindex $xs $k-1] and [lindex $xs $k], over $gap_ratio times the median step"
        }
        incr k
    }
    return
}

# The last point of an ngspice sweep can miss its end by rounding, so a point
# within interp_slack of the span past either end is taken as the end.
proc measure::interp {xs ys x} {
    variable interp_slack
    set xs [numbers $xs "interp xs"]
    set ys [numbers $ys "interp ys"]
    set x  [number $x "interp x"]
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "interp: $count x values but [llength $ys] y values"
    }
    if {$count < 2} {
        error "interp: $count points, at least 2 needed"
    }

    # order
    set direction [expr {[lindex $xs 1] > [lindex $xs 0] ? 1 : -1}]
    for {set k 1} {$k < $count} {incr k} {
        if {([lindex $xs $k] - [lindex $xs $k-1]) * $direction <= 0} {
            error "interp: x values not strictly monotonic at point $k"
        }
    }
    if {$direction < 0} {
        set xs [lreverse $xs]
        set ys [lreverse $ys]
    }

    # range
    set low   [lindex $xs 0]
    set high  [lindex $xs end]
    set slack [expr {$interp_slack * ($high - $low)}]
    if {$x < $low - $slack || $x > $high + $slack} {
        error "interp: $x outside the range $low to $high"
    }
    if {$x <= $low} {
        return [lindex $ys 0]
    }
    if {$x >= $high} {
        return [lindex $ys end]
    }

    set k 1
    while {$x > [lindex $xs $k]} {
        incr k
    }
    lassign [lrange $xs $k-1 $k] x0 x1
    lassign [lrange $ys $k-1 $k] y0 y1
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
proc measure::spread_pct {values} {
    set values [numbers $values "spread_pct"]
    set count  [llength $values]
    if {$count < 2} {
        error "spread_pct: $count values, at least 2 needed"
    }
    set high [tcl::mathfunc::max {*}$values]
    set low  [tcl::mathfunc::min {*}$values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    if {$mean <= 0} {
        error "spread_pct: mean $mean is not positive"
    }
    expr {($high - $low) / $mean * 100.0}
}

proc measure::worst_error_pct {values references} {
    set values     [numbers $values "worst_error_pct values"]
    set references [numbers $references "worst_error_pct references"]
    set count [llength $values]
    if {$count == 0} {
        error "worst_error_pct: no values"
    }
    if {[llength $references] == 1} {
        set references [lrepeat $count [lindex $references 0]]
    } elseif {[llength $references] != $count} {
        error "worst_error_pct: $count values but [llength $references] references"
    }
    set worst 0.0
    foreach value $values reference $references {
        if {$reference <= 0} {
            error "worst_error_pct: reference $reference is not positive"
        }
        set worst [expr {max($worst, abs($value / $reference - 1.0) * 100.0)}]
    }
    return $worst
}

# Worst excursion of each output from its final value, over a window in which
# the output's highest and lowest values are known
proc measure::excursion_pct {highs lows finals} {
    set highs  [numbers $highs "excursion_pct highs"]
    set lows   [numbers $lows "excursion_pct lows"]
    set finals [numbers $finals "excursion_pct finals"]
    set count [llength $finals]
    if {$count == 0} {
        error "excursion_pct: no values"
    }
    if {[llength $highs] != $count || [llength $lows] != $count} {
        error "excursion_pct: [llength $highs] highs and [llength $lows] lows for $count finals"
    }
    set worst 0.0
    foreach high $highs low $lows final $finals {
        if {$final <= 0} {
            error "excursion_pct: final value $final is not positive"
        }
        if {$low > $high} {
            error "excursion_pct: low $low above high $high"
        }
        set worst [expr {max($worst, abs($high / $final - 1.0) * 100.0,
                                     abs($low / $final - 1.0) * 100.0)}]
    }
    return $worst
}

proc measure::variation_pct {xs ys from to xnom} {
    check_sweep $xs $from $to
    set ys [numbers $ys "variation_pct y"]
    if {[llength $ys] != [llength $xs]} {
        error "variation_pct: [llength $xs] x values but [llength $ys] y values"
    }
    set nominal [interp $xs $ys $xnom]
    if {$nominal == 0} {
        error "variation_pct: value at $xnom is zero"
    }
    set high [tcl::mathfunc::max {*}$ys]
    set low  [tcl::mathfunc::min {*}$ys]
    expr {($high - $low) / abs($nominal) * 100.0}
}

# Ties go to the first label
proc measure::worst {pairs} {
    if {[catch {llength $pairs} count]} {
        error "worst: not a list"
    }
    if {$count == 0} {
        error "worst: no values"
    }
    if {$count % 2} {
        error "worst: odd list, expected label value pairs"
    }
    set worst_label {}
    set worst_value {}
    foreach {label value} $pairs {
        set value [number $value "worst, label $label"]
        if {$worst_value eq "" || $value > $worst_value} {
            set worst_label $label
            set worst_value $value
        }
    }
    list $worst_label $worst_value
}

# Nearest rank: the least value with at least the share p of the values at
# or below it
proc measure::percentile {values share_pct} {
    set values [numbers $values "percentile"]
    set count  [llength $values]
    if {$count == 0} {
        error "percentile: no values"
    }
    set share_pct [number $share_pct "percentile share"]
    if {$share_pct <= 0 || $share_pct > 100} {
        error "percentile: share $share_pct % is outside 0 to 100"
    }
    set rank [expr {int(ceil($share_pct / 100.0 * $count))}]
    lindex [lsort -real $values] [expr {max($rank, 1) - 1}]
}

# Share of values at or below the limit
proc measure::yield_pct {values limit} {
    set values [numbers $values "yield_pct"]
    set count  [llength $values]
    if {$count == 0} {
        error "yield_pct: no values"
    }
    set limit [number $limit "yield_pct limit"]
    set good 0
    foreach value $values {
        if {$value <= $limit} {
            incr good
        }
    }
    expr {100.0 * $good / $count}
}

# Largest difference between two sets of trim codes, in steps
proc measure::worst_code_error {codes references} {
    set codes      [numbers $codes "worst_code_error codes"]
    set references [numbers $references "worst_code_error references"]
    set count [llength $codes]
    if {$count == 0} {
        error "worst_code_error: no codes"
    }
    if {[llength $references] != $count} {
        error "worst_code_error: $count codes but [llength $references] references"
    }
    set worst 0
    foreach code $codes reference $references {
        foreach value [list $code $reference] {
            if {$value != round($value) || $value < 0 || $value > 31} {
                error "worst_code_error: $value is not a 5-bit code"
            }
        }
        set worst [expr {max($worst, abs(round($code) - round($reference)))}]
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
# Time from the input's one crossing of level, in the direction edge, to the
# gate's last entry into the band of tolerance about its rail, within the
# window from to to. The rail is read at the same instants as the gate,
# because it moves when the gates switch. A gate that ends the window outside
# the band raises the error code MEASURE UNSETTLED, any other fault a plain
# error.
proc measure::settle_time {table input edge level gate rail tolerance from to} {
    set what "settle_time of $gate"
    lassign [need $table time $input $gate $rail] times inputs gates rails
    foreach column [list $inputs $gates $rails] {
        if {[llength $column] != [llength $times]} {
            error "$what: columns of unequal length"
        }
    }
    set times [numbers $times "$what, time"]
    set level     [number $level "$what, level"]
    set tolerance [number $tolerance "$what, tolerance"]
    set from      [number $from "$what, window start"]
    set to        [number $to "$what, window end"]
    if {$edge ni {rise fall}} {
        error "$what: edge \"$edge\" is neither rise nor fall"
    }
    if {$tolerance <= 0 || $to <= $from} {
        error "$what: tolerance $tolerance or window $from to $to is empty"
    }
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $times $k] <= [lindex $times $k-1]} {
            error "$what: time not strictly increasing at row $k"
        }
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "$what: the run covers [lindex $times 0] to [lindex $times end], not the window $from to $to"
    }

    # window, with one row beyond each end
    set first 0
    while {[lindex $times $first+1] <= $from} {
        incr first
    }
    set final [expr {$count - 1}]
    while {[lindex $times $final-1] >= $to} {
        incr final -1
    }
    set times  [lrange $times $first $final]
    set inputs [numbers [lrange $inputs $first $final] "$what, $input"]
    set gates  [numbers [lrange $gates $first $final] "$what, $gate"]
    set rails  [numbers [lrange $rails $first $final] "$what, $rail"]
    set count  [llength $times]

    # input edge
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    set crossings {}
    for {set k 1} {$k < $count} {incr k} {
        set t0 [lindex $times $k-1]
        set t1 [lindex $times $k]
        if {$t1 < $from || $t0 > $to} {
            continue
        }
        set v0 [expr {[lindex $inputs $k-1] - $level}]
        set v1 [expr {[lindex $inputs $k] - $level}]
        if {($v0 < 0 && $v1 >= 0) || ($v0 > 0 && $v1 <= 0)} {
            set at [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
            if {$at >= $from && $at <= $to} {
                lappend crossings [expr {$v1 > $v0 ? 1 : -1}] $at
            }
        }
    }
    if {[llength $crossings] == 0} {
        error "$what: $input does not cross $level between $from and $to"
    }
    if {[llength $crossings] > 2} {
        error "$what: $input crosses $level [expr {[llength $crossings] / 2}] times between $from and $to"
    }
    lassign $crossings direction start
    if {$direction != $sign} {
        error "$what: $input [expr {$sign > 0 ? "falls" : "rises"}] at $start, where it should $edge"
    }

    # distance from the rail, from the input edge to the window's end
    set offset [expr {[interp $times $gates $start] - [interp $times $rails $start]}]
    if {abs($offset) <= $tolerance} {
        error "$what: already within $tolerance of $rail when $input crosses at $start"
    }
    set points [list $start $offset]
    for {set k 0} {$k < $count} {incr k} {
        set t [lindex $times $k]
        if {$t > $start && $t <= $to} {
            lappend points $t [expr {[lindex $gates $k] - [lindex $rails $k]}]
        }
    }
    set last [lindex $points end]
    if {abs($last) > $tolerance} {
        return -code error -errorcode {MEASURE UNSETTLED} \
            "$what: [format %.4g $last] V from $rail at [lindex $points end-1], outside $tolerance"
    }

    # last entry into the band
    set outside 0
    for {set k 2} {$k < [llength $points]} {incr k 2} {
        if {abs([lindex $points $k+1]) > $tolerance} {
            set outside $k
        }
    }
    lassign [lrange $points $outside $outside+3] t0 e0 t1 e1
    set band [expr {$e0 > 0 ? $tolerance : -$tolerance}]
    set settled [expr {$t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]
    expr {$settled - $start}
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# The sign-off tool counts a non-numeric figure as a failed row.
proc measure::emit {name value} {
    if {![regexp {^[^\s=]+$} $name]} {
        error "emit: bad figure name \"$name\""
    }
    if {[catch {number $value "emit"} number]} {
        puts "$name = failed"
    } else {
        puts [format "%s = %.6g" $name $number]
    }
    return
}

proc measure::run {script_body} {
    set code [catch {uplevel 1 $script_body} result options]
    if {$code == 0 || $code == 2} {
        return $result
    }
    if {$code != 1} {
        set result "break or continue outside a loop"
    }
    set script [expr {[info exists ::argv0] ? [file tail $::argv0] : "post script"}]
    puts stderr "$script: $result"
    flush stdout
    exit 1
}
