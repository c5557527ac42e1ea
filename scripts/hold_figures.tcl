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
    set vdd    $env(SIGNOFF_VDD)
}

# The first column must be the swept source
proc sweep_of {table} {
    set name [lindex [dict keys $table] 0]
    if {$name ne "v-sweep"} {
        error "first column is \"$name\", not v-sweep"
    }
    return [dict get $table $name]
}

proc supply_worst {} {
    global folder vdd supply_from supply_to
    set cases {}
    foreach word {0 15 31} {
        set table [measure::read_table [file join $folder supply_$word]]
        set sweep [sweep_of $table]
        foreach branch {0 1 2 3} {
            set current [measure::need $table i(vout$branch)]
            lappend cases "code$word/iout$branch" \
                [measure::variation_pct $sweep $current $supply_from $supply_to $vdd]
        }
    }
    return [measure::worst $cases]
}

proc compliance_worst {} {
    global folder compliance_from compliance_to output_voltage
    set cases {}
    foreach word {0 15 31} {
        foreach branch {0 1 2 3} {
            set table [measure::read_table [file join $folder compliance${branch}_$word]]
            set sweep [sweep_of $table]
            set current [measure::need $table i(vout$branch)]
            lappend cases "code$word/iout$branch" \
                [measure::variation_pct $sweep $current $compliance_from $compliance_to $output_voltage]
        }
    }
    return [measure::worst $cases]
}

# A short or broken sweep prints a non-numeric figure, which fails its row
# and leaves the other row to be judged.
foreach figure {supply compliance} {
    if {[catch {${figure}_worst} result]} {
        puts stderr "hold_figures.tcl: $figure: $result"
        measure::emit ${figure}_pct failed
    } else {
        lassign $result place value
        puts "$figure worst at $place"
        measure::emit ${figure}_pct $value
    }
}
