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

TYPICAL_BENCHES := ac tune noise run headroom ymult csa_loop shaper_loop buffer_loop miller_swing

.PHONY: all rtl model seq-bench seq-flow seq-spice layout picture plots typical crossings seq-leakage test signoff check clean

all: typical

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/wake_sequencer.vvp

$(BUILD)/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Channel model
# ----------------------------------------------------------------------------
model: $(BUILD)/model/channel.osdi

$(BUILD)/model/channel.osdi: model/channel.va
	mkdir -p $(dir $@)
	openvaf -o $@ $<

# ----------------------------------------------------------------------------
# Sequencer bench and flow
# ----------------------------------------------------------------------------
SEQ_BENCH_FILES := benches/seq/seq_model.sv benches/seq/seq_reset.sv benches/seq/seq_bench.sv
SEQ_BUILD       := $(BUILD)/seq

# Recompiled on every call, so a patched copy of the RTL is always the one run.
seq-bench:
	@mkdir -p $(SEQ_BUILD)
	@$(IVERILOG) -g2012 -Wall -o $(SEQ_BUILD)/seq_bench.vvp -s seq_bench rtl/wake_sequencer.sv $(SEQ_BENCH_FILES)
	@vvp -n $(SEQ_BUILD)/seq_bench.vvp > $(SEQ_BUILD)/seq_bench.log 2>&1 || \
	    { cat $(SEQ_BUILD)/seq_bench.log >&2; echo "seq-bench: simulation failed" >&2; exit 1; }
	@grep -q '^seq_bench: end of bench$$' $(SEQ_BUILD)/seq_bench.log || \
	    { cat $(SEQ_BUILD)/seq_bench.log >&2; echo "seq-bench: no end of bench" >&2; exit 1; }
	@test "$$(grep -cE '^failures = [0-9]+$$' $(SEQ_BUILD)/seq_bench.log)" = 1 || \
	    { echo "seq-bench: no single failures line" >&2; exit 1; }
	@grep -E '^(mismatch|power-up failure)' $(SEQ_BUILD)/seq_bench.log >&2 || true
	@grep -E '^failures = [0-9]+$$' $(SEQ_BUILD)/seq_bench.log

# The stock flow runs from scratch in its own work folder, so no result of an
# earlier run can stand in for a failed step. Each corner is then timed in a
# session of its own with the flow's Liberty lists, extracted again at the
# corner's RC.
FLOW_BUILD   := $(BUILD)/flow
FLOW_WORK    := $(FLOW_BUILD)/orfs
FLOW_STAGES  := sky130hd/wake_sequencer/base
FLOW_MAKE    := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
                DESIGN_CONFIG=$(CURDIR)/flow/seq_config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=2
FLOW_CORNERS := slow fast
RC_RULES     := $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
RC_slow      := max
RC_fast      := min

seq-flow:
	@test -n "$(FLOW_HOME)" || { echo "seq-flow: FLOW_HOME is not set" >&2; exit 1; }
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@$(FLOW_MAKE) > $(FLOW_BUILD)/orfs.log 2>&1 || \
	    { tail -40 $(FLOW_BUILD)/orfs.log >&2; echo "seq-flow: stock flow failed" >&2; exit 1; }
	@for corner in $(FLOW_CORNERS); do \
	    key=$$(echo $$corner | tr a-z A-Z)_LIB_FILES; \
	    libs=$$($(FLOW_MAKE) -s print-$$key | sed -n "s/^$$key: //p"); \
	    test -n "$$libs" || { echo "seq-flow: no $$key" >&2; exit 1; }; \
	    rc=$$(test $$corner = slow && echo $(RC_slow) || echo $(RC_fast)); \
	    SEQ_LIBS="$$libs" SEQ_SDC=flow/seq.sdc SEQ_RESULTS=$(FLOW_WORK)/results/$(FLOW_STAGES) \
	    SEQ_RC_RULES=$(RC_RULES).$$rc.calibre SEQ_SPEF=$(FLOW_BUILD)/$$corner.spef \
	        openroad -no_init -exit flow/seq_sta.tcl > $(FLOW_BUILD)/sta_$$corner.log 2>&1 || \
	        { tail -20 $(FLOW_BUILD)/sta_$$corner.log >&2; echo "seq-flow: timing failed at $$corner" >&2; exit 1; }; \
	done
	@$(PYTHON) python/flow_figures.py \
	    --route-log $(FLOW_WORK)/logs/$(FLOW_STAGES)/5_2_route.log \
	    --drc-report $(FLOW_WORK)/reports/$(FLOW_STAGES)/5_route_drc.rpt \
	    $(foreach corner,$(FLOW_CORNERS),--timing $(corner):$(FLOW_BUILD)/sta_$(corner).log)

# The routed sequencer as the kit's cell subcircuits, for the disabled-current
# bench. The flow is run again only when its sources are newer than its result.
SEQ_ODB   := $(FLOW_WORK)/results/$(FLOW_STAGES)/6_final.odb
SEQ_SPICE := $(SEQ_BUILD)/wake_sequencer.spice
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

seq-spice: $(SEQ_SPICE)

$(SEQ_ODB): rtl/wake_sequencer.sv flow/seq_config.mk flow/seq.sdc flow/seq_post_cts.tcl
	$(MAKE) --no-print-directory seq-flow

$(SEQ_SPICE): $(SEQ_ODB) flow/seq_spice.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	SEQ_ODB=$(SEQ_ODB) SEQ_CELLS=$(SEQ_CELLS) SEQ_SPICE=$@ \
	    openroad -no_init -exit flow/seq_spice.tcl > $(SEQ_BUILD)/seq_spice.log 2>&1 || \
	    { cat $(SEQ_BUILD)/seq_spice.log >&2; rm -f $@; echo "seq-spice: netlist not written" >&2; exit 1; }
	@test -s $@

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

# Datasheet plots and tables, from a finished sign-off run of the channel
plots:
	$(PYTHON) doc/plots.py $(BUILD)/signoff/channel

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

signoff: rtl layout model
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

check: rtl layout model seq-spice test signoff

clean:
	rm -rf $(BUILD)
