# ============================================================================
# model.tcl  model fit, model codes, mismatch study and base sweep
# ============================================================================

source [file join [file dirname [info script]] model_fit.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# model currents at the transistor codes must give the calibrated outputs
# within this, %
set consistency_limit_pct 0.1

# mismatch study
set draws     4000
set draw_seed 20261
set spec_spread_pct 1.5

# base sweep: gate areas in um2 and common base offsets against the units
set sweep_areas   {5 7 10 14 20 28 40 80 118 400}
set sweep_offsets {0 -0.08 0.06}
set held_limit_pct  2.4
set range_limit_pct 0.135

# ----------------------------------------------------------------------------
# Held-code steps
# ----------------------------------------------------------------------------
# Every branch holds the same code, stepped through 0 and each bit alone after
# the power-up has settled. The copy is enabled and the comparison node is
# held at a third of the supply, the ladder's vref, so the copy, the
# half-step sink and the node's leakage are read at the calibration's
# operating point. No branch is selected and the latch clock is idle.
set step_codes {0 1 2 4 8 16 31}
set first_read 460e-6
set step_time  50e-6
set read_time  20e-6

proc step_start {index} {
    global first_read step_time read_time
    return [expr {$first_read + $read_time + ($index - 1) * $step_time}]
}

proc read_window {index} {
    global first_read step_time read_time
    set to [expr {$first_read + $read_time + $index * $step_time}]
    return [list [expr {$to - $read_time}] $to]
}

proc code_source {bit} {
    global step_codes
    set branch_bit [expr {$bit % 5}]
    set points "0 0"
    set level 0
    for {set index 0} {$index < [llength $step_codes]} {incr index} {
        set code [lindex $step_codes $index]
        set next [expr {($code >> $branch_bit) & 1}]
        if {$index > 0 && $next != $level} {
            set at [step_start $index]
            append points " [format %.9g $at] {[expr {$level ? {vdd} : 0}]}"
            append points " [format %.9g [expr {$at + 10e-9}]] {[expr {$next ? {vdd} : 0}]}"
        } elseif {$index == 0 && $next} {
            set points "0 0 10u {vdd}"
        }
        set level $next
    }
    return "vd_code$bit d_code$bit 0 pwl($points)"
}

proc held_steps_deck {} {
    global folder step_codes dut_lines harness_lines
    set text [deck_head "olobias-trim held code steps"]
    append text ".include [file join $folder harness.sp]\n"
    append text $dut_lines
    append text {
* Comparison node held at the ladder's nominal vref
vnode  xdut.cal 0 pwl(0 0 10u {vdd/3})

vd_sel0     d_sel0     0 0
vd_sel1     d_sel1     0 0
vd_sel2     d_sel2     0 0
vd_sel3     d_sel3     0 0
vd_copy_en  d_copy_en  0 pwl(0 0 10u {vdd})
vd_sa_clk   d_sa_clk   0 0
vd_done     d_done     0 0
}
    for {set bit 0} {$bit < 20} {incr bit} {
        append text "[code_source $bit]\n"
    }
    append text $harness_lines
    set finish [lindex [read_window [expr {[llength $step_codes] - 1}]] 1]
    append text ".control\n"
    append text "save i(vout0) i(vout1) i(vout2) i(vout3) i(vnode) xdut.xcompare.vref xdut.xmaster.xcore.rsrc\n"
    append text "+ @m.xdut.xcompare.xcopy_casc.msky130_fd_pr__nfet_01v8\[id\]\n"
    append text "+ @m.xdut.xcompare.xhalf_casc.msky130_fd_pr__nfet_01v8\[id\]\n"
    append text "+ @m.xdut.xcompare.xcopy_low.msky130_fd_pr__nfet_01v8\[id\]\n"
    append text "+ @m.xdut.xcompare.xcopy_low.msky130_fd_pr__nfet_01v8\[gm\]\n"
    append text "+ @m.xdut.xmaster.xcore.xmp2a.msky130_fd_pr__pfet_01v8\[id\]\n"
    append text "+ @m.xdut.xmaster.xcore.xmp2a.msky130_fd_pr__pfet_01v8\[gm\]\n"
    append text "tran 100n [format %.9g $finish] 0 1u uic\n"
    append text {
let i_out0 = i(vout0)
let i_out1 = i(vout1)
let i_out2 = i(vout2)
let i_out3 = i(vout3)
let i_node = -i(vnode)
let i_copy = @m.xdut.xcompare.xcopy_casc.msky130_fd_pr__nfet_01v8[id]
let i_half = @m.xdut.xcompare.xhalf_casc.msky130_fd_pr__nfet_01v8[id]
let n_ratio = @m.xdut.xcompare.xcopy_low.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xdut.xcompare.xcopy_low.msky130_fd_pr__nfet_01v8[id])
let p_ratio = @m.xdut.xmaster.xcore.xmp2a.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xdut.xmaster.xcore.xmp2a.msky130_fd_pr__pfet_01v8[id])
let v_ref = v(xdut.xcompare.vref)
let v_resistor = v(xdut.xmaster.xcore.rsrc)
}
    set names {}
    for {set index 0} {$index < [llength $step_codes]} {incr index} {
        set code [lindex $step_codes $index]
        lassign [read_window $index] from to
        set window "from=[format %.9g $from] to=[format %.9g $to]"
        foreach branch {0 1 2 3} {
            append text "meas tran out${branch}_code$code avg i_out$branch $window\n"
            lappend names out${branch}_code$code
        }
    }
    lassign [read_window 0] from to
    set window "from=[format %.9g $from] to=[format %.9g $to]"
    foreach {name vector} {
        node_sink i_node  copy i_copy  half_step i_half  vref v_ref
        nmos_gm_id n_ratio  pmos_gm_id p_ratio  resistor_volts v_resistor
    } {
        append text "meas tran $name avg $vector $window\n"
        lappend names $name
    }
    append text "print $names > held_steps_raw.txt\n.endc\n.end\n"
    return $text
}

# ----------------------------------------------------------------------------
# Comparison node
# ----------------------------------------------------------------------------
# The latch's trip point: the node is driven through 100 kOhm, so that it
# keeps its own capacitance against the latch's kickback, and stepped through
# vref while the latch is strobed every 5 us. The drive's levels are volts
# above a third of the supply. They sit about 20 mV high, because the copy
# draws its current through the 100 kOhm, and lie closest together where the
# nominal trip point (about -5 mV) is. A mismatch draw moves it by tens of mV.
# Each strobe lasts 1 us and comes 4 us after the one before, because the
# reset stays closed for its hold after the strobe (2.6 us at slow_cold), and
# a strobe with the reset still closed would read the node tied to vref.
set trip_start  100e-6
set trip_period 5e-6
set trip_high   1e-6
set trip_levels {-0.059 -0.035 -0.019 -0.007 0.003 0.011 0.018 0.025 0.033 0.043 0.057 0.081}

proc trip_strobe {index} {
    global trip_start trip_period trip_high
    expr {$trip_start + ($index + 1) * $trip_period - $trip_high}
}

# Then the node is let go with the reset closed and no branch selected, so
# that the copy pulls vref down. Branch 0 is selected as the reset opens and
# held at the transistors' code in cycles 0 to 2, with an ideal current added
# in cycle 2, and at that code with its MSB toggled in cycle 3, where an ideal
# current takes back the MSB's step. From cycle 0 on, a further ideal current
# takes back the branch's difference from the node's sink that the held deck
# gives, because a calibrated branch may lie up to a step under the copy and
# the half step, which at fast_hot ramps the node most of the way to a clamp
# in one window. The other branches hold code 15. In every cycle the reset
# opens a hold after sa_clk falls, so each cycle's release is timed, and the
# node is read early, a fixed time after that release, and late, just before
# sa_clk rises again.
set node_period    [expr {1.0 / 32768}]
set node_start     340e-6
set node_early     0.5e-6
set node_late      [expr {$node_period / 2 - 100e-9}]
set node_injection 1.5e-9

proc node_edge {cycle} {
    global node_start node_period
    expr {$node_start + $cycle * $node_period}
}

proc pwl_text {points} {
    set text {}
    foreach {time level} $points {
        lappend text [format %.9g $time] $level
    }
    return "pwl([join $text])"
}

proc node_code_source {bit code code3} {
    set branch_bit [expr {$bit % 5}]
    if {$bit >= 5} {
        set code  15
        set code3 15
    }
    set first [expr {($code  >> $branch_bit) & 1 ? "{vdd}" : 0}]
    set last  [expr {($code3 >> $branch_bit) & 1 ? "{vdd}" : 0}]
    set at [node_edge 3]
    return "vd_code$bit d_code$bit 0 [pwl_text [list 0 0 10e-6 $first $at $first [expr {$at + 1e-9}] $last]]"
}

proc node_deck {code code3 centring injection compensation} {
    global folder dut_lines harness_lines node_period node_early node_late
    global trip_start trip_period trip_levels
    set half [expr {$node_period / 2}]
    set trip_end [expr {$trip_start + [llength $trip_levels] * $trip_period}]

    set text [deck_head "olobias-trim comparison node"]
    append text ".include [file join $folder harness.sp]\n"
    append text $dut_lines

    # drive, a level for each strobe, and its release
    set points [list 0 0 10e-6 {{vdd/3}}]
    set index 0
    foreach level $trip_levels {
        set from [expr {$trip_start + $index * $trip_period}]
        lappend points $from [format "{vdd/3%+g}" $level] [expr {$from + $trip_period - 1e-9}] \
            [format "{vdd/3%+g}" $level]
        incr index
    }
    set release [expr {[node_edge 0] - 20e-6}]
    append text "\nvdrive  drive  0 [pwl_text $points]\n"
    append text "vhold   hold   0 [pwl_text [list 0 1 $release 1 [expr {$release + 1e-9}] 0]]\n"
    append text "sdrive  drive  xdut.cal hold 0 node_drive\n"
    append text ".model node_drive sw vt=0.5 vh=0.2 ron=100k roff=1e15\n"

    # ideal currents into the node
    set points [list 0 0 [node_edge 0] 0 [expr {[node_edge 0] + 1e-9}] $centring \
        [node_edge 2] $centring [expr {[node_edge 2] + 1e-9}] [expr {$centring + $injection}] \
        [node_edge 3] [expr {$centring + $injection}] \
        [expr {[node_edge 3] + 1e-9}] [expr {$centring + $compensation}]]
    append text "iadd    0      xdut.cal [pwl_text $points]\n\n"

    # latch clock, each drive level strobed at the end of its period
    set points [list 0 0]
    set index 0
    foreach level $trip_levels {
        set rise [trip_strobe $index]
        set fall [expr {$trip_start + ($index + 1) * $trip_period}]
        lappend points $rise 0 [expr {$rise + 1e-9}] {{vdd}} $fall {{vdd}} [expr {$fall + 1e-9}] 0
        incr index
    }
    set hold_rise [expr {$trip_end + 2e-6}]
    lappend points $hold_rise 0 [expr {$hold_rise + 1e-9}] {{vdd}}
    for {set cycle 0} {$cycle < 4} {incr cycle} {
        set fall [node_edge $cycle]
        set rise [expr {$fall + $half}]
        lappend points $fall {{vdd}} [expr {$fall + 1e-9}] 0 $rise 0 [expr {$rise + 1e-9}] {{vdd}}
    }
    append text "vd_sa_clk   d_sa_clk   0 [pwl_text $points]\n"

    set at [node_edge 0]
    append text "vd_sel0     d_sel0     0 [pwl_text [list 0 0 $at 0 [expr {$at + 1e-9}] {{vdd}}]]\n"
    append text {vd_sel1     d_sel1     0 0
vd_sel2     d_sel2     0 0
vd_sel3     d_sel3     0 0
vd_copy_en  d_copy_en  0 pwl(0 0 10u {vdd})
vd_done     d_done     0 0
}
    for {set bit 0} {$bit < 20} {incr bit} {
        append text "[node_code_source $bit $code $code3]\n"
    }
    append text $harness_lines

    set finish [expr {[node_edge 3] + $half + 2e-6}]
    append text ".csparam half_supply = {vdd/2}\n"
    append text ".control\n"
    append text "save xdut.cal xdut.xcompare.vref xdut.xcompare.reset sa_clk cmp vdd\n"
    append text "tran 100n [format %.9g $finish] 0 500n uic\n"
    append text "let difference = v(xdut.cal) - v(xdut.xcompare.vref)\n"
    set names {}
    set index 0
    foreach level $trip_levels {
        set rise [trip_strobe $index]
        set before [format %.9g [expr {$rise - 5e-9}]]
        append text "meas tran trip_difference$index find difference at=$before\n"
        append text "meas tran trip_reset$index find v(xdut.xcompare.reset) at=$before\n"
        append text "meas tran trip_cmp$index find v(cmp) at=[format %.9g [expr {$rise + 500e-9}]]\n"
        lappend names trip_difference$index trip_reset$index trip_cmp$index
        incr index
    }

    # hold from sa_clk's fall to the reset's, and the readings
    foreach cycle {0 1 2 3} {
        set after [format %.9g [expr {[node_edge $cycle] - 1e-6}]]
        append text "meas tran sa_fall$cycle when v(sa_clk)=\$&half_supply fall=1 td=$after\n"
        append text "meas tran release$cycle when v(xdut.xcompare.reset)=\$&half_supply fall=1 td=$after\n"
        append text "let node${cycle}_hold = release$cycle - sa_fall$cycle\n"
        append text "let early$cycle = release$cycle + [format %.9g $node_early]\n"
        append text "let late$cycle = sa_fall$cycle + [format %.9g $node_late]\n"
        append text "meas tran node${cycle}_early find difference at=\$&early$cycle\n"
        append text "meas tran node${cycle}_late find difference at=\$&late$cycle\n"
        lappend names node${cycle}_hold node${cycle}_early node${cycle}_late
    }
    set edge [node_edge 0]
    append text "meas tran reset_vref avg v(xdut.xcompare.vref) from=[format %.9g [expr {$edge - 3e-6}]] to=[format %.9g [expr {$edge - 200e-9}]]\n"
    append text "meas tran free_vref avg v(xdut.xcompare.vref) from=\$&early1 to=\$&late1\n"
    append text "meas tran supply avg v(vdd) from=[format %.9g $trip_start] to=[format %.9g $trip_end]\n"
    lappend names reset_vref free_vref supply

    # print lines are kept short
    set redirect >
    for {set first 0} {$first < [llength $names]} {incr first 12} {
        append text "print [lrange $names $first [expr {$first + 11}]] $redirect node_raw.txt\n"
        set redirect >>
    }
    append text ".endc\n.end\n"
    return $text
}

# Runs the node deck about branch 0's code and fits the node's figures
proc node_run {held figures code} {
    global folder trip_levels node_period node_early node_late node_injection
    set sink [measure::need $held node_sink]
    set code3 [expr {$code ^ 16}]

    # The centring current takes back the branch's net current, and the
    # injection has the opposite sign to that net current.
    set net [expr {[model_amps $figures 0 $code] - $sink}]
    set injection [expr {$net > 0 ? -$node_injection : $node_injection}]
    set compensation [expr {[model_amps $figures 0 $code] - [model_amps $figures 0 $code3]}]

    set raw [file join $folder node_raw.txt]
    file delete -force $raw
    run_deck node [node_deck $code $code3 [expr {-$net}] $injection $compensation]
    set node [measure::read_figures $raw]

    lassign [trip_readings $node [llength $trip_levels]] differences levels
    set fit [node_figures $node $sink $injection $node_early $node_late [expr {$node_period / 2}]]
    dict set fit latch_offset [latch_trip $differences $levels [measure::need $node supply]]
    return $fit
}

# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------
# Each bench writes its figures to +out and exits through $fatal on any
# failure, which vvp reports with a non-zero status or a FATAL line.
proc run_vvp {work image out args} {
    global root
    set path [file join $root build $image]
    if {![file exists $path]} {
        error "$path is missing (make all builds it)"
    }
    set log [file join $work [file rootname [file tail $out]].log]
    set out [file join $work $out]
    file delete -force $out
    if {[catch {exec vvp -n $path +out=$out {*}$args > $log 2>@1} message]} {
        error "vvp $image failed: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(FATAL|ERROR|Error).*$} $text bad]} {
        error "vvp $image: $bad (see $log)"
    }
    return $out
}

# One mismatch study about a figures file, with a common base offset at the
# calibration and its further changes at 0 and 70 C. Returns the draws table.
proc mismatch_study {work name figures_path held sizes offset cold_offset hot_offset} {
    global draws draw_seed
    set arguments [list +figures=$figures_path +draws=$draws +seed=$draw_seed \
        +base_offset=$offset +cold_offset=$cold_offset +hot_offset=$hot_offset]
    foreach figure {pmos_gm_id nmos_gm_id resistor_volts} {
        lappend arguments +$figure=[measure::need $held $figure]
    }
    dict for {part area} $sizes {
        lappend arguments +${part}_area=$area
    }
    set out [run_vvp $work model_mismatch.vvp $name.txt {*}$arguments]
    measure::read_table $out
}

# ----------------------------------------------------------------------------
# Base sweep
# ----------------------------------------------------------------------------
# The held deck of a model run, again at 0 and 70 C on that run's netlist,
# gives the change of the bases' ratio to the units with the codes held.
# Returns the two changes as fractions.
proc temperature_offsets {run work held} {
    global env folder
    set init [file normalize [file join $run .. .. .. spice]]
    if {![file isfile [file join $init .spiceinit]]} {
        error "$init holds no .spiceinit of the model run"
    }
    set env(SPICE_USERINIT_DIR) $init
    set env(SIGNOFF_NETLIST) [file join $run cells.spice]
    set header [read_text [file join $run header.spice]]
    if {![regexp -line {^\.temp 27$} $header] || ![regexp -line {^\.param rtemp=\S+$} $header]} {
        error "[file join $run header.spice] is not a run at 27 C with rtemp"
    }
    set offsets {}
    foreach {name celsius} {cold 0 hot 70} {
        set folder [file join $work held_$name]
        file mkdir $folder
        set text [regsub -line {^\.temp 27$} $header ".temp $celsius"]
        set text [regsub -line {^\.param rtemp=\S+$} $text ".param rtemp=[format %.4f [rtemp $celsius]]"]
        write_text [file join $folder header.spice] $text
        set env(SIGNOFF_HEADER) [file join $folder header.spice]
        set env(SIGNOFF_DIR) $folder
        prepare_includes
        write_top
        run_deck held_steps [held_steps_deck]
        set figures [measure::read_figures [file join $folder held_steps_raw.txt]]
        lappend offsets [held_ratio_offset $figures $held]
    }
    return $offsets
}

# Runs the mismatch study over the base's gate area and the common base
# offsets, about the nominal figures of a model run at typical, and writes a
# table of percentiles and out-of-range shares.
proc base_sweep {run table_path} {
    global root sweep_areas sweep_offsets draws spec_spread_pct held_limit_pct range_limit_pct
    set nominal [file join $run nominal.txt]
    set held [measure::read_figures [file join $run held_steps_raw.txt]]
    measure::read_figures $nominal
    set work [file join [file dirname $table_path] draws]
    file mkdir $work
    set sizes [cell_sizes [file join $root cells]]

    lassign [temperature_offsets $run [file dirname $table_path] $held] cold_offset hot_offset
    puts [format "bases against the units, codes held: %+.2f %% at 0 C, %+.2f %% at 70 C" \
        [expr {$cold_offset * 100}] [expr {$hot_offset * 100}]]

    set header [format "%-8s %10s %10s %10s %10s %10s %10s %10s %10s %10s %10s %10s" \
        base_um2 pretrim_pct pretrim_med cal_pct cal_med cold_pct cold_med hot_pct hot_med \
        range_0_pct range_m8_pct range_p6_pct]
    set lines [list $header]
    set held_area  {}
    set range_area {}
    foreach area $sweep_areas {
        dict set sizes base $area
        set row [list $area]
        set ranges {}
        foreach offset $sweep_offsets {
            set name [format "draws_%g_%g" $area $offset]
            set table [mismatch_study $work $name $nominal $held $sizes $offset $cold_offset $hot_offset]
            set study [study_figures $table $draws $spec_spread_pct]
            if {$offset == 0} {
                foreach figure {pretrim_pct pretrim_median_pct spread_pct spread_median_pct
                                cold_pct cold_median_pct hot_pct hot_median_pct} {
                    lappend row [dict get $study $figure]
                }
                set held_pct [expr {max([dict get $study cold_pct], [dict get $study hot_pct])}]
            }
            lappend ranges [dict get $study out_of_range_pct]
        }
        lappend row {*}$ranges
        lappend lines [format "%-8g %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f" {*}$row]
        puts [lindex $lines end]
        if {$held_area eq "" && $held_pct <= $held_limit_pct} {
            set held_area $area
        }
        if {$range_area eq "" && [tcl::mathfunc::max {*}$ranges] <= $range_limit_pct} {
            set range_area $area
        }
    }
    set channel [open $table_path w]
    puts $channel [join $lines \n]
    close $channel
    puts "smallest base with the held-code spread at most $held_limit_pct %: [expr {$held_area eq {} ? {none} : "$held_area um2"}]"
    puts "smallest base with at most $range_limit_pct % of draws out of range at every offset: [expr {$range_area eq {} ? {none} : "$range_area um2"}]"
}

# deck.tcl takes its folder from the environment when it is sourced.
if {[lindex $argv 0] eq "sweep"} {
    measure::run {
        if {[llength $argv] != 3} {
            error "usage: tclsh scripts/model.tcl sweep RUN_FOLDER TABLE"
        }
        set table_path [file normalize [lindex $argv 2]]
        file mkdir [file dirname $table_path]
        set env(SIGNOFF_DIR) [file dirname $table_path]
        source [file join [file dirname [info script]] deck.tcl]
        base_sweep [file normalize [lindex $argv 1]] $table_path
    }
    exit 0
}

# ----------------------------------------------------------------------------
# Fit, codes and mismatch study
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] deck.tcl]

measure::run {
    prepare_includes
    write_top

    set calibration [calibrate]
    set words      [measure::need $calibration word0 word1 word2 word3]
    set calibrated [measure::need $calibration post0 post1 post2 post3]
    foreach branch {0 1 2 3} word $words {
        measure::emit trans_code$branch $word
    }
    measure::emit trans_spread_pct [measure::spread_pct $calibrated]

    set raw [file join $folder held_steps_raw.txt]
    file delete -force $raw
    run_deck held_steps [held_steps_deck]
    set held [measure::read_figures $raw]
    set figures [fit_figures $held]

    # comparison node about branch 0's code
    set node [node_run $held $figures [expr {int(round([lindex $words 0]))}]]
    foreach name {node_farads latch_offset reset_charge ladder_ohms reset_hold} {
        dict set figures $name [dict get $node $name]
    }
    write_figures [file join $folder figures.txt] $figures
    measure::emit reset_hold_us    [expr {[dict get $node reset_hold] * 1e6}]
    measure::emit latch_offset_mv  [expr {[dict get $node latch_offset] * 1e3}]
    measure::emit reset_step_mv    [expr {[dict get $node reset_step] * 1e3}]
    measure::emit node_ff          [expr {[dict get $node node_farads] * 1e15}]
    measure::emit ladder_kohm      [expr {[dict get $node ladder_ohms] * 1e-3}]
    measure::emit first_error_mv   [expr {[dict get $node first_error] * 1e3}]
    measure::emit code_kick_mv     [expr {[dict get $node code_kick] * 1e3}]

    # consistency of the fit
    set modelled {}
    foreach branch {0 1 2 3} word $words {
        lappend modelled [model_amps $figures $branch $word]
    }
    set consistency [measure::worst_error_pct $modelled $calibrated]
    measure::emit consistency_pct $consistency
    if {$consistency > $consistency_limit_pct} {
        error "model currents at the transistor codes miss the calibrated outputs by $consistency %"
    }

    # model codes
    set out [run_vvp $folder model_codes.vvp model_codes.txt +figures=[file join $folder figures.txt]]
    set model_run [measure::read_figures $out]
    set model_words [measure::need $model_run model_word0 model_word1 model_word2 model_word3]
    foreach branch {0 1 2 3} word $model_words {
        measure::emit model_code$branch $word
    }
    set model_outputs [measure::need $model_run model_post0 model_post1 model_post2 model_post3]
    measure::emit model_spread_pct [measure::spread_pct $model_outputs]
    measure::emit code_error_lsb [measure::worst_code_error $model_words $words]
    measure::emit code_exact [exact_codes $model_words $words]
    measure::emit code_within [codes_within $model_words $words 1]

    # mismatch study about this corner's mean figures. The held spreads take
    # the 1/T scaling alone, and the base sweep adds the bases' change
    # against the units that held decks at 0 and 70 C measure.
    set nominal [file join $folder nominal.txt]
    write_figures $nominal [branch_means $figures]
    set sizes [cell_sizes [file join $root cells]]
    puts "areas, um2: $sizes"
    set table [mismatch_study $folder model_draws $nominal $held $sizes 0 0 0]
    set study [study_figures $table $draws $spec_spread_pct]
    measure::emit mc_spread_pct          [dict get $study spread_pct]
    measure::emit mc_pretrim_spread_pct  [dict get $study pretrim_pct]
    measure::emit mc_spread_median_pct   [dict get $study spread_median_pct]
    measure::emit mc_pretrim_median_pct  [dict get $study pretrim_median_pct]
    measure::emit mc_yield_pct           [dict get $study yield_pct]
    measure::emit mc_cold_spread_pct     [dict get $study cold_pct]
    measure::emit mc_cold_median_pct     [dict get $study cold_median_pct]
    measure::emit mc_hot_spread_pct      [dict get $study hot_pct]
    measure::emit mc_hot_median_pct      [dict get $study hot_median_pct]
    measure::emit mc_out_of_range_pct    [dict get $study out_of_range_pct]
}
