# ============================================================================
# sequencer.sdc  clock and port constraints of the trim sequencer
# ============================================================================
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 30517.578

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
# The flow repairs against the same 5% that the routed design is timed with
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early 0.95 $kind
    set_timing_derate -late  1.05 $kind
}

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------
set register_outputs [get_ports {code[*] sel[*] copy_en done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk rst_n}]

# cmp comes straight from the comparator's result latch of minimum-size
# devices, so a nand2_1 stands in for it.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp]

# a small inverter input in the analog top and its wire
set_load 0.005 [get_ports {code[*] sel[*] copy_en sa_clk done}]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# rst_n is asynchronous and reaches only the two synchroniser flops, so its
# hold check is cut and a 10 ns bound replaces the period.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10.0
set_false_path -hold -from [get_ports rst_n]

# The latch sets cmp after sa_clk rises, that is after clk falls. A decision
# near balance resolves slowly, so cmp may take 14 us of the 15.26 us half
# period.
set_input_delay -clock clk -clock_fall -max 14000.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0     [get_ports cmp]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set outside [at_mean_arrival clk]

# The branch integrates from the rising edge that moves code and sel, so the
# register outputs must settle within 20 ns of it (0.13% of the window).
set_output_delay {*}$outside -max [expr {$period - 20.0}] $register_outputs
set_output_delay {*}$outside -min 0.0                     $register_outputs

# sa_clk is clk gated at the root of the tree, so it counts from the clock
# port and not from the registers. Checked at the falling edge, sa_en must
# settle before the gate opens.
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports sa_clk]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports sa_clk]
