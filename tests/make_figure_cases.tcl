# ============================================================================
# make_figure_cases.tcl  generator of the post script case folders
# ============================================================================
set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file normalize [info script]]] make_trial_cases.tcl]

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

# ngspice print with numdgt=10, as the sign-off runs set it. Tcl takes nan
# for a double, so only a leading digit marks a value to format.
proc raw_text {values} {
    set text ""
    foreach {name value} $values {
        if {[regexp {^[-+]?[0-9.]} $value]} {
            set value [format %.10e $value]
        }
        append text "$name = $value\n"
    }
    return $text
}

proc write_raw {name values} {
    write_text [file join [folder $name] cal_raw.txt] [raw_text $values]
}

# wrdata with wr_singlescale and wr_vecnames, ngspice 45 defaults
proc table_text {names rows} {
    set text ""
    foreach name $names {
        append text [format " %-15s" $name]
    }
    append text \n
    foreach row $rows {
        foreach value $row {
            if {[regexp {^[-+]?[0-9.]} $value]} {
                append text [format "% .8e " $value]
            } else {
                append text " $value "
            }
        }
        append text \n
    }
    return $text
}

# ----------------------------------------------------------------------------
# Calibration results
# ----------------------------------------------------------------------------
# Each output's highest and lowest value after done are given as factors of
# its final value, which is the calibrated one.
proc raw {done pre post supply copy release end {highs {1 1 1 1}} {lows {1 1 1 1}}} {
    set values [list done_cycles $done]
    foreach branch {0 1 2 3} value $pre {
        lappend values pre$branch $value
    }
    foreach branch {0 1 2 3} value $post {
        lappend values post$branch $value
    }
    lappend values supply $supply copy $copy master_release $release master_end $end
    foreach branch {0 1 2 3} word {11 12 13 14} {
        lappend values word$branch $word
    }
    lappend values pon_first 0.9412 pout_first 0.4571 pcasc_first 0.8305 \
        pon_end 0.9400 pout_end 0.4580 pcasc_end 0.8280
    foreach branch {0 1 2 3} value $post high $highs low $lows {
        lappend values high$branch [expr {$value * $high}] \
            low$branch [expr {$value * $low}] end$branch $value
    }
    return $values
}

proc without {values name} {
    dict remove $values $name
}

proc replaced {values name value} {
    dict set values $name $value
    return $values
}

# known answers, worked out in test_figures.tcl
set worst_first [raw 28.25 {1.76e-7 2.24e-7 2.06e-7 1.94e-7} \
    {1.92e-7 1.952e-7 1.95e-7 2.018e-7} 1.5e-6 2.0e-7 9.62e-8 9.6e-8 \
    {1.0 1.001 1.0 1.003} {0.994 1.0 0.998 1.0}]
write_raw cal_worst_first $worst_first
write_raw cal_worst_last [raw 27.5 {2.24e-7 2.06e-7 1.94e-7 1.76e-7} \
    {2.018e-7 1.95e-7 1.952e-7 1.92e-7} 1.2e-6 2.0e-7 9.62e-8 9.6e-8 \
    {1.003 1.0 1.001 1.0} {1.0 0.998 1.0 0.994}]
write_raw cal_worst_high [raw 30 {2.28e-7 2.62e-7 2.46e-7 2.64e-7} \
    {2.45e-7 2.6e-7 2.525e-7 2.425e-7} 1.8e-6 2.5e-7 1.21e-7 1.2e-7 \
    {1.008 1.0 1.0 1.0} {0.995 1.0 1.0 1.0}]

# comparison node waveforms, with a charge error on trials 6, then 3 and 17
file copy -force [trialcase::write trial_one_low {6 -2e-3}] [file join $cases cal_worst_first cal_wave]
file copy -force [trialcase::write trial_worst_last {3 -3e-3 17 4e-3}] [file join $cases cal_worst_last cal_wave]
file copy -force [trialcase::write trial_worst_first {3 4e-3 17 -3e-3}] [file join $cases cal_worst_high cal_wave]
write_raw cal_no_wave $worst_first

# damaged results
set lines [split [raw_text $worst_first] \n]
set cut   [lsearch $lines post3*]
write_text [file join [folder cal_truncated] cal_raw.txt] [join [lrange $lines 0 $cut-1] \n]\n

set post1 [lsearch $lines post1*]
set joined [lindex $lines $post1][lindex $lines $post1+1]
write_text [file join [folder cal_garbled] cal_raw.txt] \
    [join [lreplace $lines $post1 $post1+1 $joined] \n]

write_raw cal_nan              [replaced $worst_first post2 nan]
write_raw cal_no_done_cycles   [without $worst_first done_cycles]
write_raw cal_no_low           [without $worst_first low2]

# ----------------------------------------------------------------------------
# Start-up results
# ----------------------------------------------------------------------------
set settled [raw 28.5 {1.76e-7 2.24e-7 2.06e-7 1.94e-7} \
    {1.31e-7 2.0e-7 2.5e-7 2.99e-7} 1.5e-6 2.0e-7 1.005e-7 1.0e-7]
write_raw startup_settled        $settled
write_raw startup_release_high   [replaced $settled master_release 1.015e-7]
write_raw startup_release_low    [replaced $settled master_release 0.985e-7]
write_raw startup_low_first      [replaced $settled post0 1.29e-7]
write_raw startup_low_last       [replaced [replaced $settled post0 2.99e-7] post3 1.29e-7]
write_raw startup_high_first     [replaced [replaced $settled post0 3.01e-7] post3 1.31e-7]
write_raw startup_high_last      [replaced $settled post3 3.01e-7]
write_raw startup_no_master_end  [without $settled master_end]
write_raw startup_no_pout_first  [without $settled pout_first]

# ----------------------------------------------------------------------------
# Held-code ramps
# ----------------------------------------------------------------------------
# Every output is straight lines through its own level at the operating
# point, with the change over the ramp given in percent of that level. Each
# table carries the time and 45 mV across the master's resistor, as the
# linearized transient writes them.
set words   {0 15 31}
set levels  {0 1.5e-7 15 2.0e-7 31 2.5e-7}
set offsets {1.0 1.01 0.99 1.005}
set drop    0.045

# supply lines rise at a positive change and fall at a negative one
set supply_change {
    0  {1.0  0.6  0.3   0.45}
    15 {0.5  -0.8 0.2   0.35}
    31 {0.4  0.7  -0.25 0.9}
}
set compliance_change {
    0  {0.5  0.3  0.2  0.15}
    15 {0.25 0.1  0.35 0.4}
    31 {0.3  0.2  0.15 0.45}
}

proc level {word branch} {
    expr {[dict get $::levels $word] * [lindex $::offsets $branch]}
}

# 1.62 V to 1.98 V in 15 mV steps, 5 us apart, the operating point at step
# 12
proc supply_rows {word changes {last 24}} {
    set rows {}
    for {set step 0} {$step <= $last} {incr step} {
        set row [list [expr {1.2e-3 + 5e-6 * $step}] [expr {1.62 + 0.015 * $step}]]
        foreach branch {0 1 2 3} change $changes {
            set slope [expr {$change / 100.0 / 2.0}]
            lappend row [expr {[level $word $branch] * (1.0 + $slope * ($step - 12) / 12.0)}]
        }
        foreach branch {0 1 2 3} {
            lappend row [expr {[lindex $row 1] - [sum_drop $word $branch $step]}]
        }
        lappend row $::drop
        lappend rows $row
    }
    return $rows
}

# Each summing node sits 0.35 V and a few mV under vdd, less where the case
# puts its one low point at 0.30 V.
set low_point {}
proc sum_drop {word branch step} {
    if {$::low_point eq [list $word $branch $step]} {
        return 0.30
    }
    expr {0.35 + 0.002 * $branch + 0.001 * $step}
}

# 0.2 V to 1.1 V in 50 mV steps, 0.6 V at step 8, every output at the same
# voltage. A tenth of the change is a rise below 0.6 V and the rest a fall
# above it, so the level at 0.6 V differs from both ends and from its
# neighbours.
proc compliance_rows {word changes {last 18}} {
    set rows {}
    for {set step 0} {$step <= $last} {incr step} {
        set volts [expr {0.2 + 0.05 * $step}]
        set row [list [expr {1.2e-3 + 5e-6 * $step}] $volts $volts $volts $volts]
        foreach branch {0 1 2 3} change $changes {
            set fraction [expr {$change / 100.0}]
            if {$step <= 8} {
                set scale [expr {1.0 + 0.1 * $fraction * (8 - $step) / 8.0}]
            } else {
                set scale [expr {1.0 - 0.9 * $fraction * ($step - 8) / 10.0}]
            }
            lappend row [expr {[level $word $branch] * $scale}]
        }
        lappend row $::drop
        lappend rows $row
    }
    return $rows
}

set supply_names {time v(vdd) i(vout0) i(vout1) i(vout2) i(vout3)
    v(xdut.sum0) v(xdut.sum1) v(xdut.sum2) v(xdut.sum3) v(xdut.xmaster.xcore.rsrc)}
set compliance_names {time v(iout0) v(iout1) v(iout2) v(iout3)
    i(vout0) i(vout1) i(vout2) i(vout3) v(xdut.xmaster.xcore.rsrc)}

proc write_hold {name supply compliance} {
    set path [folder $name]
    foreach word $::words {
        write_text [file join $path supply_$word] \
            [table_text $::supply_names [supply_rows $word [dict get $supply $word]]]
        write_text [file join $path compliance_$word] \
            [table_text $::compliance_names [compliance_rows $word [dict get $compliance $word]]]
    }
    return $path
}

# worst 1 % and 0.5 % on the first output of code 0, then on the last of code
# 31, and the lowest summing node at the first or the last point
set low_point {0 0 0}
write_hold hold_worst_first $supply_change $compliance_change

set supply_last     $supply_change
set compliance_last $compliance_change
dict set supply_last     0  {0.9  0.6  0.3   0.45}
dict set supply_last     31 {0.4  0.7  -0.25 1.0}
dict set compliance_last 0  {0.45 0.3  0.2  0.15}
dict set compliance_last 31 {0.3  0.2  0.15 0.5}
set low_point {31 3 24}
write_hold hold_worst_last $supply_last $compliance_last
set low_point {0 0 0}

# transient stopped at 0.8 V, as ngspice leaves a failed analysis
set path [write_hold hold_short_sweep $supply_change $compliance_change]
write_text [file join $path compliance_15] [table_text $compliance_names \
    [compliance_rows 15 [dict get $compliance_change 15] 12]]

# supply ramp stopped at 1.8 V
set path [write_hold hold_short_supply $supply_change $compliance_change]
write_text [file join $path supply_31] [table_text $supply_names \
    [supply_rows 31 [dict get $supply_change 31] 12]]

set path [write_hold hold_missing_file $supply_change $compliance_change]
file delete [file join $path compliance_31]

set path [write_hold hold_nan $supply_change $compliance_change]
set rows [supply_rows 15 [dict get $supply_change 15]]
lset rows 4 3 nan
write_text [file join $path supply_15] [table_text $supply_names $rows]

# a supply table without one summing node's column
set path [write_hold hold_no_sum $supply_change $compliance_change]
set names [lreplace $supply_names 8 8]
set rows {}
foreach row [supply_rows 15 [dict get $supply_change 15]] {
    lappend rows [lreplace $row 8 8]
}
write_text [file join $path supply_15] [table_text $names $rows]

# The supply ramp at code 0 drops into a low state near its top, where the
# resistor carries 5 mV.
set path [write_hold hold_low_state $supply_change $compliance_change]
set rows [supply_rows 0 [dict get $supply_change 0]]
lset rows 22 end 0.005
write_text [file join $path supply_0] [table_text $supply_names $rows]
