# the line controls leave the bottom edge, the words the lowest part of the sides; the core's signals
# come in at the left and go out at the right, into the channels between lanes
set controls {slave_csel slave_fsel slave_f slave_load}
set bottom {}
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
set_io_pin_constraint -pin_names $low_left -region left:0-4
set_io_pin_constraint -pin_names $low_right -region right:0-4
set_io_pin_constraint -pin_names $left -region left:6-*
set_io_pin_constraint -pin_names $right -region right:6-*
