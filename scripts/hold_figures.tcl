# ============================================================================
# hold_figures.tcl  supply and compliance figures from the hold bench
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]

# ramp ends and the operating point that the change is referred to, V
set supply_from      1.62
set supply_to        1.98
set compliance_from  0.2
set compliance_to    1.1
set output_voltage   0.6

# Every point of a ramp must drop at least this share of UT ln K across the
# master's resistor, or the ramp did not run on the operating point.
set resistor_share 0.5
set drop_column    v(xdut.xmaster.xcore.rsrc)

measure::run {
    set folder  $env(SIGNOFF_DIR)
    set vdd     [measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"]
    set celsius [measure::number $env(SIGNOFF_TEMP) "SIGNOFF_TEMP"]
}

proc operating {table path} {
    global celsius resistor_share drop_column
    set thermal [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set needed  [expr {$resistor_share * $thermal * log(4.0)}]
    set least   [tcl::mathfunc::min {*}[measure::need $table $drop_column]]
    if {$least < $needed} {
        error "$path: resistor drop falls to $least V, under $needed V, so the ramp left the operating point"
    }
}

proc supply_worst {} {
    global folder vdd supply_from supply_to
    set cases {}
    foreach word {0 15 31} {
        set path  [file join $folder supply_$word]
        set table [measure::read_table $path]
        operating $table $path
        set supply [measure::need $table v(vdd)]
        foreach branch {0 1 2 3} {
            set current [measure::need $table i(vout$branch)]
            lappend cases "code$word/iout$branch" \
                [measure::variation_pct $supply $current $supply_from $supply_to $vdd]
        }
    }
    return [measure::worst $cases]
}

# The four outputs ramp together, each judged against its own voltage.
proc compliance_worst {} {
    global folder compliance_from compliance_to output_voltage
    set cases {}
    foreach word {0 15 31} {
        set path  [file join $folder compliance_$word]
        set table [measure::read_table $path]
        operating $table $path
        foreach branch {0 1 2 3} {
            set voltage [measure::need $table v(iout$branch)]
            set current [measure::need $table i(vout$branch)]
            lappend cases "code$word/iout$branch" \
                [measure::variation_pct $voltage $current $compliance_from $compliance_to $output_voltage]
        }
    }
    return [measure::worst $cases]
}

# Least drop from vdd to a summing node over the supply ramps, in mV. The
# bases and the steered units share it.
proc headroom_worst {} {
    global folder supply_from supply_to
    set cases {}
    foreach word {0 15 31} {
        set path  [file join $folder supply_$word]
        set table [measure::read_table $path]
        operating $table $path
        set supply [measure::need $table v(vdd)]
        measure::check_sweep $supply $supply_from $supply_to
        foreach branch {0 1 2 3} {
            set least Inf
            foreach volts $supply node [measure::need $table v(xdut.sum$branch)] {
                set least [expr {min($least, $volts - $node)}]
            }
            lappend cases "code$word/sum$branch" [expr {-1000.0 * $least}]
        }
    }
    lassign [measure::worst $cases] place value
    list $place [expr {-$value}]
}

# A short or broken ramp prints a non-numeric figure, which fails its row
# and leaves the other rows to be judged.
foreach {figure name} {supply supply_pct compliance compliance_pct headroom sum_drop_min_mv} {
    if {[catch {${figure}_worst} result]} {
        puts stderr "hold_figures.tcl: $figure: $result"
        measure::emit $name failed
    } else {
        lassign $result place value
        puts "$figure worst at $place"
        measure::emit $name $value
    }
}
