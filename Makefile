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

.PHONY: all rtl layout picture typical test signoff check clean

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
