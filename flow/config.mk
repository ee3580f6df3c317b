export PLATFORM        = asap7
export DESIGN_NAME     = slice_top
export DESIGN_NICKNAME = slice

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SLICE_SDC          = $(SDC_FILE)

# the 18 lanes are one block, hardened once by flow/pin_lane/config.mk and placed as 18 macros
export BLOCKS              = pin_lane
export MACRO_PLACEMENT_TCL = $(PROJECT_ROOT)/flow/macros.tcl
export MACRO_PLACE_HALO    = 0.4 0.54
export MACRO_ROWS_HALO_X   = 0.4
export MACRO_ROWS_HALO_Y   = 0.54

# the lane's models beside the kit's Liberty at each corner
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES) $(BLOCK_SLOW_LIBS)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES) $(BLOCK_FAST_LIBS)

# a strip along the 18 analog slices: a lane above each slice, the shared logic above the lanes. The die
# is fixed, so that the pin plan can be checked without the cells.
export DIE_AREA  = 0 0 392.4 42
export CORE_AREA = 2 2 390.4 40
export PLACE_DENSITY    = 0.60

export IO_CONSTRAINTS  = $(PROJECT_ROOT)/flow/pins.tcl
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks

include $(PROJECT_ROOT)/flow/common.mk
