# ==============================================================================
# config.mk  rebec_ctrl on the stock OpenROAD flow for asap7
# ==============================================================================

export PLATFORM            = asap7
export DESIGN_NAME         = rebec_ctrl
export DESIGN_NICKNAME     = rebec_ctrl

export VERILOG_FILES       = $(sort $(wildcard $(REBEC_ROOT)/rtl/*.sv))
export SDC_FILE            = $(REBEC_ROOT)/flow/rebec_ctrl.sdc
export SYNTH_HDL_FRONTEND  = slang

# synthesis at the worst-case library, timing at both ends
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN   = 20

export CORE_UTILIZATION    = 60
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.70

export NUM_CORES           = 1
export OR_SEED             = 1
