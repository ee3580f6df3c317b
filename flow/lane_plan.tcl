# the lane's size, its supply stripes and the places of its slice pins, shared by the lane's own run, the
# top's macro placement and the top's pin plan, so that each slice wire drops straight down one M5 track

namespace eval lane_plan {
    variable pitch  40.0
    variable width  38.88
    variable height 25.38
    variable bottom 2.16
    variable slices 18

    # lanes 9 to 17 are mirrored, so that their chains, which run towards the middle, enter on the right
    variable mirrored_from 9

    # M5 supply stripes of the lane, a VSS and VDD pair on each pitch, centres counted from the core's left
    # edge, and the M5 tracks of both runs
    variable stripe_core_left 0.216
    variable stripe_offset    1.5
    variable stripe_pitch     2.976
    variable stripe_width     0.12
    variable stripe_spacing   0.072
    variable track_offset     0.012
    variable track_pitch      0.048

    variable slice_buses {slave_turn 33 slave_fsel 1 slave_f 16 slave_load 1 tx_word 8 rx_word 8}

    # spans of the lane's width that a pin keeps clear of, one pair of stripes each, with a margin
    proc stripe_spans {{margin 0.15}} {
        variable width
        variable stripe_core_left
        variable stripe_offset
        variable stripe_pitch
        variable stripe_width
        variable stripe_spacing
        set spans {}
        for {set centre [expr {$stripe_core_left + $stripe_offset}]} {$centre - $stripe_width < $width} \
            {set centre [expr {$centre + $stripe_pitch}]} {
            set low [expr {$centre - $stripe_width / 2 - $margin}]
            set high [expr {$centre + $stripe_width * 1.5 + $stripe_spacing + $margin}]
            lappend spans [expr {max($low, 0.0)}] [expr {min($high, $width)}]
        }
        return $spans
    }

    # the slice pins in bus order, spread evenly over the M5 tracks that are clear of the stripes
    proc slice_pin_places {} {
        variable width
        variable track_offset
        variable track_pitch
        variable slice_buses
        set names {}
        foreach {bus bits} $slice_buses {
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend names [expr {$bits == 1 ? $bus : "$bus\[$bit\]"}]
            }
        }

        set tracks {}
        set spans [stripe_spans]
        for {set x $track_offset} {$x < $width - 0.3} {set x [expr {$x + $track_pitch}]} {
            set clear [expr {$x > 0.3}]
            foreach {low high} $spans {
                if {$x >= $low && $x <= $high} {
                    set clear 0
                }
            }
            if {$clear} {
                lappend tracks $x
            }
        }

        set count [llength $names]
        if {[llength $tracks] < $count} {
            error "only [llength $tracks] clear M5 tracks for $count slice pins"
        }
        set places {}
        for {set index 0} {$index < $count} {incr index} {
            set track [expr {int(($index + 0.5) * [llength $tracks] / $count)}]
            lappend places [lindex $names $index] [format %.3f [lindex $tracks $track]]
        }
        return $places
    }

    # each byte's eight data pins and its bus-inversion pin on nine neighbouring slices, the inversion
    # slice in the middle (slice_pkg's data_slice and inversion_slice)
    variable byte_slices    9
    variable inversion_slot 4

    proc data_slice {pin} {
        variable byte_slices
        variable inversion_slot
        set slot [expr {$pin % 8}]
        return [expr {$byte_slices * ($pin / 8) + $slot + ($slot >= $inversion_slot ? 1 : 0)}]
    }

    proc inversion_slice {byte} {
        variable byte_slices
        variable inversion_slot
        return [expr {$byte_slices * $byte + $inversion_slot}]
    }

    proc mirrored {slice} {
        variable mirrored_from
        return [expr {$slice >= $mirrored_from}]
    }

    # lower left corner of a lane in the top. R0 lanes sit on a 0.432 um grid (the sites and the M2 to M6
    # tracks), mirrored ones 0.216 um off it, so that every lane's pins fall on the top's tracks and all
    # lanes of one orientation share one pin access pattern.
    proc left {slice} {
        variable pitch
        variable width
        set shift [expr {[mirrored $slice] ? 0.216 : 0.0}]
        set ideal [expr {$slice * $pitch + ($pitch - $width) / 2 - $shift}]
        return [format %.3f [expr {round($ideal / 0.432) * 0.432 + $shift}]]
    }

    # x in the top of a lane pin at x inside the lane
    proc pin_x {slice local} {
        variable width
        set lane_left [left $slice]
        return [format %.3f [expr {[mirrored $slice] ? $lane_left + $width - $local : $lane_left + $local}]]
    }
}
