# times in ps, loads in fF (ASAP7 Liberty units); the top checks every path through the lane again on
# the lane's timing model, so these budgets only steer the lane's own repair
current_design pin_lane

set ck1_period 1000

create_clock -name ck1 -period $ck1_period [get_ports ck1]
create_generated_clock -name ck -source [get_ports ck1] -divide_by 2 [get_ports ck]
create_clock -name wck -period 1000 [get_ports wck]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell [get_name [lindex [get_lib_cells */BUFx4_ASAP7_75t_*] 0]] -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# the FIFO's Gray pointers are the only crossing between wck and ck1
foreach {from to} {wck ck1  ck1 wck  wck ck  ck wck} {
    set_max_delay $ck1_period -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# analog slice
set_output_delay [expr $ck1_period / 4] -clock ck1 [get_ports tx_word*]
set_input_delay [expr $ck1_period / 4] -clock wck [get_ports rx_word*]
set_output_delay 500 -clock ck [get_ports {slave_turn* slave_fsel slave_f* slave_load}]

# the transmit word reaches the serialiser one ck1 period after the core edge that launched it
set_input_delay 300 -clock ck [get_ports {use_pattern send_marker pattern* data*}]
set_input_delay 250 -clock ck1 [get_ports gear_load]

# resets leave their synchronisers at the top
set_input_delay 250 -clock ck1 [get_ports rst_ck1_n]
set_input_delay 500 -clock ck [get_ports rst_core_n]
set_input_delay 250 -clock wck [get_ports rst_wck_n]

# training and code controls from the core, and the lane's words and state back to it. A control that
# passes straight through to a state output (sweeping to settled) keeps 900 ps of the core cycle.
set core_inputs [get_ports {master_valid scan_hit scan_goal* begin_training sweeping judged centring aligning
                            finishing slip_reset sweep_code* sweep_seen* middle_code* align_window
                            align_retry frame* split_k* split_offset* reference_valid reference_phase*}]
set_input_delay 500 -clock ck $core_inputs
set_output_delay 500 -clock ck [get_ports {word* aligned_word*}]
set_output_delay 600 -clock ck [get_ports {line_code* target* settled finished marker_seen marker_phase* fail moved
                                           k* offset* slip[*] word_delay*}]
