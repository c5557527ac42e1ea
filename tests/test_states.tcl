# ============================================================================
# test_states.tcl  known answers and rejections of the state bench's tally
# ============================================================================
set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts states_measure.tcl]

proc case {args} {
    file join $::cases {*}$args
}

proc tally {name {celsius 27}} {
    states::tally [case $name] {0 31} $celsius 1.62 1.98 0.01
}

# ----------------------------------------------------------------------------
# Operating values
# ----------------------------------------------------------------------------
proc test_reference_known {} {
    expect_equal [states::reference [case states_good reference_31.txt] 27] \
        {iout0 2.5e-7 iout1 2.5e-7 iout2 2.5e-7 iout3 2.5e-7 master 1e-7}
}

# Half of UT ln 4 is 17.9 mV at 27 C and 20.5 mV at 70 C, so 19 mV passes
# only at the lower temperature, which a slip to kelvin or a lost factor
# would not give.
proc test_reference_temperature {} {
    set path [case states_reference reference_19mv.txt]
    states::reference $path 27
    expect_error {states::reference $path 70} "*resistor drop 0.019 V is under 0.0204*"
}

proc test_reference_low_run {} {
    expect_error {tally states_low_reference} "*reference_0.txt: resistor drop 0.005 V*not at the operating point"
}

proc test_reference_no_master {} {
    expect_error {tally states_no_master} "need: no \"master\"*"
}

proc test_reference_missing {} {
    expect_error {states::reference [case states_good nothing.txt] 27} "*nothing.txt: no such file"
}

# ----------------------------------------------------------------------------
# Low values
# ----------------------------------------------------------------------------
set operating {iout0 100.0 iout1 100.0 iout2 100.0 iout3 100.0 master 50.0}

proc values {args} {
    set values {iout0 100.0 iout1 100.0 iout2 100.0 iout3 100.0 master 50.0}
    foreach {name value} $args {
        dict set values $name $value
    }
    return $values
}

proc test_low_first_output {} {
    expect_equal [states::is_low [values iout0 49.0] $::operating] 1
    expect_equal [states::is_low [values iout0 51.0] $::operating] 0
}

proc test_low_master {} {
    expect_equal [states::is_low [values master 24.0] $::operating] 1
    expect_equal [states::is_low [values master 26.0 iout3 51.0] $::operating] 0
}

proc test_low_missing_value {} {
    expect_error {states::is_low [dict remove [values] iout2] $::operating} "need: no \"iout2\"*"
}

# ----------------------------------------------------------------------------
# Sweeps and starts
# ----------------------------------------------------------------------------
proc test_segments {} {
    expect_equal [states::segments {20 4 3 5 9 10}] {{3 5} {9 10} {20 20}}
    expect_equal [states::segments {}] {}
}

proc test_sweep_low_points {} {
    set reference [states::reference [case states_low_first reference_0.txt] 27]
    lassign [states::sweep_low [case states_low_first sweep_0.txt] $reference 1.62 1.98 0.01] table low
    expect_equal $low {3 4 5 20}
    expect_equal [states::starts $table $low] {4 20}
}

proc test_starts_least_master_last {} {
    set reference [states::reference [case states_low_last reference_31.txt] 27]
    lassign [states::sweep_low [case states_low_last sweep_31.txt] $reference 1.62 1.98 0.01] table low
    expect_equal $low {30 31 32}
    expect_equal [states::starts $table $low] 32
}

proc test_starts_capped {} {
    set reference [states::reference [case states_capped reference_0.txt] 27]
    lassign [states::sweep_low [case states_capped sweep_0.txt] $reference 1.62 1.98 0.01] table low
    expect_equal [states::starts $table $low] {2 11 18}
}

proc test_sweep_short {} {
    expect_error {tally states_short_sweep} "check_sweep: ends at 1.8, expected 1.98*"
}

proc test_sweep_coarse {} {
    expect_error {tally states_coarse_sweep} "*sweep_31.txt: 19 points, expected 37"
}

proc test_sweep_nan {} {
    expect_error {tally states_nan} "*sweep_0.txt:14, column master: \"nan\" is not a number"
}

# ----------------------------------------------------------------------------
# Initial conditions
# ----------------------------------------------------------------------------
proc test_nodes_known {} {
    set nodes [states::node_voltages [case states_nodes nodes_good.txt] 1]
    expect_equal [dict keys $nodes] {vdd xdut.pbias xdut.xmaster.xcore.sense}
    foreach {name value} {vdd 1.63 xdut.pbias 0.83 xdut.xmaster.xcore.sense 0.1} {
        if {abs([dict get $nodes $name] - $value) > 1e-9} {
            error "$name = [dict get $nodes $name], expected $value"
        }
    }
}

proc test_nodes_rejected {} {
    expect_error {states::node_voltages [case states_nodes nodes_good.txt] 3} "*no point 3 among 3"
    expect_error {states::node_voltages [case states_nodes nodes_inf.txt] 1} "*node xdut.pbias: \"inf\" is not a number"
    expect_error {states::node_voltages [case states_nodes nodes_short_row.txt] 0} "*nodes_short_row.txt:3: 6 fields, header has 7"
    expect_error {states::node_voltages [case states_nodes nodes_twice.txt] 0} "*node xdut.pbias appears twice"
    expect_error {states::node_voltages [case states_nodes nodes_no_node.txt] 0} "*no node voltages"
    expect_error {states::node_voltages [case states_nodes missing.txt] 0} "*missing.txt: no such file"
}

proc test_clamp {} {
    lassign [states::clamp {a 4.2e8 b -0.02 c 0.9 d -0.3} 0 1.8] nodes moved
    expect_equal $nodes {a 1.8 b 0 c 0.9 d 0}
    expect_equal $moved 2
}

# ----------------------------------------------------------------------------
# Tally
# ----------------------------------------------------------------------------
proc test_tally_good {} {
    expect_equal [tally states_good] {low_dc_points 0 state_runs 7 low_states 0}
}

# The run from the deepest point of the first run of lows ends low, the one
# from the master's dip recovers.
proc test_tally_low_first {} {
    expect_equal [tally states_low_first] {low_dc_points 4 state_runs 9 low_states 1}
}

# a low run from the last code, and a low window after the last dip
proc test_tally_low_last {} {
    expect_equal [tally states_low_last] {low_dc_points 3 state_runs 8 low_states 2}
}

proc test_tally_edge {} {
    expect_equal [tally states_edge] {low_dc_points 1 state_runs 8 low_states 1}
}

proc test_tally_capped {} {
    expect_equal [tally states_capped] {low_dc_points 5 state_runs 10 low_states 3}
}

proc test_tally_missing_run {} {
    expect_error {tally states_no_run} "*state_0_20.txt: no such file"
}

proc test_tally_short_ramp {} {
    expect_error {tally states_short_ramp} "need: no \"iout0\"*"
}

proc test_tally_garbled_ramp {} {
    expect_error {tally states_garbled} "*ramp.txt:4: cannot parse*"
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
source [file join $here runner.tcl]
run_tests
