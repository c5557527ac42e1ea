# ============================================================================
# make_state_cases.tcl  generator of the state bench case folders
# ============================================================================
set cases [file join [file dirname [file normalize [info script]]] cases]

# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------
proc folder {name} {
    set path [file join $::cases $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# ngspice print with numdgt=10
proc figures_text {values} {
    set text ""
    foreach {name value} $values {
        if {[regexp {^[-+]?[0-9.]} $value]} {
            set value [format %.10e $value]
        }
        append text "$name = $value\n"
    }
    return $text
}

# wrdata with wr_singlescale and wr_vecnames
proc table_text {names rows} {
    set text ""
    foreach name $names {
        append text [format " %-17s" $name]
    }
    append text \n
    foreach row $rows {
        foreach value $row {
            if {[regexp {^[-+]?[0-9.]} $value]} {
                append text [format " %.10e " $value]
            } else {
                append text " $value "
            }
        }
        append text \n
    }
    return $text
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------
# Operating values: outputs of 150 nA at code 0 and 250 nA at code 31, a
# master current of 100 nA and 45 mV across its resistor.
set operating {0 1.5e-7 31 2.5e-7}
set master    1.0e-7
set resistor  0.045

proc reference_values {word} {
    set output [dict get $::operating $word]
    list iout0 $output iout1 $output iout2 $output iout3 $output \
        master $::master resistor $::resistor
}

# 1.62 V to 1.98 V in 10 mV steps. Each low point is given as index and a
# list of five factors of the operating values, outputs then master.
proc sweep_rows {word lows {last 36}} {
    set output [dict get $::operating $word]
    set rows {}
    for {set index 0} {$index <= $last} {incr index} {
        set factors {1.0 1.0 1.0 1.0 1.0}
        if {[dict exists $lows $index]} {
            set factors [dict get $lows $index]
        }
        set row [list [expr {1.62 + 0.01 * $index}]]
        foreach factor [lrange $factors 0 3] {
            lappend row [expr {$output * $factor}]
        }
        lappend row [expr {$::master * [lindex $factors 4]}]
        lappend rows $row
    }
    return $rows
}

proc write_sweep {path word lows {last 36}} {
    write_text [file join $path sweep_$word.txt] \
        [table_text {v-sweep iout0 iout1 iout2 iout3 master} [sweep_rows $word $lows $last]]
}

# end values of a run, each a factor of the operating value
proc end_values {word factors {suffix ""}} {
    set output [dict get $::operating $word]
    set values {}
    foreach branch {0 1 2 3} factor [lrange $factors 0 3] {
        lappend values iout$branch$suffix [expr {$output * $factor}]
    }
    lappend values master$suffix [expr {$::master * [lindex $factors 4]}] \
        resistor$suffix [expr {$::resistor * [lindex $factors 4]}]
    return $values
}

set windows {ramp dip0_short dip0_long dip05_short dip05_long dip09_short dip09_long}

# Ramp run at code 31, every window at the operating point unless given
proc write_ramp {path {lows {}}} {
    set values {}
    foreach window $::windows {
        set factors {1.0 1.0 1.0 1.0 1.0}
        if {[dict exists $lows $window]} {
            set factors [dict get $lows $window]
        }
        lappend values {*}[end_values 31 $factors _$window]
    }
    write_text [file join $path ramp.txt] [figures_text $values]
}

proc write_references {path} {
    foreach word {0 31} {
        write_text [file join $path reference_$word.txt] [figures_text [reference_values $word]]
    }
}

# ----------------------------------------------------------------------------
# Bench folders
# ----------------------------------------------------------------------------
# No low point, every ramp window at the operating point
set path [folder states_good]
write_references $path
write_sweep $path 0 {}
write_sweep $path 31 {}
write_ramp $path

# Code 0: points 3 to 5 low on the first output (the least master current at
# 4), and point 20 low on the master alone. The run from 4 ends at 40% on
# output 0, the run from 20 recovers. Ramp windows all at the operating point.
set low_first {
    3  {0.45 1.0 1.0 1.0 0.9}
    4  {0.30 1.0 1.0 1.0 0.8}
    5  {0.40 1.0 1.0 1.0 0.95}
    20 {1.0 1.0 1.0 1.0 0.45}
}
set path [folder states_low_first]
write_references $path
write_sweep $path 0 $low_first
write_sweep $path 31 {}
write_text [file join $path state_0_4.txt]  [figures_text [end_values 0 {0.4 1.0 1.0 1.0 1.0}]]
write_text [file join $path state_0_20.txt] [figures_text [end_values 0 {1.0 1.0 1.0 1.0 0.99}]]
write_ramp $path

# Code 31: points 30 to 32 low on the last output (the least master current
# at 32), whose run ends at 45% on the master. The last dip window ends at
# 40% on output 3, the other windows at the operating point.
set low_last {
    30 {1.0 1.0 1.0 0.45 0.95}
    31 {1.0 1.0 1.0 0.40 0.9}
    32 {1.0 1.0 1.0 0.35 0.85}
}
set path [folder states_low_last]
write_references $path
write_sweep $path 0 {}
write_sweep $path 31 $low_last
write_text [file join $path state_31_32.txt] [figures_text [end_values 31 {1.0 1.0 1.0 1.0 0.45}]]
write_ramp $path {dip09_long {1.0 1.0 1.0 0.4 1.0}}

# Values at exactly half of the operating value are not low, just under it
# they are.
set path [folder states_edge]
write_references $path
write_sweep $path 0 {7 {0.5 0.5 0.5 0.5 0.5} 8 {1.0 1.0 0.4999 1.0 1.0}}
write_sweep $path 31 {}
write_text [file join $path state_0_8.txt] [figures_text [end_values 0 {0.5 0.5 0.5 0.5 0.5}]]
write_ramp $path {ramp {1.0 1.0 1.0 1.0 0.4999}}

# Four runs of low points at code 0, of which three are run
set four {
    2  {0.1 1.0 1.0 1.0 0.1}
    10 {0.1 1.0 1.0 1.0 0.2}
    11 {0.1 1.0 1.0 1.0 0.1}
    18 {0.1 1.0 1.0 1.0 0.3}
    30 {0.1 1.0 1.0 1.0 0.1}
}
set path [folder states_capped]
write_references $path
write_sweep $path 0 $four
write_sweep $path 31 {}
foreach index {2 11 18} {
    write_text [file join $path state_0_$index.txt] [figures_text [end_values 0 {0.1 1.0 1.0 1.0 0.1}]]
}
write_ramp $path

# ----------------------------------------------------------------------------
# Damaged folders
# ----------------------------------------------------------------------------
# run from a low point missing
set path [folder states_no_run]
foreach name [glob -directory [file join $cases states_low_first] *] {
    file copy $name $path
}
file delete [file join $path state_0_20.txt]

# sweep stopped at 1.80 V, as ngspice leaves a failed analysis
set path [folder states_short_sweep]
write_references $path
write_sweep $path 0 {}
write_sweep $path 31 {} 18
write_ramp $path

# sweep in 20 mV steps
set path [folder states_coarse_sweep]
write_references $path
write_sweep $path 0 {}
set rows {}
foreach row [sweep_rows 31 {}] {
    if {round(([lindex $row 0] - 1.62) / 0.01) % 2 == 0} {
        lappend rows $row
    }
}
write_text [file join $path sweep_31.txt] [table_text {v-sweep iout0 iout1 iout2 iout3 master} $rows]
write_ramp $path

# nan in the sweep's master column
set path [folder states_nan]
write_references $path
write_sweep $path 31 {}
set rows [sweep_rows 0 {}]
lset rows 12 5 nan
write_text [file join $path sweep_0.txt] [table_text {v-sweep iout0 iout1 iout2 iout3 master} $rows]
write_ramp $path

# the ramp run stopped before its last dip window
set path [folder states_short_ramp]
write_references $path
write_sweep $path 0 {}
write_sweep $path 31 {}
set values {}
foreach window [lrange $windows 0 end-1] {
    lappend values {*}[end_values 31 {1.0 1.0 1.0 1.0 1.0} _$window]
}
write_text [file join $path ramp.txt] [figures_text $values]

# a reference run that stayed in a low state: 5 mV across the resistor
set path [folder states_low_reference]
write_references $path
write_text [file join $path reference_0.txt] [figures_text \
    [lreplace [reference_values 0] end end 0.005]]
write_sweep $path 0 {}
write_sweep $path 31 {}
write_ramp $path

# 19 mV across the resistor, an operating point at 27 C but not at 70 C
set path [folder states_reference]
write_text [file join $path reference_19mv.txt] [figures_text \
    [lreplace [reference_values 0] end end 0.019]]

# a reference run without its master current
set path [folder states_no_master]
write_references $path
write_text [file join $path reference_31.txt] [figures_text \
    [lreplace [reference_values 31] 8 9]]
write_sweep $path 0 {}
write_sweep $path 31 {}
write_ramp $path

# two ramp lines run together
set path [folder states_garbled]
write_references $path
write_sweep $path 0 {}
write_sweep $path 31 {}
write_ramp $path
set lines [split [string trimright [read [set channel [open [file join $path ramp.txt]]]][close $channel] \n] \n]
set joined [lindex $lines 3][lindex $lines 4]
write_text [file join $path ramp.txt] [join [lreplace $lines 3 4 $joined] \n]\n

# ----------------------------------------------------------------------------
# Node voltages
# ----------------------------------------------------------------------------
# wrdata of every vector after a sweep: the scale twice, two nodes, a branch
# current and a device vector
set names {v-sweep vdd v-sweep xdut.pbias vvdd#branch {@m.xdut.xm1[id]} xdut.xmaster.xcore.sense}
set rows {}
for {set index 0} {$index < 3} {incr index} {
    set supply [expr {1.62 + 0.01 * $index}]
    lappend rows [list $supply $supply $supply [expr {$supply - 0.8}] -1e-7 1e-7 [expr {0.1 * $index}]]
}
set path [folder states_nodes]
write_text [file join $path nodes_good.txt] [table_text $names $rows]
lset rows 1 3 inf
write_text [file join $path nodes_inf.txt] [table_text $names $rows]
write_text [file join $path nodes_short_row.txt] [table_text $names [list [lindex $rows 0] [lrange [lindex $rows 2] 0 end-1]]]
write_text [file join $path nodes_twice.txt] [table_text {v-sweep xdut.pbias xdut.pbias} {{1.62 0.8 0.8} {1.63 0.81 0.81}}]
write_text [file join $path nodes_no_node.txt] [table_text {v-sweep vvdd#branch} {{1.62 -1e-7} {1.63 -1e-7}}]
