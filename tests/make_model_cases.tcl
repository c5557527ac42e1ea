# ============================================================================
# make_model_cases.tcl  generator of the model fit's held-code cases
# ============================================================================
set cases [file join [file dirname [file normalize [info script]]] cases]

proc write_lines {name lines} {
    set channel [open [file join $::cases $name] w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------------
# Held-code steps
# ----------------------------------------------------------------------------
# Bases 160, 161, 162 and 159 nA; bit k of branch b adds 1.9 nA (1 + 0.01 b) 2^k
set bases {160.0 161.0 162.0 159.0}
set lines {}
foreach code {0 1 2 4 8 16 31} {
    foreach branch {0 1 2 3} base $bases {
        set amps $base
        foreach bit {0 1 2 3 4} {
            if {($code >> $bit) & 1} {
                set amps [expr {$amps + 1.9 * (1 + 0.01 * $branch) * (1 << $bit)}]
            }
        }
        lappend lines [format "out%d_code%d = %.10e" $branch $code [expr {$amps * 1e-9}]]
    }
}
lappend lines "node_sink = 1.8872000000e-07" "copy = 1.8800000000e-07" \
    "half_step = 7.1000000000e-10" "vref = 5.9800000000e-01" \
    "nmos_gm_id = 2.5050000000e+01" "pmos_gm_id = 2.0040000000e+01" \
    "resistor_volts = 4.5000000000e-02"

write_lines model_held_good.txt $lines

# The same at another temperature: every current 10% higher and the bases 2%
# higher again against the steps
set warm {}
foreach line $lines {
    if {[regexp {^out(\d)_code(\d+) = (\S+)$} $line -> branch code amps]} {
        set base [expr {[lindex $bases $branch] * 1e-9}]
        set amps [expr {1.1 * ($amps + 0.02 * $base)}]
        set line [format "out%d_code%d = %.10e" $branch $code $amps]
    }
    lappend warm $line
}
write_lines model_held_warm.txt $warm
write_lines model_held_missing.txt [lsearch -all -inline -not -glob $lines out3_code16*]
write_lines model_held_garbled.txt [string map {"= 1.8800000000e-07" "= 1.88e-07x"} $lines]

# ----------------------------------------------------------------------------
# Node deck readings
# ----------------------------------------------------------------------------
# Eight strobes, cmp low up to -10 mV and high from +5 mV, so the trip point
# is -2.5 mV. The node has 160 fF, the ladder 500 kOhm against a sink of
# 189 nA, the reset leaves +2 mV, branch 0 nets -1 nA and 1.5 nA is added in
# cycle 2. The resets open 1.0, 1.2, 0.8 and 1.0 us after sa_clk falls in
# cycles 0 to 3. Cycle 0 ends 4 mV above its prediction and cycle 3 20 mV
# below cycle 1. The early reading is 0.5 us after the release and the late
# one 15.1588 us after the fall, in a 15.2588 us window.
proc node_readings {step injection net first_error kick holds} {
    set farads 160e-15
    set ohms   500e3
    set sink   189e-9
    set early  0.5e-6
    set late   15.1588e-6
    set free   0.598
    set lines {}
    foreach difference {-0.045 -0.021 -0.01 0.005 0.012 0.02 0.03 0.05} \
            level {0 0 0 1.8 1.8 1.8 1.8 1.8} index {0 1 2 3 4 5 6 7} {
        lappend lines [format "trip_difference%d = %.10e" $index $difference]
        lappend lines [format "trip_reset%d = %.10e" $index 0.0]
        lappend lines [format "trip_cmp%d = %.10e" $index $level]
    }
    lassign $holds hold0 hold1 hold2 hold3
    set droop  [expr {-$sink * $ohms}]
    set start  [expr {$step + $net * $ohms}]
    set slope1 [expr {$net / $farads}]
    set slope2 [expr {($net + $injection) / $farads}]
    set readings [list \
        node0_hold  $hold0 \
        node0_early [expr {$start + $slope1 * $early}] \
        node0_late  [expr {$start + $slope1 * ($late - $hold0) + $first_error}] \
        node1_hold  $hold1 \
        node1_early [expr {$start + $slope1 * $early}] \
        node1_late  [expr {$start + $slope1 * ($late - $hold1)}] \
        node2_hold  $hold2 \
        node2_early [expr {$start + $slope2 * $early}] \
        node2_late  [expr {$start + $slope2 * ($late - $hold2)}] \
        node3_hold  $hold3 \
        node3_early [expr {$start + $slope1 * $early - 0.01}] \
        node3_late  [expr {$start + $slope1 * ($late - $hold1) + $kick}] \
        reset_vref  [expr {$free + $droop}] \
        free_vref   $free \
        supply      1.8]
    foreach {name value} $readings {
        lappend lines [format "%s = %.10e" $name $value]
    }
    return $lines
}

# The line of one figure replaced
proc replaced {lines name line} {
    set index [lsearch -glob $lines "$name =*"]
    if {$index < 0} {
        error "no $name among the lines"
    }
    lreplace $lines $index $index $line
}

set holds {1.0e-6 1.2e-6 0.8e-6 1.0e-6}
set lines [node_readings 0.002 1.5e-9 -1e-9 0.004 -0.02 $holds]
write_lines model_node_good.txt $lines
write_lines model_node_missing.txt [lsearch -all -inline -not -glob $lines node2_late*]
write_lines model_node_garbled.txt [replaced $lines node1_late "node1_late = -9.3e-02V"]
write_lines model_node_no_hold.txt [lsearch -all -inline -not -glob $lines node1_hold*]
write_lines model_node_hold_garbled.txt [replaced $lines node2_hold "node2_hold = 8.0e-07s"]

# strobe 5 with the reset still closed
write_lines model_node_trip_reset.txt [replaced $lines trip_reset5 "trip_reset5 = 1.7900000000e+00"]

# cycle 1's release timed before its fall, as if the two crossings were
# swapped
write_lines model_node_hold_swapped.txt [replaced $lines node1_hold "node1_hold = -1.2000000000e-06"]

# reset step of -3 mV, 1.5 nA taken away from a branch netting +0.8 nA, and
# holds near slow_cold's
write_lines model_node_negative.txt \
    [node_readings -0.003 -1.5e-9 0.8e-9 -0.004 0.015 {1.77e-6 1.75e-6 1.79e-6 1.77e-6}]

# cycle 0, which is only recorded, ends 0.2 V under its prediction, against a
# clamp
write_lines model_node_first_clamped.txt [node_readings 0.002 1.5e-9 -1e-9 -0.2 -0.02 $holds]

# cycle 1 ends against the low clamp
write_lines model_node_clamped.txt [node_readings 0.002 1.5e-9 -3e-9 0.004 -0.02 $holds]

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# A base of 6 um2, units of four 2 um2 devices in series, master sides of two
# 432 um2 devices, MN2 of 512 um2, a copy of 1,024 um2, a half step of seven
# 105 um2 devices beside its cascode, and resistors of 0.5 by 100 um.
file mkdir [file join $cases model_cells]
proc write_cell {name lines} {
    write_lines [file join model_cells $name] $lines
}
write_cell dist_mirror.sp {
    "* base"
    ".subckt dist_mirror vdd pbias sum0"
    "XMS0  sum0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16"
    "XMS1  sum1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16"
    ".ends dist_mirror"
}
write_cell trim_array.sp {
    "XMS0a s0a pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    "XMS0b s0b pbias s0a vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    "XMS0c s0c pbias s0b vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    "XMS0d tail0 pbias s0c vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    "XMS1a s1a pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
}
write_cell master.sp {
    "XMP2a p2a pbias vdd vdd sky130_fd_pr__pfet_01v8 W=216 L=2 nf=108 ad=62.64 as=62.64 pd=494.64 ps=494.64"
    "XMP2b p2 pbias p2a vdd sky130_fd_pr__pfet_01v8 W=216 L=2 nf=108 ad=62.64 as=62.64 pd=494.64 ps=494.64"
    "XMN2 m2 gate rsrc vss sky130_fd_pr__nfet_01v8 W=64 L=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64"
    "XR1 rsrc vss vss sky130_fd_pr__res_xhigh_po w=0.5 l={100*rtemp}"
}
write_cell compare.sp {
    "Xcopy_low copy_mid copy_gate copy_src vss sky130_fd_pr__nfet_01v8 w=128 l=8 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28"
    "Xcopy_ra copy_src vss vss sky130_fd_pr__res_xhigh_po w=0.5 l={100*rtemp}"
    "Xcopy_rb copy_src vss vss sky130_fd_pr__res_xhigh_po w=0.5 l={100*rtemp}"
    "Xhalf_1 half_1 copy_gate copy_src vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58"
    "Xhalf_2 half_2 copy_gate half_1 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58"
    "Xhalf_3 half_3 copy_gate half_2 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58"
    "Xhalf_4 half_4 copy_gate half_3 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58"
    "Xhalf_5 half_5 copy_gate half_4 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58"
    "Xhalf_6 half_6 copy_gate half_5 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58"
    "Xhalf_7 half_mid copy_gate half_6 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58"
    "Xhalf_casc cal ncasc half_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"
}
write_lines model_cells_no_length.sp {
    "XMS0 sum0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16"
}
write_lines model_cells_bad_width.sp {
    "XMS0 sum0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4u L=1.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16"
}

# ----------------------------------------------------------------------------
# Draws tables
# ----------------------------------------------------------------------------
# Ten draws. Each spread column is its draw number times its own factor
# (untrimmed 1, calibrated 0.1, cold 0.2, hot 0.3), so its 99.865th
# percentile is ten times the factor and its median five times. Draws 3 and
# 8 have a branch at code 0 or 31, so 20% are out of range.
set lines [list "draw untrimmed_pct calibrated_pct cold_pct hot_pct code0 code1 code2 code3"]
for {set draw 1} {$draw <= 10} {incr draw} {
    set codes {15 14 17 16}
    if {$draw == 3} {
        set codes {15 0 17 16}
    }
    if {$draw == 8} {
        set codes {31 14 17 16}
    }
    lappend lines [format "%d %.6f %.6f %.6f %.6f %s" $draw $draw [expr {0.1 * $draw}] \
        [expr {0.2 * $draw}] [expr {0.3 * $draw}] $codes]
}
write_lines model_draws_good.txt $lines
write_lines model_draws_short.txt [lrange $lines 0 end-1]
write_lines model_draws_bad_code.txt [lreplace $lines 5 5 "5 5.0 0.5 1.0 1.5 15 32 17 16"]
write_lines model_draws_no_hot.txt [string map {hot_pct warm_pct} $lines]
