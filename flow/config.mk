export PLATFORM        = asap7
export DESIGN_NAME     = slice_top
export DESIGN_NICKNAME = slice

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SLICE_SDC          = $(SDC_FILE)

# the kit's LVT cells: with RVT the slave code sum, the trainer's split and the DLL controller's
# decision path miss 500 MHz by up to 0.6 ns at the slow corner
export ASAP7_USE_VT = LVT

# the 18 lanes are one block, hardened once by flow/pin_lane/config.mk and placed as 18 macros
export BLOCKS              = pin_lane
export MACRO_PLACEMENT_TCL = $(PROJECT_ROOT)/flow/macros.tcl
export MACRO_PLACE_HALO    = 0.4 0.54
export MACRO_ROWS_HALO_X   = 0.4
export MACRO_ROWS_HALO_Y   = 0.54

# synthesis and repair at the slow corner, timing at slow and fast
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES) $(BLOCK_SLOW_LIBS)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES) $(BLOCK_FAST_LIBS)

# a strip along the 18 analog slices: a lane above each slice, the shared logic above the lanes. The die
# is fixed, so that the pin plan can be checked without the cells.
export DIE_AREA  = 0 0 392.4 42
export CORE_AREA = 2 2 390.4 40
export PLACE_DENSITY    = 0.60

export IO_CONSTRAINTS  = $(PROJECT_ROOT)/flow/pins.tcl
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks

export HOLD_SLACK_MARGIN = 5
export SETUP_SLACK_MARGIN = 0

# the SDC is sourced again once the tree is built, so that repair sees propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(PROJECT_ROOT)/flow/corner_report.tcl

# the floorplan's setup repair would size gates ahead of the high-fanout reset and enable nets that
# placement buffers anyway
export REMOVE_ABC_BUFFERS = 1
export SKIP_LAST_GASP     = 1

# the flow's metrics reports cost minutes each on this design, so they are skipped at every stage;
# flow/corner_report.tcl writes what benches/flow.py reads
export SKIP_REPORT_METRICS = 1
export GPL_TIMING_DRIVEN   = 0

# global routing does not repair again, so that no cell changes after its pin access and detailed
# routing can take that access instead of its own (about 35 core-minutes a pass on this design); the
# repair it skips leaves negative setup slack on the global routes
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS     = -no_pin_access -drc_report_iter_step 5 -verbose 1
