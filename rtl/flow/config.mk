# nosto_logic on the kit's stock OpenROAD flow

export DESIGN_NAME     = nosto_logic
export DESIGN_NICKNAME = nosto_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(NOSTO_ROOT)/rtl/nosto_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NOSTO_ROOT)/rtl/flow/constraint.sdc

# Time the slow and the fast corner together
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Small block, loose floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
