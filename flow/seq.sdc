# ============================================================================
# seq.sdc  --  timing constraints of the wake sequencer
# ============================================================================
set period      250.0
set io_budget   50.0
set en_bound    10.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load         0.02 [all_outputs]

set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0.0        -clock clk [all_outputs]

# en is asynchronous and reaches only the clear pins. Its fall clears every
# flop at any time, and its rise is resolved by the two-flop synchroniser
# while the gated clock is stopped, so recovery against clk would be a false
# check. The max delay keeps every clear within a bound of the pin instead,
# and its removal check is cut.
set_input_delay  0.0 -clock clk [get_ports en]
set_max_delay    $en_bound -ignore_clock_latency -from [get_ports en]
set_false_path   -hold -from [get_ports en]
