# ==============================================================================
# spoqi_seq.sdc -- sequencer clock, port delays and derate
# ==============================================================================
current_design spoqi_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 125 [get_ports clk]
set_clock_transition 0.5 [get_clocks clk]

# The flow sets clock_tree_built once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_input_transition 0.5 [all_inputs -no_clocks]
set_load             0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Comparator bit
# ------------------------------------------------------------------------------
# The comparator latches at the end of phase 1, near the CLK fall, and resolves
# within 5 ns. The 20 ns also cover clkgen's delay to the latch. The bit then
# holds until the next decision, so the rising edge samples it halfway through
# its window.
set_input_delay -clock clk -clock_fall -max 20 [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min 0  [get_ports bit_in]

# ------------------------------------------------------------------------------
# Controls to clkgen
# ------------------------------------------------------------------------------
# They leave on the CLK fall, and clkgen's flip-flops take them at the p2 fall,
# up to 6 ns (the widest gap) ahead of the next CLK rise. The 10 ns add the
# flip-flops' setup time.
set controls [get_ports {sel_d swap_d rst_d first_d}]
set_output_delay -clock clk -max 10 $controls
set_output_delay -clock clk -min 0  $controls

# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
set codes [get_ports {code_i[*] code_q[*] valid}]
set_output_delay -clock clk -max 10 $codes
set_output_delay -clock clk -min 0  $codes

# ------------------------------------------------------------------------------
# Quasi-static pins
# ------------------------------------------------------------------------------
# The bench changes rst_n and mode while the logic waits, and mode is read only
# at a conversion boundary. They keep a one-clock bound and no hold check.
set static [get_ports {rst_n mode}]
set_input_delay -clock clk 0 $static
set_max_delay 125 -ignore_clock_latency -from $static
set_false_path -hold -from $static
