# ============================================================================
# drift.tcl  held-code spread at 0 and 70 C after a 27 C calibration
# ============================================================================
# Runs as a sign-off command bench. The circuit and models come from
# $SIGNOFF_NETLIST and $SIGNOFF_HEADER, so the mismatch draw is the sample's.

source [file join [file dirname [info script]] measure.tcl]

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Resistor temperature
# ----------------------------------------------------------------------------
# res_xhigh_po body in the kit's model card: tc1 = -1.47e-3 - 5e-7 Rs,
# tc2 = 2.7e-6, referred to 25 C, with Rs = 2000 ohm/sq at typical
set sheet_ohms 2000.0
proc rtemp {celsius} {
    global sheet_ohms
    set tc1 [expr {-1.47e-3 - 5e-7 * $sheet_ohms}]
    set tc2 2.7e-6
    set delta [expr {$celsius - 25.0}]
    return [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
}

# held codes at 27 C must give the calibrated currents within this, %
set consistency_limit_pct 0.1

# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The bench decks include the cells and harness by relative path. Here the
# cells come from the netlist and top.sp, and the harness is copied beside the
# deck with its sequencer image linked in, as the sign-off tool does for plain
# decks.
proc bench_body {name} {
    global root folder
    set text [read_text [file join $root benches $name]]
    set lines [lrange [split $text \n] 1 end]
    set kept {}
    foreach line $lines {
        if {[regexp {^\.include\s+\.\./cells/} $line]} {
            continue
        }
        if {[regexp {^\.include\s+(\S+)} $line -> included]} {
            set line ".include [file join $folder $included]"
        }
        lappend kept $line
    }
    return [join $kept \n]
}

proc prepare_includes {} {
    global root folder
    set harness [read_text [file join $root benches harness.sp]]
    set harness [string map [list {$ROOT/build/sequencer.vvp} ./sequencer.vvp] $harness]
    write_text [file join $folder harness.sp] $harness
    file copy -force [file join $root benches held.sp] [file join $folder held.sp]
    file delete -force [file join $folder sequencer.vvp]
    file link -symbolic [file join $folder sequencer.vvp] [file join $root build sequencer.vvp]
}

proc run_deck {name text} {
    global folder env
    set deck [file join $folder $name.sp]
    write_text $deck $text
    set log [file join $folder $name.log]
    # sim_args is read from the working folder
    if {[catch {cd $folder; exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name: $message (see $log)"
    }
    set output [read_text $log]
    if {[regexp -line {^(Error|ERROR|Fatal).*$} $output bad]} {
        error "ngspice on $name: $bad (see $log)"
    }
}

# The netlist holds the drawn leaves (extracted) and the kit cells. The top
# and the blocks that are not drawn come from cells/, less every block that
# the netlist already defines.
proc subckt_names {text} {
    regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text
}

proc write_top {} {
    global root folder env
    set defined {}
    foreach {line name} [subckt_names [read_text $env(SIGNOFF_NETLIST)]] {
        lappend defined [string tolower $name]
    }
    set cells [file join $root cells]
    set kept {}
    foreach line [split [read_text [file join $cells olobias_trim.sp]] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> included]} {
            set path [file join $cells $included]
            set names {}
            foreach {match name} [subckt_names [read_text $path]] {
                lappend names [string tolower $name]
            }
            if {[llength $names] == 0} {
                error "$path defines no subcircuit"
            }
            set drawn [expr {[lindex $names 0] in $defined}]
            foreach name $names {
                if {($name in $defined) != $drawn} {
                    error "$path is only partly in the netlist"
                }
            }
            if {$drawn} {
                continue
            }
            set line ".include $path"
        }
        lappend kept $line
    }
    write_text [file join $folder top.sp] [join $kept \n]
}

proc deck_head {title} {
    global env folder
    set top [file join $folder top.sp]
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $top\n"
}

# ----------------------------------------------------------------------------
# Held-code deck
# ----------------------------------------------------------------------------
# Power-up with the codes held, then the outputs averaged once the master has
# settled. The IP comes first for its mismatch draws, and the codes follow
# held.sp's defaults, because the last .param wins.
proc held_deck {celsius words} {
    global folder
    set text [deck_head "olobias-trim held codes at $celsius C"]
    append text ".include [file join $folder harness.sp]\n"
    append text ".temp $celsius\n"
    append text ".param rtemp = [rtemp $celsius]\n"
    append text {
xdut vdd 0 iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp olobias_trim
}
    append text ".include [file join $folder held.sp]\n"
    foreach branch {0 1 2 3} word $words {
        append text ".param word$branch = $word\n"
    }
    append text {
vvdd   vdd   0 pwl(0 0 10u {vdd})
vout0  iout0 0 pwl(0 0 10u 0.6)
vout1  iout1 0 pwl(0 0 10u 0.6)
vout2  iout2 0 pwl(0 0 10u 0.6)
vout3  iout3 0 pwl(0 0 10u 0.6)
ccmp   cmp   0 5f
.control
save i(vout0) i(vout1) i(vout2) i(vout3)
tran 100n 500u 0 1u uic
let i_out0 = i(vout0)
let i_out1 = i(vout1)
let i_out2 = i(vout2)
let i_out3 = i(vout3)
meas tran held0 avg i_out0 from=450u to=500u
meas tran held1 avg i_out1 from=450u to=500u
meas tran held2 avg i_out2 from=450u to=500u
meas tran held3 avg i_out3 from=450u to=500u
print held0 held1 held2 held3 > held_raw.txt
.endc
.end
}
    return $text
}

proc held_currents {celsius words} {
    global folder
    set raw [file join $folder held_raw.txt]
    file delete -force $raw
    run_deck held_$celsius [held_deck $celsius $words]
    set figures [measure::read_figures $raw]
    file rename -force $raw [file join $folder held_raw_$celsius.txt]
    return [measure::need $figures held0 held1 held2 held3]
}

# ----------------------------------------------------------------------------
# Calibration, then held codes
# ----------------------------------------------------------------------------
measure::run {
    prepare_includes
    write_top

    set raw [file join $folder cal_raw.txt]
    file delete -force $raw
    run_deck calibration "[deck_head {olobias-trim calibration at 27 C}][bench_body cal.sp]\n"
    set calibration [measure::read_figures $raw]
    set calibrated [measure::need $calibration post0 post1 post2 post3]
    set words      [measure::need $calibration word0 word1 word2 word3]
    puts "codes found at 27 C: $words"

    set consistency [measure::worst_error_pct [held_currents 27 $words] $calibrated]
    measure::emit consistency_pct $consistency
    if {$consistency > $consistency_limit_pct} {
        error "held codes at 27 C give the calibrated currents only within $consistency %"
    }

    foreach celsius {0 70} {
        set spread [measure::spread_pct [held_currents $celsius $words]]
        puts "spread at $celsius C: $spread %"
        measure::emit spread_pct $spread
    }
}
