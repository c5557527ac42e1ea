# ============================================================================
# test_figures.tcl  known answers and rejections of the post scripts
# ============================================================================
set here    [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases   [file join $here cases]

# seconds allowed to one post script
set time_limit 60

# ----------------------------------------------------------------------------
# Post script runs
# ----------------------------------------------------------------------------
proc case {name} {
    file join $::cases $name
}

# Runs scripts/NAME.tcl in a child tclsh, as sign-off does, and returns the
# exit status, stdout and stderr. An empty folder, supply voltage or
# temperature leaves its variable unset.
proc post {name folder {vdd ""} {celsius ""}} {
    global env
    set tclsh [auto_execok tclsh]
    if {$tclsh eq ""} {
        error "no tclsh on the path"
    }
    set script [file join $::scripts $name.tcl]
    if {![file isfile $script]} {
        error "$script: no such file"
    }

    # environment of the child
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    if {$folder ne ""} {
        set env(SIGNOFF_DIR) $folder
    }
    if {$vdd ne ""} {
        set env(SIGNOFF_VDD) $vdd
    }
    if {$celsius ne ""} {
        set env(SIGNOFF_TEMP) $celsius
    }
    close [file tempfile stderr_file]
    try {
        set channel [open |[list {*}$tclsh $script 2> $stderr_file] r]
    } finally {
        array unset env SIGNOFF_*
        array set env $saved
    }

    # read until end of file or time limit
    fconfigure $channel -blocking 0
    set ::post_output ""
    set ::post_state  running
    fileevent $channel readable [list post_read $channel]
    set timer [after [expr {$::time_limit * 1000}] {set ::post_state timeout}]
    vwait ::post_state
    after cancel $timer

    if {$::post_state eq "timeout"} {
        catch {exec kill {*}[pid $channel]}
        catch {close $channel}
        file delete $stderr_file
        error "$name.tcl still running after $::time_limit s"
    }

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            file delete $stderr_file
            error "$name.tcl did not run: $message"
        }
        set status [lindex $error_code 2]
    }
    set stderr_channel [open $stderr_file r]
    set errors [read $stderr_channel]
    close $stderr_channel
    file delete $stderr_file
    list $status $::post_output [string trim $errors]
}

proc post_read {channel} {
    append ::post_output [read $channel]
    if {[eof $channel]} {
        set ::post_state done
    }
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# Lines holding "=" must be figures, other lines are notes
proc figure_lines {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[string first = $line] < 0} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "unparsed line \"$line\""
        }
        lappend figures $name $value
    }
    return $figures
}

proc expect_close {name actual expected {relative 1e-6}} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $actual]} {
        error "$name = $actual, expected $expected"
    }
    if {abs($actual - $expected) > $relative * abs($expected)} {
        error "$name = $actual, expected $expected within $relative relative"
    }
}

# Every figure, in order, each to 1e-6 relative
proc expect_figures {result expected} {
    lassign $result status output errors
    if {$status != 0} {
        error "exit status $status: $errors"
    }
    if {$errors ne ""} {
        error "stderr not empty: $errors"
    }
    set figures [figure_lines $output]
    set names [dict keys $expected]
    if {[llength $figures] != 2 * [llength $names] || [dict keys $figures] ne $names} {
        error "printed \"[string trim $output]\", expected figures $names"
    }
    foreach {name value} $expected {
        expect_close $name [dict get $figures $name] $value
    }
}

# The message is matched as well, so that a crash of the script itself is
# not taken for a rejection of its input.
proc expect_rejected {result pattern} {
    lassign $result status output errors
    if {$status == 0} {
        error "exit status 0, printed \"[string trim $output]\""
    }
    if {[string first = $output] >= 0} {
        error "exit status $status but figures printed: \"[string trim $output]\""
    }
    if {![string match $pattern $errors]} {
        error "stderr \"$errors\", expected \"$pattern\""
    }
}

# A broken sweep fails its own row with a non-numeric figure, and the other
# figure is still judged.
proc expect_row_failed {result broken good value pattern} {
    lassign $result status output errors
    if {$status != 0} {
        error "exit status $status: $errors"
    }
    set figures [figure_lines $output]
    if {![dict exists $figures $broken] || [dict get $figures $broken] ne "failed"} {
        error "printed \"[string trim $output]\", expected $broken = failed"
    }
    expect_close $good [dict get $figures $good] $value
    if {![string match $pattern $errors]} {
        error "stderr \"$errors\", expected \"$pattern\""
    }
}

# ----------------------------------------------------------------------------
# Calibration figures
# ----------------------------------------------------------------------------
# Outputs 192, 195.2, 195 and 201.8 nA against a copy of 200 nA: the low one
# is 4 % off and the high one 0.9 %, so a lost sign gives 0.9. Their mean is
# 196 nA and their sum 784 nA, so 1.5 uA of supply leaves 0.716 uA. After
# done the first output dips 0.6 % and the last rises 0.3 %. The node loses
# 2 mV at trial 6, against 10 kV/s a step over a 14.26 us window.
proc test_cal_worst_first {} {
    expect_figures [post cal_figures [case cal_worst_first] 1.8] {
        error_pct           4.0
        spread_pct          5.0
        pretrim_spread_pct  24.0
        iout_min_na         192.0
        iout_max_na         201.8
        iq_ua               0.716
        done_cycles         28.25
        ready_error_pct     0.6
        trial_charge_lsb    0.0140264
        reset_hold_us       1.0
    }
}

# same outputs in reverse order, 1.2 uA of supply, the dip on the last
proc test_cal_worst_last {} {
    expect_figures [post cal_figures [case cal_worst_last] 1.8] {
        error_pct           4.0
        spread_pct          5.0
        pretrim_spread_pct  24.0
        iout_min_na         192.0
        iout_max_na         201.8
        iq_ua               0.416
        done_cycles         27.5
        ready_error_pct     0.6
        trial_charge_lsb    0.0280529
        reset_hold_us       1.0
    }
}

# Outputs 245, 260, 252.5 and 242.5 nA against 250 nA: the worst is 4 % high
# beside one 3 % low. Untrimmed 228 to 264 nA about a mean of 250 nA. After
# done the first output rises 0.8 % and dips 0.5 %.
proc test_cal_worst_high {} {
    expect_figures [post cal_figures [case cal_worst_high] 1.8] {
        error_pct           4.0
        spread_pct          7.0
        pretrim_spread_pct  14.4
        iout_min_na         242.5
        iout_max_na         260.0
        iq_ua               0.8
        done_cycles         30.0
        ready_error_pct     0.8
        trial_charge_lsb    0.0280529
        reset_hold_us       1.0
    }
}

proc test_cal_no_wave {} {
    expect_rejected [post cal_figures [case cal_no_wave] 1.8] "cal_figures.tcl: *cal_wave: no such file"
}

proc test_cal_no_supply {} {
    expect_rejected [post cal_figures [case cal_worst_first]] "*SIGNOFF_VDD*"
}

proc test_cal_no_file {} {
    expect_rejected [post cal_figures [case hold_worst_first]] "cal_figures.tcl: *cal_raw.txt: no such file"
}

proc test_cal_no_folder {} {
    expect_rejected [post cal_figures ""] "*SIGNOFF_DIR*"
}

proc test_cal_truncated {} {
    expect_rejected [post cal_figures [case cal_truncated]] "cal_figures.tcl: need: no \"post3\"*"
}

proc test_cal_garbled {} {
    expect_rejected [post cal_figures [case cal_garbled]] "cal_figures.tcl: *cal_raw.txt:7: cannot parse*"
}

proc test_cal_nan {} {
    expect_rejected [post cal_figures [case cal_nan]] "cal_figures.tcl: *figure post2: \"nan\" is not a number"
}

proc test_cal_no_low {} {
    expect_rejected [post cal_figures [case cal_no_low]] "cal_figures.tcl: need: no \"low2\"*"
}

proc test_cal_no_done_cycles {} {
    expect_rejected [post cal_figures [case cal_no_done_cycles]] "cal_figures.tcl: need: no \"done_cycles\"*"
}

# ----------------------------------------------------------------------------
# Start-up figures
# ----------------------------------------------------------------------------
# master current 0.5 % above its final value, outputs 131 to 299 nA
# pon 1.2 mV above its final value, pout 0.9 mV under and pcasc 2.5 mV above
proc test_startup_settled {} {
    expect_figures [post startup_figures [case startup_settled]] {
        master_ok       1
        done_cycles     28.5
        pon_first_mv    1.2
        pout_first_mv   -0.9
        pcasc_first_mv  2.5
    }
}

proc expect_not_ok {folder} {
    expect_figures [post startup_figures [case $folder]] {
        master_ok       0
        done_cycles     28.5
        pon_first_mv    1.2
        pout_first_mv   -0.9
        pcasc_first_mv  2.5
    }
}

# master current 1.5 % above and below its final value
proc test_startup_release_high {} {
    expect_not_ok startup_release_high
}

proc test_startup_release_low {} {
    expect_not_ok startup_release_low
}

# 129 nA or 301 nA on output 0, then on output 3
proc test_startup_low_first {} {
    expect_not_ok startup_low_first
}

proc test_startup_low_last {} {
    expect_not_ok startup_low_last
}

proc test_startup_high_first {} {
    expect_not_ok startup_high_first
}

proc test_startup_high_last {} {
    expect_not_ok startup_high_last
}

proc test_startup_no_master_end {} {
    expect_rejected [post startup_figures [case startup_no_master_end]] "startup_figures.tcl: need: no \"master_end\"*"
}

proc test_startup_no_pout_first {} {
    expect_rejected [post startup_figures [case startup_no_pout_first]] "startup_figures.tcl: need: no \"pout_first\"*"
}

proc test_startup_no_done_cycles {} {
    expect_rejected [post startup_figures [case cal_no_done_cycles]] "startup_figures.tcl: need: no \"done_cycles\"*"
}

proc test_startup_no_file {} {
    expect_rejected [post startup_figures [case hold_worst_first]] "startup_figures.tcl: *cal_raw.txt: no such file"
}

# ----------------------------------------------------------------------------
# Hold figures
# ----------------------------------------------------------------------------
# The worst output rises from 0.995 to 1.005 times its 1.8 V level over the
# supply ramp, and the worst compliance ramp falls from 1.0005 to 0.9955
# times its 0.6 V level. Every other output changes less. One summing node
# comes to 0.30 V under vdd at one point, the others stay 0.35 V or more under
# it, and the largest drop is 0.386 V.
proc hold {folder {vdd 1.8} {celsius 27}} {
    post hold_figures [case $folder] $vdd $celsius
}

proc test_hold_worst_first {} {
    expect_figures [hold hold_worst_first] {
        supply_pct       1.0
        compliance_pct   0.5
        sum_drop_min_mv  300
    }
}

proc test_hold_worst_last {} {
    expect_figures [hold hold_worst_last] {
        supply_pct       1.0
        compliance_pct   0.5
        sum_drop_min_mv  300
    }
}

proc test_hold_short_sweep {} {
    expect_row_failed [hold hold_short_sweep] compliance_pct supply_pct 1.0 "hold_figures.tcl: compliance: check_sweep: ends at 0.8, expected 1.1*"
}

proc test_hold_short_supply {} {
    expect_row_failed [hold hold_short_supply] supply_pct compliance_pct 0.5 "hold_figures.tcl: supply: check_sweep: ends at 1.8, expected 1.98*"
}

proc test_hold_missing_file {} {
    expect_row_failed [hold hold_missing_file] compliance_pct supply_pct 1.0 "hold_figures.tcl: compliance: *compliance_31: no such file"
}

proc test_hold_nan {} {
    expect_row_failed [hold hold_nan] supply_pct compliance_pct 0.5 "hold_figures.tcl: supply: *supply_15:6, column i(vout1)*\"nan\" is not a number"
}

# Half of UT ln 4 is 17.9 mV at 27 C, so 5 mV is a low state.
proc test_hold_low_state {} {
    expect_row_failed [hold hold_low_state] supply_pct compliance_pct 0.5 "hold_figures.tcl: supply: *supply_0: resistor drop falls to 0.005 V, under 0.0179* left the operating point"
}

proc test_hold_no_sum {} {
    expect_row_failed [hold hold_no_sum] sum_drop_min_mv supply_pct 1.0 "hold_figures.tcl: headroom: need: no \"v(xdut.sum2)\" among*"
}

proc test_hold_no_supply {} {
    expect_rejected [post hold_figures [case hold_worst_first] "" 27] "*SIGNOFF_VDD*"
}

proc test_hold_no_temperature {} {
    expect_rejected [post hold_figures [case hold_worst_first] 1.8] "*SIGNOFF_TEMP*"
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] runner.tcl]
run_tests
