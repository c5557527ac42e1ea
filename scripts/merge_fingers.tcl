# ============================================================================
# merge_fingers.tcl  parallel fingers of an extracted block merged
# ============================================================================
# Magic extracts every finger of a common-centroid array as its own device,
# which makes a whole-circuit calibration several times slower. Fingers with
# the same nets, length and finger width are merged into one device with the
# summed width, nf and junctions, so the kit draws one mismatch value of the
# summed area, as for the schematic's device. Dummies with drain, gate and
# source on one net carry nothing and are dropped, as LVS drops them, whatever
# their body. Magic gives such a dummy the whole area of its node once more,
# which would double the junction of a summing node. Every other line is kept
# as it is.
#
#   tclsh merge_fingers.tcl EXTRACTED.spice MERGED.spice

namespace eval merge {
    variable number_pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[tgkmunpf])?$}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable summed {ad as pd ps w}
    variable known  {ad as pd ps w l nf m}
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
proc merge::value {text where} {
    variable number_pattern
    variable scales
    if {![regexp -nocase $number_pattern $text -> mantissa suffix]} {
        error "$where: \"$text\" is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    expr {$mantissa * $scale}
}

# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------
# Continuation lines are joined to the line that they continue.
proc merge::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "line \"$line\" continues nothing"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc merge::is_transistor {fields} {
    expr {[string match -nocase x* [lindex $fields 0]] && [llength $fields] >= 6 &&
          [regexp {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]}
}

# name, nets, model and a dictionary of its parameters
proc merge::parse_transistor {fields where} {
    variable known
    lassign $fields name drain gate source body model
    set parameters [dict create nf 1.0 m 1.0]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $field -> key text]} {
            error "$where: cannot parse \"$field\""
        }
        set key [string tolower $key]
        if {$key ni $known} {
            error "$where: unknown parameter \"$key\""
        }
        dict set parameters $key [value $text "$where, $key"]
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$where: no $key"
        }
    }
    if {[dict get $parameters m] != 1.0} {
        error "$where: m = [dict get $parameters m], only single devices are merged"
    }
    list $name $drain $gate $source $body $model $parameters
}

# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------
proc merge::netlist {text} {
    variable summed
    set groups [dict create]
    set order  {}
    set subckt 0
    set ends   0
    set line_number 0

    foreach line [logical_lines $text] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt* [lindex $fields 0]]} {
            incr subckt
        }
        if {[string match -nocase .ends* [lindex $fields 0]]} {
            incr ends
        }
        if {![is_transistor $fields]} {
            lappend order [list line $line]
            continue
        }

        lassign [parse_transistor $fields "line $line_number"] \
            name drain gate source body model parameters
        if {$drain eq $gate && $gate eq $source} {
            continue
        }

        # drain and source are interchangeable, so the pair is sorted
        set length [dict get $parameters l]
        set finger [expr {[dict get $parameters w] / [dict get $parameters nf]}]
        set key [list $model $gate $body [lsort [list $drain $source]] \
                     [format %.6g $length] [format %.6g $finger]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain gate $gate \
                source $source body $body model $model l $length nf 0.0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0 w 0.0]
            lappend order [list device $key]
        }
        set group [dict get $groups $key]
        if {$drain ne [dict get $group drain]} {
            foreach {near far} {ad as pd ps} {
                set swap [dict get $parameters $near]
                dict set parameters $near [dict get $parameters $far]
                dict set parameters $far $swap
            }
        }
        foreach item [concat $summed nf] {
            if {[dict exists $parameters $item]} {
                dict set group $item [expr {[dict get $group $item] + [dict get $parameters $item]}]
            }
        }
        dict set groups $key $group
    }

    if {$subckt != 1 || $ends != 1} {
        error "expected one .subckt and one .ends, found $subckt and $ends"
    }
    if {[dict size $groups] == 0} {
        error "no transistors"
    }

    set output {}
    foreach item $order {
        switch -- [lindex $item 0] {
            line   { lappend output [lindex $item 1] }
            device { lappend output [device_line [dict get $groups [lindex $item 1]]] }
        }
    }
    return [join $output \n]\n
}

proc merge::device_line {group} {
    dict with group {
        set nf_count [expr {round($nf)}]
        return [format "%s %s %s %s %s %s ad=%.6g as=%.6g pd=%.6g ps=%.6g w=%.6g l=%.6g nf=%d" \
            $name $drain $gate $source $body $model $ad $as $pd $ps $w $l $nf_count]
    }
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    }
    lassign $arguments source target
    if {![file isfile $source]} {
        error "$source: no such file"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$source: file is empty"
    }
    if {[catch {netlist $text} merged]} {
        error "$source: $merged"
    }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel $merged
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[catch {merge::main $argv} message]} {
        puts stderr "merge_fingers.tcl: $message"
        exit 1
    }
}
