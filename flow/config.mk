# =============================================================================
# config.mk -- pleolum_ctrl in the stock OpenROAD flow on sky130hd
# =============================================================================

PLEOLUM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
PDK_ROOT     ?= /opt/pdk
SC_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pleolum_ctrl
export DESIGN_NICKNAME = pleolum_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PLEOLUM_ROOT)/rtl/pleolum_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PLEOLUM_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------- corners
# The slow file lies below the macro's 1.5 V and 0 C, the fast one at its
# 1.95 V and colder than 0 C. Synthesis keeps the platform's typical file.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The SDC's 100 ns period would reach ABC as 100 ps, so the target is given
# here in picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA               = 1

# ----------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# ----------------------------------------------------------------- timing repair
# Port delays count from the clock tree's mean arrival, so the SDC is read
# again once the tree exists and the repair runs after it (post_cts.tcl).
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export PLEOLUM_SDC            = $(SDC_FILE)
export POST_CTS_TCL           = $(PLEOLUM_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(PLEOLUM_ROOT)/flow/corner_reports.tcl
