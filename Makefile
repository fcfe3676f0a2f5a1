# ============================================================================
# Makefile  --  build, typical-corner run and checks
# ============================================================================
CONFIG         := signoff/channel.toml
CONFIGS        := signoff/channel.toml signoff/cmult_core.toml
PYTHON         ?= python3
IVERILOG       ?= iverilog
MAGIC          ?= magic
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
BUILD          := build

TYPICAL_BENCHES := ac tune noise run headroom ymult csa_loop shaper_loop buffer_loop

.PHONY: all rtl layout picture typical crossings seq-leakage test signoff check clean

all: typical

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/wake_sequencer.vvp

$(BUILD)/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Always redrawn: it takes a second, and a planted fault patches the script.
layout:
	rm -rf $(BUILD)/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cmult_core.tcl
	test -s $(BUILD)/layout/cmult_core.gds

picture: layout
	$(KLAYOUT_PYTHON) layout/plot.py $(BUILD)/layout/cmult_core.gds doc/cmult_core_layout.png

# ----------------------------------------------------------------------------
# Channel at the typical corner
# ----------------------------------------------------------------------------
typical: rtl layout
	@for bench in $(TYPICAL_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench once, without mismatch. A bench that fails is
# reported and the others still run; the logs stay in build/crossings.
CROSSINGS         := benches/crossings.toml
CROSSING_CORNERS  := slow_low_rc fast_high_rc
CROSSING_BENCHES  := csa_loop ymult shaper_loop buffer_loop headroom ac

crossings: rtl
	@mkdir -p $(BUILD)/crossings
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        log=$(BUILD)/crossings/$$bench.$$corner.log; \
	        if signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 > $$log 2>&1; \
	        then echo "ran    $$bench at $$corner"; \
	        else echo "FAILED $$bench at $$corner (see $$log)"; status=1; fi; \
	        grep -E '^row ' $$log | sed 's/^/    /'; \
	    done; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Sequencer leakage from Liberty, outside CI
# ----------------------------------------------------------------------------
# The hottest Liberty corner is 100 C. The kit's off-current slope from 100 C
# to 125 C takes the figure to the disabled-current row's temperature.
HOT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

seq-leakage:
	@mkdir -p $(BUILD)/flow
	HOT_LIB=$(HOT_LIB) yosys -q -c flow/seq_synth.tcl -l $(BUILD)/flow/seq_synth.log
	@grep -E '^ +[0-9.]+ +[0-9.]+ +(cells|sky130_)' $(BUILD)/flow/seq_synth.log
	HOT_LIB=$(HOT_LIB) sta -no_init -exit flow/seq_power.tcl
	ngspice -b flow/leak_slope.sp | grep slope

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

check: rtl layout test signoff

clean:
	rm -rf $(BUILD)
