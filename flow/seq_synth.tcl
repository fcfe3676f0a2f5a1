# ============================================================================
# seq_synth.tcl  --  sequencer mapped to sky130_fd_sc_hd, hottest corner
# ============================================================================
set lib $::env(HOT_LIB)

yosys read_slang rtl/wake_sequencer.sv
yosys synth -top wake_sequencer
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean
yosys stat -liberty $lib
yosys write_verilog -noattr build/flow/wake_sequencer.v
