# ==============================================================================
# Makefile  DEVLA build, sign-off and main run
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHAIN   := build/signoff/devla.sim.chain/spec/chain/tt

.PHONY: all layout layout_plot check chain blocks cmfb_mismatch pytest sizing clean

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
all: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Layout: first preamplifier stage, and its plot for the documents
# ------------------------------------------------------------------------------
LAYOUT := build/layout/preamp_stage1.gds

layout: $(LAYOUT)

$(LAYOUT): layout/preamp_stage1.py
	mkdir -p build/layout
	$(PYTHON) layout/preamp_stage1.py --out $@

layout_plot: $(LAYOUT)
	$(PYTHON) tools/plot_layout.py $(LAYOUT) doc/preamp_stage1_layout.png \
	    --cell preamp_stage1 --source layout/preamp_stage1.py

# ------------------------------------------------------------------------------
# Tests: sign-off of every configuration, open items, Python tests
# ------------------------------------------------------------------------------
check: all layout
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending || status=1; \
	echo "== pytest"; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# ------------------------------------------------------------------------------
# Main run: whole chain at typical, with its plot
# ------------------------------------------------------------------------------
chain: all
	$(SIGNOFF) sim signoff/devla.toml chain --corner tt
	$(PYTHON) tools/plot_chain.py $(CHAIN)/chain_waves.txt build/chain_tt.png
	@echo "plot: build/chain_tt.png"

# ------------------------------------------------------------------------------
# Block benches that no row uses, at typical
# ------------------------------------------------------------------------------
BLOCKS := sc_resistor resp_noise filters_ecg filters_baseband testnet_check

blocks: all
	@for bench in $(BLOCKS); do $(SIGNOFF) sim signoff/devla.toml $$bench --corner tt || exit 1; done

# ------------------------------------------------------------------------------
# Common-mode loops at full-code swing under 30 mismatch samples, at typical
# ------------------------------------------------------------------------------
CMFB := build/signoff/cmfb_mismatch
JOBS ?= 2

cmfb_mismatch: all layout
	$(SIGNOFF) sim signoff/devla.toml cmfb_mismatch --corner tt --samples 30 -j $(JOBS) --out $(CMFB)
	$(PYTHON) tools/sample_stats.py $(CMFB)/spec/cmfb_mismatch --samples 30 \
	    common_mode_pm_deg stage1_cm_pm_deg stage2_cm_pm_deg

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------
sizing:
	$(PYTHON) tools/gmid.py --out doc/sizing

clean:
	rm -rf build
