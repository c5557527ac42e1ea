# ============================================================================
# startup_figures.tcl  start-up figures from the cal bench
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]

# master current at reset release within 1% of its final value
set settled_pct 1.0

# calibrated output range, nA
set output_floor   130.0
set output_ceiling 300.0

measure::run {
    set raw [measure::read_figures [file join $env(SIGNOFF_DIR) cal_raw.txt]]

    set settled [expr {[measure::worst_error_pct \
        [list [measure::need $raw master_release]] [measure::need $raw master_end]] <= $settled_pct}]

    set in_range 1
    foreach branch {0 1 2 3} {
        set current [expr {[measure::need $raw post$branch] * 1e9}]
        if {$current < $output_floor || $current > $output_ceiling} {
            set in_range 0
        }
    }

    set cycles [measure::need $raw done_cycles]

    # rails at branch 0's first evaluation against their final values, mV
    set rails {}
    foreach rail {pon pout pcasc} {
        lassign [measure::need $raw ${rail}_first ${rail}_end] first final
        dict set rails ${rail}_first_mv [expr {($first - $final) * 1e3}]
    }

    measure::emit master_ok   [expr {$settled && $in_range}]
    measure::emit done_cycles $cycles
    dict for {name value} $rails {
        measure::emit $name $value
    }
}
