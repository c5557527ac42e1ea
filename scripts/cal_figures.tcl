# ============================================================================
# cal_figures.tcl  calibration figures from the cal bench
# ============================================================================
source [file join [file dirname [info script]] trial_charge.tcl]

measure::run {
    set raw [measure::read_figures [file join $env(SIGNOFF_DIR) cal_raw.txt]]

    set before {}
    set after  {}
    set highs  {}
    set lows   {}
    set finals {}
    foreach branch {0 1 2 3} {
        lappend before [measure::need $raw pre$branch]
        lappend after  [measure::need $raw post$branch]
    }

    # outputs from the done edge to the end of the run
    foreach branch {0 1 2 3} {
        lappend highs  [measure::need $raw high$branch]
        lappend lows   [measure::need $raw low$branch]
        lappend finals [measure::need $raw end$branch]
    }
    set copy   [measure::need $raw copy]
    set supply [measure::need $raw supply]
    set cycles [measure::need $raw done_cycles]

    # charge error of every trial, from the comparison node
    set wave [measure::read_table [file join $env(SIGNOFF_DIR) cal_wave]]
    set trial_errors {}
    set holds {}
    foreach fit [trial::charge_errors $wave $env(SIGNOFF_VDD)] {
        lappend trial_errors [expr {abs([dict get $fit lsb])}]
        if {[dict get $fit hold] eq ""} {
            error "a trial window has no latch precharge before it"
        }
        lappend holds [dict get $fit hold]
    }

    # delivered outputs do not count as quiescent current
    set delivered 0.0
    foreach current $after {
        set delivered [expr {$delivered + $current}]
    }

    set figures [dict create \
        error_pct          [measure::worst_error_pct $after $copy] \
        spread_pct         [measure::spread_pct $after] \
        pretrim_spread_pct [measure::spread_pct $before] \
        iout_min_na        [expr {[tcl::mathfunc::min {*}$after] * 1e9}] \
        iout_max_na        [expr {[tcl::mathfunc::max {*}$after] * 1e9}] \
        iq_ua              [expr {($supply - $delivered) * 1e6}] \
        done_cycles        $cycles \
        ready_error_pct    [measure::excursion_pct $highs $lows $finals] \
        trial_charge_lsb   [tcl::mathfunc::max {*}$trial_errors] \
        reset_hold_us      [expr {[tcl::mathfunc::min {*}$holds] * 1e6}]]

    # nothing is printed until every figure is known
    dict for {name value} $figures {
        measure::emit $name $value
    }
}
