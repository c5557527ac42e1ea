# ============================================================================
# cal_table.tcl  table of one calibration run's codes and currents
# ============================================================================
# tclsh scripts/cal_table.tcl CAL_RAW

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    if {[llength $argv] != 1} {
        error "usage: tclsh scripts/cal_table.tcl CAL_RAW"
    }
    set raw [measure::read_figures [lindex $argv 0]]
    set copy [measure::need $raw copy]
    if {$copy <= 0} {
        error "copy current $copy is not positive"
    }

    # every figure is read before anything is printed
    set rows {}
    set before {}
    set after {}
    foreach branch {0 1 2 3} {
        lassign [measure::need $raw word$branch pre$branch post$branch] word pre post
        if {$word != round($word) || $word < 0 || $word > 31} {
            error "word$branch = $word is not a 5-bit code"
        }
        lappend before $pre
        lappend after $post
        lappend rows [format "%-8d %4d %12.2f %12.2f %+14.2f" $branch [expr {int(round($word))}] \
            [expr {$pre * 1e9}] [expr {$post * 1e9}] [expr {($post / $copy - 1.0) * 100.0}]]
    }
    set cycles [measure::need $raw done_cycles]

    puts [format "%-8s %4s %12s %12s %14s" branch code "before (nA)" "after (nA)" "error (%)"]
    puts [join $rows \n]
    puts ""
    puts [format "copy                  %8.2f nA" [expr {$copy * 1e9}]]
    puts [format "spread before         %8.2f %%" [measure::spread_pct $before]]
    puts [format "spread after          %8.2f %%" [measure::spread_pct $after]]
    puts [format "worst error           %8.2f %%" [measure::worst_error_pct $after $copy]]
    puts [format "done after            %8.2f cycles" $cycles]
}
