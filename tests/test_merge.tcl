# ============================================================================
# test_merge.tcl  tests of the finger merge for extracted blocks
# ============================================================================
set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts merge_fingers.tcl]

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lappend found $line
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# Three fingers of out0 (one turned round, one of nf=2) make one device of
# W=8 and nf=4, whose junctions follow the first finger's drain. The lone
# out1 finger, the W=1 finger and the L=4 finger stay apart, and both
# dummies go: the one with every terminal on vdd, and the one tied to out1
# in the vdd well.
proc test_known_answer {} {
    set merged [devices [merge::netlist [case_text merge_fingers.spice]]]
    expect_equal [llength $merged] 4
    expect_equal [lindex $merged 0] \
        "X0 out0 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=2.34 as=2.04 pd=18.34 ps=16.24 w=8 l=2 nf=4"
    expect_equal [lindex $merged 1] \
        "X2 out1 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=2 nf=1"
    expect_equal [lindex $merged 2] \
        "X5 out0 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=1 nf=1"
    expect_equal [lindex $merged 3] \
        "X6 out0 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=4 nf=1"
}

proc test_other_lines_kept {} {
    set lines [split [string trim [merge::netlist [case_text merge_fingers.spice]]] \n]
    expect_equal [lindex $lines 0] "* mirror, extracted by Magic"
    expect_equal [lindex $lines 1] ".subckt mirror vdd pbias out0 out1"
    expect_equal [lrange $lines end-2 end] \
        [list "Cw0 out0 out1 1.4707e-13" "Cw1 pbias vdd 2.5f" ".ends mirror"]
}

proc test_suffixes {} {
    expect_equal [merge::value 2.2776k x] 2277.6
    expect_equal [merge::value 3meg x] 3000000.0
    expect_equal [merge::value 4m x] 0.004
    expect_error {merge::value 2x where} "where: \"2x\" is not a number"
}

proc test_rejected {} {
    expect_error {merge::netlist [case_text merge_bad_number.spice]}        "*w: \"2x\" is not a number"
    expect_error {merge::netlist [case_text merge_no_ends.spice]}           "*one .subckt and one .ends, found 1 and 0"
    expect_error {merge::netlist [case_text merge_multiplied.spice]}        "*m = 4.0, only single devices*"
    expect_error {merge::netlist [case_text merge_unknown_parameter.spice]} "*unknown parameter \"sa\""
    expect_error {merge::netlist "* empty\n.subckt a b\n.ends a\n"}         "no transistors"
    expect_error {merge::main [list [file join $::cases none.spice] /tmp/x]} "*none.spice: no such file"
    expect_error {merge::main [list [file join $::cases empty.txt] /tmp/x]}  "*empty.txt: file is empty"
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
source [file join $here runner.tcl]
run_tests
