# the line controls leave the bottom edge, the words the lowest part of the sides; clocks and resets come
# in at the top edge, apart from the rest, and the core's signals come in at the left and go out at the
# right, into the channels between lanes
set controls {slave_csel slave_fsel slave_f slave_load}
set clocks {ck1 ck wck rst_ck1_n rst_core_n rst_wck_n gear_load}
set bottom {}
set top {}
set left {}
set right {}
set low_left {}
set low_right {}

foreach bterm [[ord::get_db_block] getBTerms] {
    set name [$bterm getName]
    if {[$bterm getSigType] in {POWER GROUND}} {
        continue
    }
    regsub {\[.*} $name {} bus
    if {$bus in $controls} {
        lappend bottom $name
    } elseif {$bus in $clocks} {
        lappend top $name
    } elseif {$bus eq "rx_word"} {
        lappend low_left $name
    } elseif {$bus eq "tx_word"} {
        lappend low_right $name
    } elseif {[$bterm getIoType] eq "INPUT"} {
        lappend left $name
    } else {
        lappend right $name
    }
}

set_io_pin_constraint -pin_names $bottom -region bottom:*

# the clock pins' wires are wider than a track, so these seven go four M5 tracks apart by hand
lassign [ord::get_die_area] die_left die_bottom die_right die_top
set track 0
foreach name [lsort $top] {
    place_pin -pin_name $name -layer M5 -location [list [expr {0.300 + $track * 0.192}] $die_top] \
        -pin_size {0.024 0.096} -force_to_die_boundary
    incr track
}
set_io_pin_constraint -pin_names $low_left -region left:0-4
set_io_pin_constraint -pin_names $low_right -region right:0-4
set_io_pin_constraint -pin_names $left -region left:6-*
set_io_pin_constraint -pin_names $right -region right:6-*
