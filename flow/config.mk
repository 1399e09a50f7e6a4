export DESIGN_NAME = dulbq_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DULBQ_ROOT)/rtl/dulbq_ctrl.sv
export SDC_FILE           = $(DULBQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# Fifteen registers fit in far less, but the core must hold one met4 and one met5 strap of the
# platform's power grid, whose pitch is about 27 um.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# CORNERS
export SKY130_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
