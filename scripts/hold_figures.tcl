# ============================================================================
# hold_figures.tcl  supply and compliance figures from the hold bench
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]

# sweep ends and the operating point that the change is referred to, V
set supply_from      1.62
set supply_to        1.98
set compliance_from  0.2
set compliance_to    1.1
set output_voltage   0.6

measure::run {
    set folder $env(SIGNOFF_DIR)
    set supply_worst     {}
    set compliance_worst {}

    foreach word {0 15 31} {
        set table [measure::read_table [file join $folder supply_$word]]
        set sweep [lindex [dict values $table] 0]
        foreach branch {0 1 2 3} {
            set current [measure::need $table i(vout$branch)]
            lappend supply_worst "code$word/iout$branch" \
                [measure::variation_pct $sweep $current $supply_from $supply_to $env(SIGNOFF_VDD)]
        }

        foreach branch {0 1 2 3} {
            set table [measure::read_table [file join $folder compliance${branch}_$word]]
            set sweep [lindex [dict values $table] 0]
            set current [measure::need $table i(vout$branch)]
            lappend compliance_worst "code$word/iout$branch" \
                [measure::variation_pct $sweep $current $compliance_from $compliance_to $output_voltage]
        }
    }

    lassign [measure::worst $supply_worst]     supply_place     supply_pct
    lassign [measure::worst $compliance_worst] compliance_place compliance_pct
    puts "supply worst at $supply_place, compliance worst at $compliance_place"
    measure::emit supply_pct     $supply_pct
    measure::emit compliance_pct $compliance_pct
}
