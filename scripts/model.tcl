# ============================================================================
# model.tcl  model fit, model codes and the mismatch study
# ============================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

# model currents at the transistor codes must give the calibrated outputs
# within this, %
set consistency_limit_pct 0.1

# mismatch study
set draws     4000
set draw_seed 20261
set spec_spread_pct 1.5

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
    global folder step_codes
    set text [deck_head "olobias-trim held code steps"]
    append text ".include [file join $folder harness.sp]\n"
    append text {
xdut vdd 0 iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp olobias_trim

vvdd   vdd   0 pwl(0 0 10u {vdd})
vvdh   vdd_h 0 pwl(0 0 10u {vdd})
vout0  iout0 0 pwl(0 0 10u 0.6)
vout1  iout1 0 pwl(0 0 10u 0.6)
vout2  iout2 0 pwl(0 0 10u 0.6)
vout3  iout3 0 pwl(0 0 10u 0.6)
ccmp   cmp   0 5f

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
    append text {
xharness vdd_h 0
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_code10 d_code11 d_code12 d_code13 d_code14 d_code15 d_code16 d_code17 d_code18 d_code19
+ d_sel0 d_sel1 d_sel2 d_sel3 d_copy_en d_sa_clk d_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ sel0 sel1 sel2 sel3 copy_en sa_clk done harness_cells
}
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
# Icarus runs
# ----------------------------------------------------------------------------
# Each bench writes its figures to +out and exits through $fatal on any
# failure, which vvp reports with a non-zero status or a FATAL line.
proc run_vvp {image out args} {
    global root folder
    set path [file join $root build $image]
    if {![file exists $path]} {
        error "$path is missing (make all builds it)"
    }
    set log [file join $folder [file rootname $image].log]
    set out [file join $folder $out]
    file delete -force $out
    if {[catch {exec vvp -n $path +out=$out {*}$args > $log 2>@1} message]} {
        error "vvp $image failed: $message (see $log)"
    }
    if {[regexp -line {^(FATAL|ERROR|Error).*$} [read_text $log] bad]} {
        error "vvp $image: $bad (see $log)"
    }
    return $out
}

# ----------------------------------------------------------------------------
# Fit, codes and mismatch study
# ----------------------------------------------------------------------------
measure::run {
    prepare_includes
    write_top

    set calibration [calibrate]
    set words      [measure::need $calibration word0 word1 word2 word3]
    set calibrated [measure::need $calibration post0 post1 post2 post3]
    puts "transistor codes: $words"

    set raw [file join $folder held_steps_raw.txt]
    file delete -force $raw
    run_deck held_steps [held_steps_deck]
    set held [measure::read_figures $raw]
    set figures [fit_figures $held]
    write_figures [file join $folder figures.txt] $figures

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
    set out [run_vvp model_codes.vvp model_codes.txt +figures=[file join $folder figures.txt]]
    set model_run [measure::read_figures $out]
    set model_words [measure::need $model_run model_word0 model_word1 model_word2 model_word3]
    puts "model codes: $model_words"
    measure::emit code_error_lsb [measure::worst_code_error $model_words $words]

    # mismatch study about this corner's mean figures
    write_figures [file join $folder nominal.txt] [branch_means $figures]
    set out [run_vvp model_mismatch.vvp model_draws.txt +figures=[file join $folder nominal.txt] \
        +draws=$draws +seed=$draw_seed \
        +pmos_gm_id=[dict get $held pmos_gm_id] +nmos_gm_id=[dict get $held nmos_gm_id] \
        +resistor_volts=[dict get $held resistor_volts]]
    set table [measure::read_table $out]
    set calibrated_spreads [dict get $table calibrated_pct]
    set untrimmed_spreads  [dict get $table untrimmed_pct]
    if {[llength $calibrated_spreads] != $draws} {
        error "$out holds [llength $calibrated_spreads] of $draws draws"
    }
    measure::emit mc_spread_pct          [measure::percentile $calibrated_spreads 99.865]
    measure::emit mc_pretrim_spread_pct  [measure::percentile $untrimmed_spreads 99.865]
    measure::emit mc_spread_median_pct   [measure::percentile $calibrated_spreads 50]
    measure::emit mc_pretrim_median_pct  [measure::percentile $untrimmed_spreads 50]
    measure::emit mc_yield_pct           [measure::yield_pct $calibrated_spreads $spec_spread_pct]
}
