export PLATFORM    = asap7
export DESIGN_NAME = fll_ctrl

export VERILOG_FILES      = $(FLL_CTRL_ROOT)/rtl/fll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLL_CTRL_ROOT)/flow/fll_ctrl.sdc

# synthesis maps to the slow library, and every repair after it sees both corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# Two sites either side of every cell in global placement and one in detailed placement, and M2
# kept half free in global routing. Without them most of the detailed router's conflicts were
# end-of-line spacing on M2 beside the cells' pins, and it took 17 to 20 CPU-minutes instead of 10
# to 12, several of them in stubborn-tile passes over the last few.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(FLL_CTRL_ROOT)/flow/fastroute.tcl

export HOLD_SLACK_MARGIN = 20

# cost cuts, each worth tens of CPU-seconds or more on this block: setup slack is over a
# nanosecond, so placement is not timing driven and global routing does no second repair
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 0
export SKIP_INCREMENTAL_REPAIR = 1

# the detailed router takes the access points that global routing stored, instead of a
# second pin access of about three CPU-minutes
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5

# no IR-drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
