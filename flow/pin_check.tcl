# the flow's pin placement alone: slice_top's ports on the flow's floorplan, placed under flow/pins.tcl
# as the place stage places them, then written out for measure/pin_plan.py
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_verilog $::env(PIN_CHECK_PORTS)
link_design $::env(DESIGN_NAME)

initialize_floorplan -die_area $::env(DIE_AREA) -core_area $::env(CORE_AREA) -site $::env(PLACE_SITE)
source $::env(MAKE_TRACKS)

source $::env(IO_CONSTRAINTS)
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V) {*}$::env(PLACE_PINS_ARGS)
write_def $::env(PIN_CHECK_DEF)
