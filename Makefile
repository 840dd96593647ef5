# ==============================================================================
# Makefile  DEVLA build, sign-off and main run
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHAIN   := build/signoff/devla.sim.chain/spec/chain/tt

.PHONY: all layout layout_plot check chain blocks crossings crossing_runs loops_mismatch pytest sizing area \
        model_sweeps datasheet_plots clean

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
BLOCKS := sc_resistor resp_noise filters_ecg filters_baseband testnet_check conversion

blocks: all
	@for bench in $(BLOCKS); do $(SIGNOFF) sim signoff/devla.toml $$bench --corner tt || exit 1; done

# ------------------------------------------------------------------------------
# Crossing corners: each block's shortest bench, outside CI
# ------------------------------------------------------------------------------
# Every run is repeated on each call, and a run that fails is left for the
# table to report. Each run takes one core (the carrier's mismatch samples
# included), so make -j2 crossings runs two at a time.
CROSS_CONFIG  := benches/crossings.toml
CROSS_CORNERS := slow_cold_typ fast_hot_low fast_rc_high slow_rc_low
CROSS_BENCHES := stage2_loaded filters_baseband filters_ecg noise sc_resistor \
                 carrier loops testnet_check stage1_gain
CROSS_OUT     ?= build/crossings
CROSS_RUNS    := $(foreach bench,$(CROSS_BENCHES),\
                   $(foreach corner,$(CROSS_CORNERS),$(CROSS_OUT)/$(bench).$(corner).txt))

crossings: $(CROSS_RUNS)
	$(PYTHON) tools/crossings_table.py $(CROSS_OUT) --config $(CROSS_CONFIG) \
	    --limits signoff/devla.limits.toml signoff/devla.toml signoff/preamp_stage1.toml

crossing_runs:

$(CROSS_OUT)/%.txt: $(LAYOUT) build/rtl/sequencer.vvp crossing_runs
	@mkdir -p $(CROSS_OUT)
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	/usr/bin/time -f "cpu_s = %U %S" -o $(CROSS_OUT)/$*.time \
	    $(SIGNOFF) sim $(CROSS_CONFIG) $$bench -j 1 --corner $$corner --out $(CROSS_OUT)/$* \
	    > $@.part 2>&1; echo "exit_status = $$?" >> $@.part; \
	cat $@.part; mv $@.part $@

# ------------------------------------------------------------------------------
# Every loop under 30 mismatch samples, at typical
# ------------------------------------------------------------------------------
LOOPS_MISMATCH := build/signoff/loops_mismatch
JOBS ?= 2

loops_mismatch: all layout
	$(SIGNOFF) sim signoff/devla.toml loops --corner tt --samples 30 -j $(JOBS) --out $(LOOPS_MISMATCH)
	$(PYTHON) tools/sample_stats.py $(LOOPS_MISMATCH)/spec/loops --samples 30 \
	    signal_pm_deg common_mode_pm_deg stage1_dm_least_deg stage1_cm_least_deg \
	    stage2_dm_least_deg stage2_cm_least_deg stage2_swing_dm_least_deg stage2_swing_cm_least_deg

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------
sizing:
	$(PYTHON) tools/gmid.py --out doc/sizing

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Area: drawn first stage and estimates for the blocks not drawn
# ------------------------------------------------------------------------------
area: $(LAYOUT)
	$(PYTHON) tools/area_estimate.py $(wildcard spice/*.spice) \
	    --top devla_core --drawn preamp_stage1 --gds $(LAYOUT)

# ------------------------------------------------------------------------------
# Model sweeps: carrier code, ECG amplitude and body phase at each corner
# ------------------------------------------------------------------------------
# Each corner's run fits its blocks again and writes sweep_codes.csv and
# sweep_phase.csv beside its log. A failed corner stops the target.
SWEEP_OUT     ?= build/model_sweeps
SWEEP_CORNERS := tt slow fast

model_sweeps: all layout
	@mkdir -p $(SWEEP_OUT)
	@for corner in $(SWEEP_CORNERS); do \
	    /usr/bin/time -f "cpu_s = %U %S" -o $(SWEEP_OUT)/$$corner.time \
	        $(SIGNOFF) sim signoff/devla.toml model_sweeps -j 1 --corner $$corner \
	        --out $(SWEEP_OUT)/$$corner || exit 1; \
	    cat $(SWEEP_OUT)/$$corner.time; \
	done

# ------------------------------------------------------------------------------
# Datasheet curves from bench runs
# ------------------------------------------------------------------------------
# Each run has its own folder, SHEET/BENCH_CORNER, and is repeated only when its
# deck or a cell changes. The testmode run takes about 36 CPU-minutes. The
# model's record comes from the model bench, named by MODEL_BENCH.
SHEET        := build/datasheet
SHEET_CELLS  := $(wildcard spice/*.spice) benches/body_model.spice $(LAYOUT) build/rtl/sequencer.vvp
MODEL_BENCH  ?= model
MODEL_CORNER ?= tt
sheet_file    = $(SHEET)/$(1)_$(2)/spec/$(1)/$(2)/$(3)

ECG_AC_RUNS   := $(foreach corner,tt slow fast,$(call sheet_file,ecg_ac,$(corner),ecg_ac.txt))
NOISE_RUN     := $(call sheet_file,noise,tt,noise_density.txt)
CODES_RUN     := $(call sheet_file,carrier_codes,tt,carrier_codes_phase_low.txt)
TESTMODE_RUN  := $(call sheet_file,testmode,tt,testmode_waves.txt)
RECORD_RUN    := $(call sheet_file,$(MODEL_BENCH),$(MODEL_CORNER),record.csv)

datasheet_plots: doc/ecg_gain.png doc/input_noise.png doc/carrier_codes.png \
                 doc/testmode_step.png doc/model_record.png

define sheet_run
$(call sheet_file,$(1),$(2),$(3)): $(4) $(SHEET_CELLS)
	$(SIGNOFF) sim signoff/devla.toml $(1) --corner $(2) -j 1 --out $(SHEET)/$(1)_$(2)
	test -s $$@
endef

$(foreach corner,tt slow fast,$(eval $(call sheet_run,ecg_ac,$(corner),ecg_ac.txt,benches/ecg_ac.sp)))
$(eval $(call sheet_run,noise,tt,noise_density.txt,benches/noise.sp))
$(eval $(call sheet_run,carrier_codes,tt,carrier_codes_phase_low.txt,benches/carrier_codes.sp))
$(eval $(call sheet_run,testmode,tt,testmode_waves.txt,benches/testmode.sp benches/whole_chain.spice))
$(eval $(call sheet_run,$(MODEL_BENCH),$(MODEL_CORNER),record.csv,))

doc/ecg_gain.png: tools/plot_datasheet.py $(ECG_AC_RUNS)
	$(PYTHON) tools/plot_datasheet.py ecg_gain $@ $(ECG_AC_RUNS)

doc/input_noise.png: tools/plot_datasheet.py $(NOISE_RUN)
	$(PYTHON) tools/plot_datasheet.py noise $@ $(NOISE_RUN)

doc/carrier_codes.png: tools/plot_datasheet.py $(CODES_RUN)
	$(PYTHON) tools/plot_datasheet.py carrier $@ $(CODES_RUN) \
	    $(call sheet_file,carrier_codes,tt,carrier_codes_phase_high.txt)

doc/testmode_step.png: tools/plot_datasheet.py $(TESTMODE_RUN)
	$(PYTHON) tools/plot_datasheet.py testmode $@ $(TESTMODE_RUN)

doc/model_record.png: tools/plot_datasheet.py $(RECORD_RUN)
	$(PYTHON) tools/plot_datasheet.py record $@ $(RECORD_RUN)
