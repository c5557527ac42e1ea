# ============================================================================
# drivers.tcl  steering and select gate settling, slow drivers
# ============================================================================

source [file join [file dirname [info script]] deck.tcl]

# Branch 0's code bits rise together and fall, then its select rises and
# falls, long after the start-up has released (about 40 us). Each edge has a
# window of its own, long enough for a slow gate to settle and be measured.
set first_edge   300e-6
set edge_spacing 20e-6
set edge_time    10e-9
set tolerance    0.01
set shift_sigmas 4.0

# With the free time step the settle times read up to 3.4 ns long against a
# run at reltol=1e-4, so an unloaded source sets a time point every
# grid_step through the first grid_span of each window.
set grid_step 2e-9
set grid_span 160e-9

set bits {0 1 2 3 4}

# ----------------------------------------------------------------------------
# Driver devices
# ----------------------------------------------------------------------------
# A driver is a MOS of trim_array whose drain or source is a gate net or an
# inner net of a driver. The devices are found by their nets, because the
# extraction names them afresh.
set driver_nets {^(on[0-4]|off[0-4]|gate_cal|gate_out|true[0-4]|comp[0-4]|sel_true|sel_comp)$}
set driver_ends {^(vdd|vss|pon|pout|sel|code[0-4])$}

# Lines of one subcircuit as lists of lower-case words, continuations joined
proc subckt_lines {text name} {
    set joined {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $joined]} {
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set body {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            if {$inside} {
                error "$name is defined twice"
            }
            set inside 1
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return $body
        }
        if {$inside} {
            lappend body $words
        }
    }
    error "no complete .subckt $name"
}

# One {name kind width length} for each driver device, in um
proc driver_devices {text} {
    global driver_nets driver_ends
    set devices {}
    foreach words [subckt_lines $text trim_array] {
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__[np]fet_01v8$}]
        if {$model eq ""} {
            continue
        }
        set name [lindex $words 0]
        if {[lsearch -exact $words $model] != 5} {
            error "trim_array: $name does not have four nodes before its model"
        }
        lassign [lrange $words 1 4] drain gate source body
        if {![regexp $driver_nets $drain] && ![regexp $driver_nets $source]} {
            continue
        }
        foreach node [list $drain $source] {
            if {![regexp $driver_nets $node] && ![regexp $driver_ends $node]} {
                error "trim_array: driver $name reaches $node, which is neither a rail nor an input"
            }
        }

        set values [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                dict set values $key $value
            }
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "trim_array: driver $name has no $key"
            }
        }
        foreach key {m mult} {
            if {[dict exists $values $key] && [dict get $values $key] != 1} {
                error "trim_array: driver $name has $key=[dict get $values $key]"
            }
        }
        set kind [expr {[string match *nfet* $model] ? "nfet" : "pfet"}]
        lappend devices [list $name $kind \
            [measure::number [dict get $values w] "$name w"] \
            [measure::number [dict get $values l] "$name l"]]
    }
    return $devices
}

proc device_sizes {devices} {
    set sizes {}
    foreach device $devices {
        lassign $device name kind width length
        lappend sizes [format "%s W=%g L=%g" $kind $width $length]
    }
    return [lsort $sizes]
}

proc size_counts {devices} {
    set counts [dict create]
    foreach size [device_sizes $devices] {
        dict incr counts $size
    }
    return $counts
}

proc size_text {devices} {
    set parts {}
    dict for {size count} [size_counts $devices] {
        lappend parts "$count $size"
    }
    join $parts ", "
}

# ----------------------------------------------------------------------------
# Threshold shifts
# ----------------------------------------------------------------------------
# Sigma of vth0 is the greater of the kit's two forms. The libs.ref model
# cards give slope / sqrt(W L) with the slope of the size's bin (the bins of
# W=0.42, 1 and 2 at one length share their slope), from
# sky130_fd_pr__nfet_01v8__mismatch.corner.spice and its pfet twin. The
# combined models that ngspice runs multiply the nfet's draw by
# (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999), 4.15 at W=0.42
# L=0.15, so that form is the greater one for the nfets.
set card_slopes {
    nfet 0.15 3.356e-3
    nfet 0.25 3.356e-3
    nfet 0.5  3.356e-3
    pfet 0.15 7.356e-3
    pfet 0.25 7.356e-3
    pfet 0.5  5.856e-3
}
set combined_slopes {nfet 3.356e-3 pfet 5.856e-3}

proc sigma_volts {kind width length} {
    global card_slopes combined_slopes
    if {[lsearch -real -exact {0.42 1 2} $width] < 0} {
        error "no mismatch slope for a $kind of W=$width"
    }
    set card ""
    foreach {slope_kind slope_length slope} $card_slopes {
        if {$slope_kind eq $kind && abs($slope_length - $length) < 1e-6} {
            set card $slope
        }
    }
    if {$card eq ""} {
        error "no mismatch slope for a $kind of L=$length"
    }
    set area [expr {$width * $length}]
    set combined [expr {[dict get $combined_slopes $kind] / sqrt($area)}]
    if {$kind eq "nfet"} {
        set combined [expr {$combined * (0.064 / $length + 0.992)
                                      * (0.245 / $width + 0.965)
                                      * (0.056 / $area + 0.999)}]
    }
    expr {max($card / sqrt($area), $combined)}
}

# delvto adds to vth0, so an nfet is slowed by a positive shift and a pfet by
# a negative one
proc shift_volts {kind width length} {
    global shift_sigmas
    set shift [expr {$shift_sigmas * [sigma_volts $kind $width $length]}]
    expr {$kind eq "nfet" ? $shift : -$shift}
}

proc device_path {device} {
    lassign $device name kind
    return "@m.xdut.xtrim0.$name.msky130_fd_pr__${kind}_01v8\[delvto\]"
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
proc edge_start {index} {
    global first_edge edge_spacing
    expr {$first_edge + $index * $edge_spacing}
}

# Each edge's index, direction and, for every gate, its input and its rail
proc edges {} {
    global bits
    set code_rise {}
    set code_fall {}
    foreach bit $bits {
        lappend code_rise code$bit on$bit pon code$bit off$bit vdd
        lappend code_fall code$bit on$bit vdd code$bit off$bit pon
    }
    list \
        0 rise $code_rise \
        1 fall $code_fall \
        2 rise {sel0 gate_cal pout sel0 gate_out vdd} \
        3 fall {sel0 gate_cal vdd  sel0 gate_out pout}
}

proc pulse_source {name first second} {
    global edge_time
    set points [list 0 0 \
        [format %.9g [edge_start $first]] 0 \
        [format %.9g [expr {[edge_start $first] + $edge_time}]] {{vdd}} \
        [format %.9g [edge_start $second]] {{vdd}} \
        [format %.9g [expr {[edge_start $second] + $edge_time}]] 0]
    return "vd_$name d_$name 0 pwl($points)\n"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The IP comes first for its mismatch draws. Branches 1 to 3 hold code 15 and
# the copy is enabled, so the comparison node sits in reset at vref as in a
# calibration. Only Xtrim0's drivers are shifted.
proc drivers_deck {devices} {
    global folder bits grid_step grid_span dut_lines harness_lines
    set text [deck_head "olobias-trim gate drivers"]
    append text ".include [file join $folder harness.sp]\n"
    append text $dut_lines $harness_lines
    append text {
vd_sel1     d_sel1     0 0
vd_sel2     d_sel2     0 0
vd_sel3     d_sel3     0 0
vd_copy_en  d_copy_en  0 pwl(0 0 10u {vdd})
vd_sa_clk   d_sa_clk   0 0
vd_done     d_done     0 0
}
    foreach bit $bits {
        append text [pulse_source code$bit 0 1]
    }
    append text [pulse_source sel0 2 3]
    for {set bit 5} {$bit < 20} {incr bit} {
        set level [expr {$bit % 5 < 4 ? "pwl(0 0 10u {vdd})" : "0"}]
        append text "vd_code$bit d_code$bit 0 $level\n"
    }

    # time points
    set grid "0 0"
    foreach index {0 1 2 3} {
        for {set step 0} {$step * $grid_step <= $grid_span} {incr step} {
            append grid " [format %.12g [expr {[edge_start $index] + $step * $grid_step}]] 0"
        }
    }
    append text "vgrid grid 0 pwl($grid)\n"

    # threshold shifts, read back after each alter
    append text ".control\n"
    set index 0
    set redirect >
    foreach device $devices {
        lassign $device name kind width length
        set path [device_path $device]
        append text "let before$index = $path\n"
        append text "let shifted$index = before$index + [format %.6g [shift_volts $kind $width $length]]\n"
        append text "alter $path = shifted$index\n"
        append text "let after$index = $path\n"
        append text "print before$index after$index $redirect driver_shifts.txt\n"
        set redirect >>
        incr index
    }

    # transient and waveforms
    set gates {gate_cal gate_out}
    foreach bit $bits {
        lappend gates on$bit off$bit
    }
    set codes [lmap bit $bits {string cat code $bit}]
    set saved [list vdd xdut.pon xdut.pout sel0 {*}$codes]
    foreach gate $gates {
        lappend saved xdut.xtrim0.$gate
    }
    append text "save $saved\n"
    append text "tran 1n [format %.9g [edge_start 4]] 0 1u uic\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "let pon = v(xdut.pon)\nlet pout = v(xdut.pout)\n"
    foreach gate $gates {
        append text "let $gate = v(xdut.xtrim0.$gate)\n"
    }
    append text "wrdata drivers_wave.txt vdd pon pout sel0 $codes $gates\n"
    append text ".endc\n.end\n"
    return $text
}

proc check_shifts {devices path} {
    set figures [measure::read_figures $path]
    set index 0
    foreach device $devices {
        lassign $device name kind width length
        lassign [measure::need $figures before$index after$index] before after
        set wanted [shift_volts $kind $width $length]
        if {abs($after - $before - $wanted) > 1e-6} {
            error "$name: delvto went from $before to $after, not by $wanted"
        }
        incr index
    }
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# A gate still outside its band at the end of its window is a failed figure
# of a good run. Any other fault ends the run with no figures.
measure::run {
    prepare_includes
    write_top

    set devices   [driver_devices [read_text $env(SIGNOFF_NETLIST)]]
    set schematic [driver_devices [read_text [file join $root cells trim_array.sp]]]
    if {[device_sizes $devices] ne [device_sizes $schematic]} {
        error "the simulated trim_array has [llength $devices] driver devices\
               ([size_text $devices]), its schematic [llength $schematic]\
               ([size_text $schematic])"
    }
    dict for {size count} [size_counts $devices] {
        lassign $size kind width length
        scan "$width $length" "W=%g L=%g" width length
        puts [format "shifted: %2d %s, delvto %+.1f mV" $count $size \
            [expr {1e3 * [shift_volts $kind $width $length]}]]
    }

    foreach name {driver_shifts.txt drivers_wave.txt} {
        file delete -force [file join $folder $name]
    }
    run_deck drivers [drivers_deck $devices]
    check_shifts $devices [file join $folder driver_shifts.txt]

    set table [measure::read_table [file join $folder drivers_wave.txt]]
    set half  [expr {[measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"] / 2.0}]
    set times {}
    foreach {index edge gates} [edges] {
        set from [expr {[edge_start $index] - 1e-6}]
        set to   [expr {[edge_start [expr {$index + 1}]] - 1e-6}]
        foreach {input gate rail} $gates {
            set figure ${gate}_[expr {$rail eq "vdd" ? "rise" : "fall"}]_ns
            try {
                set seconds [measure::settle_time $table $input $edge $half \
                    $gate $rail $tolerance $from $to]
                lappend times $figure [expr {$seconds * 1e9}]
            } trap {MEASURE UNSETTLED} message {
                puts "$figure unsettled: $message"
                lappend times $figure failed
            }
        }
    }

    foreach {figure value} $times {
        measure::emit $figure $value
    }
    if {"failed" in $times} {
        measure::emit settle_ns failed
    } else {
        measure::emit settle_ns [lindex [measure::worst $times] 1]
    }
}
