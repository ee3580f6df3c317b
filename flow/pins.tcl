# pin plan: the 18 analog slices lie below the logic in order, slice 0 at the left, so each slice's
# line controls and words leave the bottom edge inside its own eighteenth of the die's width

set slices 18
set slice_buses {slave_turn 33 slave_f 16 slave_fsel 1 slave_load 1 tx_word 8 rx_word 8}

lassign [ord::get_die_area] die_left die_bottom die_right die_top
set span [expr {($die_right - $die_left) / $slices}]

for {set slice 0} {$slice < $slices} {incr slice} {
    set names {}
    foreach {bus width} $slice_buses {
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend names "$bus\[[expr {$slice * $width + $bit}]\]"
        }
    }
    set left [expr {$die_left + $slice * $span}]
    set_io_pin_constraint -pin_names $names -region [format "bottom:%.3f-%.3f" $left [expr {$left + $span}]]
}

# user data, registers and status towards the core above
set_io_pin_constraint -pin_names {tx_data* rx_data* rx_valid reg_* locked lock_failed train_done retrain_request} \
    -region top:*

# master DLL, clocks and reset at the left, beside the strobe receiver and dll_master
set_io_pin_constraint -pin_names {master_* upw dnw ck1 ck ck_dll wck rst_n} -region left:*
