# ============================================================================
# deck.tcl  decks of the command benches from the signoff netlist
# ============================================================================
# Sourced by the command benches. The circuit and models come from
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

# The IP comes first, as in every deck, so that one seed draws the same
# mismatch in the command benches' decks as in the calibration. The outputs
# sit at 0.6 V and the harness has its own supply.
set dut_lines {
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
}

set harness_lines {
xharness vdd_h 0
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_code10 d_code11 d_code12 d_code13 d_code14 d_code15 d_code16 d_code17 d_code18 d_code19
+ d_sel0 d_sel1 d_sel2 d_sel3 d_copy_en d_sa_clk d_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ sel0 sel1 sel2 sel3 copy_en sa_clk done harness_cells
}

proc deck_head {title} {
    global env folder
    set top [file join $folder top.sp]
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $top\n"
}

# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
# The cal bench's own deck on the sample's netlist, at the corner's
# temperature. Returns its figures.
proc calibrate {} {
    global folder
    set raw [file join $folder cal_raw.txt]
    file delete -force $raw
    run_deck calibration "[deck_head {olobias-trim calibration}][bench_body cal.sp]\n"
    return [measure::read_figures $raw]
}
