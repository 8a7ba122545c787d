# ============================================================================
# config.mk    OpenROAD flow settings of the tuning sequencer
# ============================================================================

export DESIGN_NAME     = tune_seq
export DESIGN_NICKNAME = tune_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FRISK_ROOT)/rtl/tune_seq.sv
export SDC_FILE           = $(FRISK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners that bracket 1.62 to 1.98 V and 0 to 85 C
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 7
