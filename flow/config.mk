# ------------------------------------------------------------------------------
# config.mk    saplock logic in the stock OpenROAD flow
# ------------------------------------------------------------------------------
# SAPLOCK_ROOT is the project's root, which flow/run.py sets.

export PLATFORM             = asap7
export DESIGN_NAME          = saplock_logic
export DESIGN_NICKNAME      = saplock_logic

export VERILOG_FILES        = $(addprefix $(SAPLOCK_ROOT)/rtl/,track.sv registers.sv lock_detect.sv hop_table.sv \
                                sequencer.sv saplock_logic.sv)
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(SAPLOCK_ROOT)/flow/constraint.sdc

# Synthesis at the slow corner, timing repaired and judged at slow and fast
export CORNER               = WC
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES       = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN    = 20

# Floorplan
export CORE_UTILIZATION     = 40
export CORE_ASPECT_RATIO    = 1
export CORE_MARGIN          = 2
export PLACE_DENSITY        = 0.60

# The only seed of the flow, fixed
export OR_SEED              = 1
export SKIP_LAST_GASP       = 1
