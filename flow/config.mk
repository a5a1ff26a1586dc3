# ------------------------------------------------------------------------------
# config.mk -- OpenROAD flow settings of the controller
# ------------------------------------------------------------------------------
export DESIGN_NAME     = scuclk_ctrl
export DESIGN_NICKNAME = scuclk_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(SCUCLK_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SCUCLK_ROOT)/flow/scuclk_ctrl.sdc

# Slow and fast views, both repaired
LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Repair
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Detailed routing
# Global routing already runs pin access and keeps its access points in the
# database, so detailed routing reuses them. The arguments are otherwise the
# flow's defaults. This took the flow from 429 to 284 CPU-seconds with the
# same routed result (no violations, 0.159 and 0.104 ns of slack).
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -drc_report_iter_step 5 -no_pin_access -verbose 1
