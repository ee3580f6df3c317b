export PLATFORM        = asap7
export DESIGN_NAME     = pin_lane
export DESIGN_NICKNAME = slice_pin_lane

export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/rtl/,slice_pkg.sv pin_lane.sv gearbox_tx.sv gearbox_rx.sv rx_fifo.sv \
                            word_check.sv slave_code.sv train_pin.sv)
export SDC_FILE           = $(PROJECT_ROOT)/flow/pin_lane/constraint.sdc
export SLICE_SDC          = $(SDC_FILE)

export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# one lane above its analog slice, inside an eighteenth of the top's core width with room for the halo,
# and wide enough that every signal to the core leaves the top edge, straight towards it
export DIE_AREA      = 0 0 19.98 21.06
export CORE_AREA     = 0.216 0.27 19.764 20.79
export PLACE_DENSITY = 0.60
export PDN_TCL       = $(PROJECT_ROOT)/flow/pin_lane/pdn.tcl

# the top routes over the lanes from M6 up
export MAX_ROUTING_LAYER = M5

export IO_CONSTRAINTS  = $(PROJECT_ROOT)/flow/pin_lane/pins.tcl
# no pin under the pairs of M5 supply stripes, which run to the core's edges, 2.976 um apart
STRIPE_SPANS = 1.55-2.05 4.53-5.03 7.50-8.00 10.48-10.98 13.45-13.95 16.43-16.93 19.41-19.98
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks \
                         $(foreach span,$(STRIPE_SPANS),-exclude top:$(span) -exclude bottom:$(span))

include $(PROJECT_ROOT)/flow/common.mk
