# ============================================================================
# timing.tcl  routed sequencer timed at one corner with derates
# ============================================================================
foreach name {TIMING_LIBERTY TIMING_RULES TIMING_ODB TIMING_SDC TIMING_SPEF TIMING_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing.tcl: $name is not set"
    }
}
set report $::env(TIMING_REPORT)

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# A load set after the timer has asked for arrivals reaches the reduced nets
# only when the SPEF is read again.
read_spef $::env(TIMING_SPEF)

set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled      1

# The figures' own derate, whatever the SDC sets
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early 0.95 $kind
    set_timing_derate -late  1.05 $kind
}

# A port or clock that the SDC missed would leave paths out of the slack
check_setup -verbose > $report.setup
if {[file size $report.setup] > 0} {
    error "timing.tcl: check_setup found problems, see $report.setup"
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
report_worst_slack -max -digits 4 >  $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
