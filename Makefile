# ============================================================================
# Makefile  --  build, typical-corner run and checks
# ============================================================================
CONFIG   := signoff/channel.toml
PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build

TYPICAL_BENCHES := ac tune noise run headroom ymult csa_loop shaper_loop buffer_loop

.PHONY: all rtl typical crossings test signoff check clean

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
# Checks
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: rtl test signoff

clean:
	rm -rf $(BUILD)
