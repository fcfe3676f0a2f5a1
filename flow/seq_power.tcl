# ============================================================================
# seq_power.tcl  --  sequencer leakage and clock power from Liberty
# ============================================================================
read_liberty $::env(HOT_LIB)
read_verilog build/flow/wake_sequencer.v
link_design wake_sequencer

# Down state: en low, the 4 MHz clock running
create_clock -name clk -period 250 [get_ports clk]
set_power_activity -input -activity 0
report_power

# Cells on the free-running clock while down
foreach net {sync_first sync_second gate_open} {
    set driver [get_cells -of_objects [get_pins -of_objects [get_nets $net] -filter "direction == output"]]
    report_power -instances $driver
}
exit
