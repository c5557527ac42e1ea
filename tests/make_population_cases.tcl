# ============================================================================
# make_population_cases.tcl  generator of the population table's cases
# ============================================================================
set cases [file join [file dirname [file normalize [info script]]] cases]

# Each case is a folder of runs as signoff sim leaves them, with one model
# bench log a sample. The seed base is 31.
proc write_log {case run corner sample lines} {
    set folder [file join $::cases $case $run spec model ${corner}_sample_$sample]
    file mkdir $folder
    set channel [open [file join $folder command.log] w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
}

proc agreeing {codes references steps} {
    set count 0
    foreach code $codes reference $references {
        if {abs($code - $reference) <= $steps} {
            incr count
        }
    }
    return $count
}

# The lines that the model bench prints for one draw
proc log_lines {codes spread model_codes model_spread} {
    set lines {}
    foreach branch {0 1 2 3} code $codes {
        lappend lines "trans_code$branch = $code"
    }
    lappend lines "trans_spread_pct = $spread" "reset_hold_us = 1.71" "latch_offset_mv = 0.07" \
        "consistency_pct = 0.001"
    foreach branch {0 1 2 3} code $model_codes {
        lappend lines "model_code$branch = $code"
    }
    set error 0
    foreach code $codes reference $model_codes {
        set error [expr {max($error, abs($code - $reference))}]
    }
    lappend lines "model_spread_pct = $model_spread" "code_error_lsb = $error" \
        "code_exact = [agreeing $codes $model_codes 0]" \
        "code_within = [agreeing $codes $model_codes 1]" \
        "areas, um2: base 118.0 unit 16.0" "mc_spread_pct = 1.12" "mc_yield_pct = 100"
    return $lines
}

proc write_draws {case run corner draws} {
    set sample 310001
    foreach draw $draws {
        write_log $case $run $corner $sample [log_lines {*}$draw]
        incr sample
    }
}

foreach case [glob -nocomplain -directory $cases population_*] {
    file delete -force $case
}

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
# typical: transistor spreads 0.40, 0.80, 1.20 and 0.60 %, model spreads
# 0.50, 0.70, 0.90 and 0.65 %, so the medians are 0.70 and 0.675 %, the 90th
# percentiles and the worst both sample 310003's, and the worst difference
# is its -0.30 points. 14 of 16 branches are equal and 15 within 1 LSB.
# slow_cold: 0.90 and 1.60 % against 1.00 and 1.10 %, the second draw over
# 1.5 % and 0.50 points under. fast_hot: equal spreads, so the worst
# difference is the first draw's 0.
set typical {
    {{16 16 14 17} 0.40 {16 16 14 17} 0.50}
    {{15 15 15 15} 0.80 {15 16 15 15} 0.70}
    {{18 12 15 16} 1.20 {18 14 15 16} 0.90}
    {{17 16 15 14} 0.60 {17 16 15 14} 0.65}
}
write_draws population_good typical typical $typical
write_draws population_good corners slow_cold {
    {{19 18 17 19} 0.90 {19 18 17 19} 1.00}
    {{18 18 18 21} 1.60 {18 18 18 20} 1.10}
}
write_draws population_good corners fast_hot {
    {{13 12 11 14} 0.30 {13 12 11 14} 0.30}
    {{12 13 12 14} 0.50 {12 13 12 13} 0.50}
}

# ----------------------------------------------------------------------------
# Worst first and last
# ----------------------------------------------------------------------------
# The worst spreads and the worst difference in the first draw, with the
# model above, and in the last, with the model below
write_draws population_worst_first typical typical {
    {{16 16 14 17} 1.00 {16 16 14 17} 1.30}
    {{15 15 15 15} 0.50 {15 15 15 15} 0.60}
    {{17 16 15 14} 0.70 {17 16 15 14} 0.70}
}
write_draws population_worst_last typical typical {
    {{17 16 15 14} 0.50 {17 16 15 14} 0.60}
    {{15 15 15 15} 0.70 {15 15 15 15} 0.70}
    {{16 16 14 17} 1.30 {16 16 14 17} 1.00}
}

# ----------------------------------------------------------------------------
# Failed draws
# ----------------------------------------------------------------------------
# 310002 stopped in its node run after the transistor figures, and 310003
# printed its model spread as failed.
set first [log_lines {16 16 14 17} 0.40 {16 16 14 17} 0.50]
set lines [log_lines {15 15 15 15} 0.80 {15 16 15 15} 0.70]
write_log population_failed typical typical 310001 $first
write_log population_failed typical typical 310002 [concat [lrange $lines 0 7] \
    [list "model.tcl: ngspice failed on node: child process exited abnormally (see node.log)"]]
write_log population_failed typical typical 310003 \
    [string map {"model_spread_pct = 0.70" "model_spread_pct = failed"} $lines]

# 310002 has no run folder, and 310003 a folder with its header and no log
write_log population_missing_draw typical typical 310001 $first
set folder [file join $cases population_missing_draw typical spec model typical_sample_310003]
file mkdir $folder
set channel [open [file join $folder header.spice] w]
puts $channel "* typical sample 310003"
close $channel

# ----------------------------------------------------------------------------
# Unreadable runs
# ----------------------------------------------------------------------------
write_log population_garbled typical typical 310001 \
    [string map {"trans_spread_pct = 0.40" "trans_spread_pct = 0.40%"} $first]
write_log population_twice typical typical 310001 [linsert $first 2 "trans_code3 = 17"]
write_log population_count_wrong typical typical 310001 \
    [string map {"code_exact = 3" "code_exact = 4"} $lines]
write_log population_stray typical typical 310001 $first
write_log population_stray typical typical 310009 $first
