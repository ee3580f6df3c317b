# the line controls and words leave the bottom edge, towards the analog slice; every other signal
# leaves the top edge, towards the core above the lanes
set slice_buses {slave_turn slave_fsel slave_f slave_load tx_word rx_word}
set clocks {ck1 ck wck rst_ck1_n rst_core_n rst_wck_n gear_load}
set bottom {}
set top {}

foreach bterm [[ord::get_db_block] getBTerms] {
    set name [$bterm getName]
    if {[$bterm getSigType] in {POWER GROUND}} {
        continue
    }
    regsub {\[.*} $name {} bus
    if {$bus in $slice_buses} {
        lappend bottom $name
    } elseif {$bus ni $clocks} {
        lappend top $name
    }
}

# the clock pins' wires are wider than a track, so clocks and resets go four M5 tracks apart by hand,
# left of the first supply stripe
lassign [ord::get_die_area] die_left die_bottom die_right die_top
set track 0
foreach name [lsort $clocks] {
    place_pin -pin_name $name -layer M5 -location [list [expr {0.300 + $track * 0.192}] $die_top] \
        -pin_size {0.024 0.096} -force_to_die_boundary
    incr track
}

set_io_pin_constraint -pin_names $bottom -region bottom:*
set_io_pin_constraint -pin_names $top -region top:2.05-*
