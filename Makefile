# ============================================================================
# Makefile  --  build, typical-corner run and checks
# ============================================================================
CONFIG   := signoff/channel.toml
PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build

TYPICAL_BENCHES := ac tune noise run headroom ymult csa_loop shaper_loop buffer_loop

.PHONY: all rtl typical test signoff check clean

all: typical

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/wake_sequencer.vvp

$(BUILD)/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Channel at the typical corner
# ----------------------------------------------------------------------------
typical: rtl
	@for bench in $(TYPICAL_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: rtl test signoff

clean:
	rm -rf $(BUILD)
