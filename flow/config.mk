#------------------------------------------------------------------------------
# config.mk   OpenROAD flow configuration of sar_ctrl on sky130hd
#------------------------------------------------------------------------------
export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

SAR_CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SAR_CTRL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#------------------------------------------------------------------------------
# sources
#------------------------------------------------------------------------------
export VERILOG_FILES      = $(SAR_CTRL_FLOW)/../rtl/sar_ctrl.sv
export SDC_FILE           = $(SAR_CTRL_FLOW)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

#------------------------------------------------------------------------------
# corners
#------------------------------------------------------------------------------
# At 1.95 V the cells are fastest cold and at 1.60 V slowest cold, so these
# two bound the ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 85 C) corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SAR_CTRL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SAR_CTRL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with a margin so that the routed slack stays positive
# after extraction.
export HOLD_SLACK_MARGIN = 0.1

#------------------------------------------------------------------------------
# floorplan
#------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
# Cells are spread below the platform's density of 0.60, which left met1
# shorts that held detailed routing for three minutes.
export PLACE_DENSITY    = 0.50
