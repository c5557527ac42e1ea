# ============================================================================
# cal_figures.tcl  calibration figures from the cal bench
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set raw [measure::read_figures [file join $env(SIGNOFF_DIR) cal_raw.txt]]

    set before {}
    set after  {}
    foreach branch {0 1 2 3} {
        lappend before [measure::need $raw pre$branch]
        lappend after  [measure::need $raw post$branch]
    }
    set copy   [measure::need $raw copy]
    set supply [measure::need $raw supply]

    # delivered outputs do not count as quiescent current
    set delivered 0.0
    foreach current $after {
        set delivered [expr {$delivered + $current}]
    }

    measure::emit error_pct          [measure::worst_error_pct $after $copy]
    measure::emit spread_pct         [measure::spread_pct $after]
    measure::emit pretrim_spread_pct [measure::spread_pct $before]
    measure::emit iout_min_na        [expr {[tcl::mathfunc::min {*}$after] * 1e9}]
    measure::emit iout_max_na        [expr {[tcl::mathfunc::max {*}$after] * 1e9}]
    measure::emit iq_ua              [expr {($supply - $delivered) * 1e6}]
    measure::emit done_cycles        [measure::need $raw done_cycles]
}
