# pin plan: the 18 analog slices lie below the logic in order, slice 0 at the left, so each slice's
# line controls and words leave the bottom edge straight below the same pins of its lane
source $::env(PROJECT_ROOT)/flow/lane_plan.tcl

lassign [ord::get_die_area] die_left die_bottom die_right die_top

for {set slice 0} {$slice < $lane_plan::slices} {incr slice} {
    set lane $slice
    foreach {name x} [lane_plan::slice_pin_places] {
        regexp {^([a-z_]+)(?:\[(\d+)\])?$} $name -> bus bit
        set width [dict get $lane_plan::slice_buses $bus]
        set bit [expr {$slice * $width + ($bit eq "" ? 0 : $bit)}]
        place_pin -pin_name "$bus\[$bit\]" -layer M5 -location [list [lane_plan::pin_x $lane $x] $die_bottom] \
            -pin_size {0.024 0.096} -force_to_die_boundary
    }
}

# each data pin's user words above its own slice's lane
for {set pin 0} {$pin < 16} {incr pin} {
    set names {}
    for {set bit [expr {16 * $pin}]} {$bit < 16 * $pin + 16} {incr bit} {
        lappend names "tx_data\[$bit\]" "rx_data\[$bit\]"
    }
    set left [expr {$die_left + [lane_plan::data_slice $pin] * $lane_plan::pitch}]
    set_io_pin_constraint -pin_names $names -region [format "top:%.3f-%.3f" [expr {$left + 1}] \
        [expr {$left + $lane_plan::pitch - 1}]]
}

# registers, status, the core's clocks and the reset above the shared logic in the middle, so that the
# trees of ck1 and ck and the reset's synchronisers start where their far ends are closest. The clocks and
# the reset go four M5 tracks apart by hand, because their wires are wider than a track.
set middle [expr {($die_left + $die_right) / 2}]
set track [expr {int(($middle - 0.012) / 0.048)}]
foreach name {ck1 ck rst_n} {
    place_pin -pin_name $name -layer M5 -location [list [expr {0.012 + $track * 0.048}] $die_top] \
        -pin_size {0.024 0.096} -force_to_die_boundary
    incr track 4
}
set_io_pin_constraint -pin_names {rx_valid reg_* locked lock_failed train_done retrain_request} \
    -region [format "top:%.3f-%.3f" [expr {$middle - 60}] [expr {$middle + 60}]]

# master DLL and the strobe's clocks at the left, beside the strobe receiver and dll_master, above the
# lanes
set above [expr {$lane_plan::bottom + $lane_plan::height + 1.0}]
set track [expr {int(($die_top - 1.0 - 0.012) / 0.048)}]
foreach name {ck_dll wck} {
    place_pin -pin_name $name -layer M4 -location [list $die_left [expr {0.012 + $track * 0.048}]] \
        -pin_size {0.096 0.024} -force_to_die_boundary
    incr track -4
}
set_io_pin_constraint -pin_names {master_* upw dnw} -region [format "left:%.3f-%.3f" $above \
    [expr {0.012 + $track * 0.048}]]
