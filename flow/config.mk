# ==============================================================================
# config.mk  sequencer through the stock flow on sky130hd
# ==============================================================================

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit has no 2.0 V library, and the fast corner takes the 1.95 V one.
# Both are the -40 C libraries, because at these supplies the ss cells are
# slower cold than hot and the ff registers are faster cold.
LIBERTY                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and run
# ------------------------------------------------------------------------------
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 10 10 60 60
export PLACE_DENSITY      = 0.6
export OR_SEED            = 1
export NUM_CORES         ?= 2
