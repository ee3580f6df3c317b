# a picture of a stage's layout: run by scripts/plot_layout.py through the flow's own run target
source $::env(SCRIPTS_DIR)/load.tcl
load_design $::env(LAYOUT_ODB) $::env(LAYOUT_SDC)
gui::show "source $::env(PROJECT_ROOT)/flow/layout_view.tcl" false
