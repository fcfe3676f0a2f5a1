# ============================================================================
# seq_config.mk  --  stock-flow configuration of the wake sequencer
# ============================================================================
SEQ_FLOW    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = wake_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQ_FLOW)/../rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW)/seq.sdc

# SDC_FILE is cleared before CTS, so the post-CTS script finds it here.
export SEQ_SDC            = $(SEQ_FLOW)/seq.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Slow is ss at -40 C and 1.60 V, the slowest Liberty in the kit because of
# temperature inversion, and the nearest to the 1.62 V and -40 C corner.
# Fast is ff at 100 C and 1.95 V, the hottest and fastest Liberty, nearest to
# the 1.98 V and 125 C corner.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------
export DIE_AREA               = 0 0 80 80
export CORE_AREA              = 10 10 70 70
export PLACE_DENSITY          = 0.40
export HOLD_SLACK_MARGIN      = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW)/seq_post_cts.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The tree keeps running while the channel is down, because the synchroniser
# must see en. It is built from the smallest clock buffer, without delay
# buffers or dummy loads: the stock tree of clkbuf_16 cells drew 6 uA at fast
# and 125 C, more than the disabled-current budget leaves after the receiver.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list sky130_fd_sc_hd__clkbuf_2 \
                  -root_buf sky130_fd_sc_hd__clkbuf_2 \
                  -delay_buffer_derate 0 -dont_use_dummy_load
