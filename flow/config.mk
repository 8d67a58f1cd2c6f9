# ----------------------------------------------------------------------------
# config.mk  ORFS configuration of adc_ctrl on sky130hd
# ----------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME        = adc_ctrl
export DESIGN_NICKNAME    = adc_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/adc_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit has no view at 1.62 or 1.98 V. Slow is ss at 1.60 V and -40 C, the
# nearest view below the channel's lowest supply. Fast is ff at 1.95 V and
# -40 C, which is faster than the 100 C view at that supply and so is the
# worse of the two for hold.

LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 0.2
export TNS_END_PERCENT    = 100

# A 50 ns clock leaves synthesis nothing to gain from speed mapping.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 50000

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# These are the stock detailed-route arguments plus -no_pin_access. The
# router then takes the access points that global routing found, which saves
# a second pin-access pass of about 100 s of CPU. Repair after global routing
# inserts no cell in this design. Drop the option if it ever does and the
# router leaves violations on the new cells.

export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
