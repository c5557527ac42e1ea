# ============================================================================
# plots.tcl  datasheet plots from recorded runs
# ============================================================================
# tclsh scripts/plots.tcl RUN DRAWS OUT
#   RUN    signoff sim folder holding cal, hold, model and psrr at typical
#   DRAWS  signoff sim folder of the transistor mismatch draws (cal)
#   OUT    folder for the PNG files

source [file join [file dirname [info script]] measure.tcl]

lassign $argv run draws out
if {$out eq ""} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN DRAWS OUT"
    exit 2
}
set work [file normalize [file join [file dirname [info script]] .. build plots_data]]
file mkdir $work $out

proc write_data {name rows} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc gnuplot {name script} {
    global work out
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 800,520 font 'Sans,10'"
    puts $channel "set output '[file join [file normalize $out] $name.png]'"
    puts $channel $script
    close $channel
    exec gnuplot $path
}

# ----------------------------------------------------------------------------
# Calibration transient
# ----------------------------------------------------------------------------
# Branch 0's search: the wait, with branch 0 already on the node, and its
# five decisions, from the cal bench's comparison node record. Time counts
# from the reset release.
proc calibration_plot {} {
    global run
    set folder [file join $run spec cal typical]
    set figures [measure::read_figures [file join $folder cal_raw.txt]]
    set table [measure::read_table [file join $folder cal_wave]]
    set period [expr {1.0 / 32768}]
    set release [expr {10e-6 + 8 * $period}]
    set from [expr {$release + 1.5 * $period}]
    set to   [expr {$release + 9.5 * $period}]

    set rows {}
    foreach time [dict get $table time] node [dict get $table v(xdut.cal)] \
            reference [dict get $table v(xdut.xcompare.vref)] strobe [dict get $table sa_clk] \
            result [dict get $table cmp] select [dict get $table sel0] {
        if {$time < $from || $time > $to} {
            continue
        }
        lappend rows [list [expr {($time - $release) * 1e6}] $node $reference \
            [expr {$strobe > 0.9 ? 1 : 0}] [expr {$result > 0.9 ? 1 : 0}] [expr {$select > 0.9 ? 1 : 0}]]
    }
    if {[llength $rows] < 100} {
        error "$folder: [llength $rows] points in branch 0's search"
    }
    set data [write_data calibration.dat $rows]
    set left  [expr {($from - $release) * 1e6}]
    set right [expr {($to - $release) * 1e6}]
    set word [expr {int([measure::need $figures word0])}]
    gnuplot calibration_transient [subst -nocommands {
set multiplot layout 2,1 title "Branch 0 search at typical, schematic and extracted blocks (final code $word)"
set lmargin 10
set ylabel "cal node (V)"
set xrange [$left:$right]
set grid
set key top right
plot '$data' using 1:2 with lines lw 1.5 title 'cal', '' using 1:3 with lines dt 2 title 'vref'
set ylabel "logic"
set xlabel "time after reset release (us)"
set yrange [-0.2:4.6]
set ytics ("sa\\\\_clk" 0.5, "cmp" 2, "sel0" 3.5)
plot '$data' using 1:(\$4*0.9) with steps title '', '' using 1:(1.5+\$5*0.9) with steps title '', '' using 1:(3+\$6*0.9) with steps title ''
unset multiplot
}]
}

# ----------------------------------------------------------------------------
# Spread over mismatch draws
# ----------------------------------------------------------------------------
# The model's draws at typical, with the transistor draws marked
proc spread_plot {} {
    global run draws
    set model_table [measure::read_table [file join $run spec model typical model_draws.txt]]
    set model_rows {}
    foreach untrimmed [dict get $model_table untrimmed_pct] calibrated [dict get $model_table calibrated_pct] {
        lappend model_rows [list $untrimmed $calibrated]
    }
    set transistor_rows {}
    foreach folder [lsort [glob -directory [file join $draws spec cal] -type d typical_sample_*]] {
        set figures [measure::read_figures [file join $folder cal_raw.txt]]
        lappend transistor_rows [list \
            [measure::spread_pct [measure::need $figures pre0 pre1 pre2 pre3]] \
            [measure::spread_pct [measure::need $figures post0 post1 post2 post3]]]
    }
    if {[llength $transistor_rows] < 2} {
        error "$draws: [llength $transistor_rows] transistor draws"
    }
    set model_data      [write_data model_draws.dat $model_rows]
    set transistor_data [write_data transistor_draws.dat $transistor_rows]
    set model_count      [llength $model_rows]
    set transistor_count [llength $transistor_rows]
    gnuplot mismatch_spread [subst -nocommands {
set title "Spread at typical, $model_count model draws and $transistor_count transistor draws"
set xlabel "untrimmed spread (%)"
set ylabel "calibrated spread (%)"
set grid
set key top left
set xrange [0:*]
set yrange [0:2]
plot '$model_data' using 1:2 with points pt 7 ps 0.15 lc rgb '#9090b0' title 'model', \\
     '$transistor_data' using 1:2 with points pt 7 ps 0.8 lc rgb '#c00000' title 'transistors, extracted blocks', \\
     1.5 with lines dt 2 lc rgb 'black' title 'specification, 1.5%'
}]
}

# ----------------------------------------------------------------------------
# Held outputs
# ----------------------------------------------------------------------------
# Codes held at 0, 15 and 31: branch 0 over its output voltage, and all
# four outputs at code 15 over the supply, both read from the hold bench's
# slow ramps
proc held_plot {} {
    global run
    set folder [file join $run spec hold typical]
    set compliance_files {}
    foreach word {0 15 31} {
        set table [measure::read_table [file join $folder compliance_$word]]
        set rows {}
        foreach volts [dict get $table v(iout0)] amps [dict get $table i(vout0)] {
            lappend rows [list $volts [expr {$amps * 1e9}]]
        }
        lappend compliance_files $word [write_data compliance_$word.dat $rows]
    }
    set table [measure::read_table [file join $folder supply_15]]
    set rows {}
    foreach volts [dict get $table v(vdd)] a [dict get $table i(vout0)] b [dict get $table i(vout1)] \
            c [dict get $table i(vout2)] d [dict get $table i(vout3)] {
        lappend rows [list $volts [expr {$a * 1e9}] [expr {$b * 1e9}] [expr {$c * 1e9}] [expr {$d * 1e9}]]
    }
    set supply_data [write_data supply_15.dat $rows]
    set compliance_plot {}
    foreach {word path} $compliance_files {
        lappend compliance_plot "'$path' using 1:2 with lines lw 1.5 title 'code $word'"
    }
    set compliance_plot [join $compliance_plot ", "]
    gnuplot held_outputs [subst -nocommands {
set multiplot layout 1,2 title "Held codes at typical, slow ramps after power-up, schematic and extracted blocks"
set grid
set ylabel "output current (nA)"
set xlabel "output voltage (V)"
set key bottom right
plot $compliance_plot
set xlabel "supply (V)"
plot for [column=2:5] '$supply_data' using 1:column with lines lw 1.5 title sprintf('iout%d', column - 2)
unset multiplot
}]
}

# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------
# Output ripple current per volt of supply ripple over frequency, codes held,
# with the current that the 40 dB stretch allows at the output's own level
proc ripple_plot {} {
    global run
    set folder [file join $run spec psrr typical]
    set table [measure::read_table [file join $folder psrr_sweep]]
    set figures [measure::read_figures [file join $folder psrr_figures.txt]]
    set allowed [expr {0.01 * [measure::need $figures bias_na] / [measure::need $figures supply_v]}]
    set rows {}
    foreach hertz [dict get $table frequency] ripple [dict get $table ripple_na] {
        lappend rows [list $hertz $ripple]
    }
    if {[llength $rows] < 20} {
        error "$folder: [llength $rows] points of output ripple"
    }
    set data [write_data ripple.dat $rows]
    gnuplot supply_ripple [subst -nocommands {
set title "Output ripple per volt of supply ripple at typical, codes held at 15"
set xlabel "frequency (Hz)"
set ylabel "output ripple (nA/V)"
set logscale xy
set grid
set key top left
plot '$data' using 1:2 with lines lw 1.5 title 'iout0', \\
     $allowed with lines dt 2 lc rgb 'black' title '40 dB at 100 kHz'
}]
}

measure::run {
    calibration_plot
    spread_plot
    held_plot
    ripple_plot
}
