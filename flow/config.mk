export PLATFORM        = asap7
export DESIGN_NAME     = slice_top
export DESIGN_NICKNAME = slice

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SLICE_SDC          = $(SDC_FILE)

export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/synth_keep.tcl

# the 18 lanes are one block, hardened once by flow/pin_lane/config.mk and placed as 18 macros
export BLOCKS              = pin_lane
export MACRO_PLACEMENT_TCL = $(PROJECT_ROOT)/flow/macros.tcl
export MACRO_PLACE_HALO    = 0.6 0.54
export MACRO_ROWS_HALO_X   = 0.6
export MACRO_ROWS_HALO_Y   = 5.4
export POST_MACRO_PLACE_TCL = $(PROJECT_ROOT)/flow/anchors.tcl

# the lane's models beside the kit's Liberty at each corner
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES) $(BLOCK_SLOW_LIBS)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES) $(BLOCK_FAST_LIBS)

# a strip along the 18 analog slices on their 40 um pitch: a lane above each slice (flow/lane_plan.tcl),
# a routing channel of 5.4 um without rows above the lanes (the rows' halo), and the shared logic in the
# rows above it. A channel of 10.8 um routed 8.5 mm more wire and left as many violations after the first
# pass of detailed routing. The core starts at the lanes' bottom edge, so that no row
# lies under them, and reaches the die's sides, where lanes 0 and 17 end. The die is fixed, so that the
# pin plan can be checked without the cells.
export DIE_AREA      = 0 0 720 41.58
export CORE_AREA     = 0 2.16 719.982 41.31
export PLACE_DENSITY = 0.60
export PDN_TCL       = $(PROJECT_ROOT)/flow/pdn.tcl

# the rows hold a fifth of their area in cells, and the placer's routability passes cost four minutes of
# CPU without lowering the congestion they estimate
export GPL_ROUTABILITY_DRIVEN = 0

# the routes move the skew between the trees of ck and ck1, which are built apart, by up to 80 ps after
# the repair that follows the tree, so the top repairs again on its global routes. Its cells then change
# after their pin access, and detailed routing finds its own. The hold margin is 80 ps, because the
# encoders' words reach their lanes' ck1 flip-flops over short wires, and margins of 20 and 40 ps left
# them 14 and 10 ps short at the fast corner once routed.
export HOLD_SLACK_MARGIN       = 80
export SETUP_SLACK_MARGIN      = 30
export SKIP_INCREMENTAL_REPAIR = 0
export DETAILED_ROUTE_ARGS     = -drc_report_iter_step 5 -verbose 1

export IO_CONSTRAINTS  = $(PROJECT_ROOT)/flow/pins.tcl
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks

include $(PROJECT_ROOT)/flow/common.mk
