# ============================================================================
# config.mk -- stock flow settings for the laiflash logic
# ============================================================================

LAIFLASH_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
LAIFLASH_RTL  := $(realpath $(LAIFLASH_FLOW)/../rtl)
SKY130HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = laiflash_logic
export DESIGN_NICKNAME    = laiflash_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(LAIFLASH_RTL)/calibration.sv $(LAIFLASH_RTL)/encoder.sv \
                            $(LAIFLASH_RTL)/laiflash_logic.sv
export SDC_FILE           = $(LAIFLASH_FLOW)/laiflash_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The flow repairs every corner that CORNERS lists; the slow library is the
# kit's nearest to the converter's 1.62 V and 85 C, the fast one to its
# 1.98 V and -20 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.65

# Checks
export EQUIVALENCE_CHECK  = 0
