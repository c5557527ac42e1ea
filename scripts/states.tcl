# ============================================================================
# states.tcl  stable states other than the operating point
# ============================================================================
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] states_measure.tcl]

# supply sweep, V
set sweep_from 1.62
set sweep_to   1.98
set sweep_step 0.01

# Codes and the output voltage of each sweep. The outputs sit at the ends of
# their range, where a partial start-up state was once found at code 31.
set words {0 31}
set sweep_outputs {0 0.2 31 1.1}

# run lengths and the averaging window at the end of each, s
set reference_time 1e-3
set state_time     30e-3
set window         100e-6

# Slow power-up, then dips as level in V and length in s, each followed by
# a recovery. The outputs follow the supply below 0.6 V. The harness keeps
# its own supply, so the codes hold their levels through a dip.
set ramp_time     10e-3
set settle_time   2e-3
set edge_time     1e-6
set recovery_time 2e-3
set dips {
    dip0_short  0   20e-6
    dip0_long   0   200e-6
    dip05_short 0.5 20e-6
    dip05_long  0.5 200e-6
    dip09_short 0.9 20e-6
    dip09_long  0.9 200e-6
}

set master_current {@m.xdut.xmaster.xcore.xmp2b.msky130_fd_pr__pfet_01v8[id]}
set master_drop    v(xdut.xmaster.xcore.rsrc)

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The IP comes first for its mismatch draws, and the codes follow held.sp's
# defaults, because the last .param wins.
proc ip_text {title word} {
    global folder
    set text [deck_head $title]
    append text ".include [file join $folder harness.sp]\n"
    append text {
xdut vdd 0 iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp olobias_trim
}
    append text ".include [file join $folder held.sp]\n"
    foreach branch {0 1 2 3} {
        append text ".param word$branch = $word\n"
    }
    append text "ccmp cmp 0 5f\n"
    return $text
}

proc sources {supply outputs} {
    set text "vvdd vdd 0 $supply\n"
    foreach branch {0 1 2 3} {
        append text "vout$branch iout$branch 0 $outputs\n"
    }
    return $text
}

# averages over the window before each end time, printed as NAME_SUFFIX
proc end_values {ends path} {
    global master_current master_drop window
    set text "let master_now = $master_current\n"
    foreach branch {0 1 2 3} {
        append text "let out${branch}_now = i(vout$branch)\n"
    }
    set names {}
    foreach {suffix end} $ends {
        set from [format %.9g [expr {$end - $window}]]
        set to   [format %.9g $end]
        foreach branch {0 1 2 3} {
            append text "meas tran iout${branch}$suffix avg out${branch}_now from=$from to=$to\n"
            lappend names iout${branch}$suffix
        }
        append text "meas tran master$suffix avg master_now from=$from to=$to\n"
        append text "meas tran resistor$suffix avg $master_drop from=$from to=$to\n"
        lappend names master$suffix resistor$suffix
    }
    append text "print $names > $path\n"
    return $text
}

proc sweep_deck {word} {
    global sweep_from sweep_to sweep_step master_current sweep_outputs
    set text [ip_text "olobias-trim supply sweep, codes at $word" $word]
    append text [sources {{vdd}} [dict get $sweep_outputs $word]]
    append text ".control
save all $master_current
dc vvdd $sweep_from $sweep_to $sweep_step
set wr_singlescale
set wr_vecnames
wrdata nodes_$word.txt all
let iout0 = i(vout0)
let iout1 = i(vout1)
let iout2 = i(vout2)
let iout3 = i(vout3)
let master = $master_current
wrdata sweep_$word.txt iout0 iout1 iout2 iout3 master
.endc
.end
"
    return $text
}

proc reference_deck {word} {
    global reference_time master_current master_drop
    set text [ip_text "olobias-trim power-up reference, codes at $word" $word]
    append text [sources {pwl(0 0 10u {vdd})} {pwl(0 0 10u 0.6)}]
    append text ".control
save i(vout0) i(vout1) i(vout2) i(vout3) $master_current $master_drop
tran 100n $reference_time 0 1u uic
[end_values [list {} $reference_time] reference_$word.txt].endc
.end
"
    return $text
}

proc state_deck {word index supply nodes} {
    global state_time master_current master_drop sweep_outputs
    set text [ip_text "olobias-trim run from a low state, codes at $word" $word]
    append text [sources $supply [dict get $sweep_outputs $word]]
    dict for {node value} $nodes {
        append text ".ic v($node)=$value\n"
    }
    append text ".control
save i(vout0) i(vout1) i(vout2) i(vout3) $master_current $master_drop
tran 10u $state_time 0 10u uic
[end_values [list {} $state_time] state_${word}_$index.txt].endc
.end
"
    return $text
}

# Breakpoints of the supply and of the outputs, and the end of each window
proc ramp_schedule {} {
    global env ramp_time settle_time edge_time recovery_time dips
    set supply $env(SIGNOFF_VDD)
    set output [expr {min(0.6, $supply)}]
    set time [expr {$ramp_time + $settle_time}]
    set points [list 0 0 0 $ramp_time $supply $output $time $supply $output]
    set ends [list _ramp $time]
    foreach {name level length} $dips {
        set low [expr {min(0.6, $level)}]
        lappend points [expr {$time + $edge_time}] $level $low
        set time [expr {$time + $edge_time + $length}]
        lappend points $time $level $low
        set time [expr {$time + $edge_time}]
        lappend points $time $supply $output
        set time [expr {$time + $recovery_time}]
        lappend points $time $supply $output
        lappend ends _$name $time
    }
    list $points $ends $time
}

proc ramp_deck {word} {
    global master_current master_drop
    lassign [ramp_schedule] points ends finish
    set supply {}
    set output {}
    foreach {time volts out} $points {
        lappend supply [format %.9g $time] $volts
        lappend output [format %.9g $time] $out
    }
    set text [ip_text "olobias-trim slow power-up and supply dips, codes at $word" $word]
    append text [sources "pwl($supply)" "pwl($output)"]
    append text ".control
save i(vout0) i(vout1) i(vout2) i(vout3) $master_current $master_drop
tran 1u [format %.9g $finish] 0 10u uic
[end_values $ends ramp.txt].endc
.end
"
    return $text
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
measure::run {
    set dip_names {}
    foreach {name level length} $dips {
        lappend dip_names $name
    }
    if {$dip_names ne [lrange $states::windows 1 end]} {
        error "dips $dip_names do not match the tally's windows $states::windows"
    }
    prepare_includes
    write_top
    set celsius $env(SIGNOFF_TEMP)

    foreach word $words {
        run_deck sweep_$word [sweep_deck $word]
        run_deck reference_$word [reference_deck $word]
    }

    # a transient from each starting state that the sweeps call for
    foreach word $words {
        set reference [states::reference [file join $folder reference_$word.txt] $celsius]
        lassign [states::sweep_low [file join $folder sweep_$word.txt] $reference \
            $sweep_from $sweep_to $sweep_step] table low
        puts "codes at $word: [llength $low] low points of the supply sweep"
        foreach index [states::starts $table $low] {
            set supply [lindex [dict get $table v-sweep] $index]
            puts "codes at $word: run from the low state at $supply V"
            set nodes [states::node_voltages [file join $folder nodes_$word.txt] $index]
            lassign [states::clamp $nodes 0 $supply] nodes moved
            if {$moved > 0} {
                puts "codes at $word: $moved node voltages outside the rails taken to the nearer rail"
            }
            run_deck state_${word}_$index [state_deck $word $index $supply $nodes]
        }
    }

    run_deck ramp [ramp_deck [lindex $words end]]

    set figures [states::tally $folder $words $celsius $sweep_from $sweep_to $sweep_step]
    dict for {name value} $figures {
        measure::emit $name $value
    }
}
