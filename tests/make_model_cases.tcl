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
write_lines model_held_missing.txt [lsearch -all -inline -not -glob $lines out3_code16*]
write_lines model_held_garbled.txt [string map {"= 1.8800000000e-07" "= 1.88e-07x"} $lines]
