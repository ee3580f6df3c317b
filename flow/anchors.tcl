# the reset synchronisers of ck1, ck and wck and the toggles that make gear_load drive every lane without a
# register between, so they are placed in the middle of the strip, from where both ends lie within a ck1
# period. Left to the placer they drift towards one end, because the far lanes pin their nets' length
# whatever the driver's place.
source $::env(PROJECT_ROOT)/flow/lane_plan.tcl

set block [ord::get_db_block]
set site [ord::dbu_to_microns [[[lindex [$block getRows] 0] getSite] getWidth]]
set anchors {}
foreach inst [$block getInsts] {
    if {[regexp {^(reset_(ck1|core|wck)\\?\[\d\\?\]|toggle(_seen|_last)?)\$_DFF_[A-Z0-9]+_$} [$inst getName]]} {
        lappend anchors [$inst getName]
    }
}
if {[llength $anchors] != 9} {
    error "expected 9 reset synchroniser and toggle flip-flops, found [llength $anchors]"
}

# the third row above the lanes' halo
set y [expr {$lane_plan::bottom + $lane_plan::height + $::env(MACRO_ROWS_HALO_Y) + 2 * 0.27}]
set row ""
foreach candidate [$block getRows] {
    if {abs([ord::dbu_to_microns [[$candidate getBBox] yMin]] - $y) < 0.001} {
        set row $candidate
    }
}
if {$row eq ""} {
    error "no row starts at $y um"
}

lassign [ord::get_die_area] die_left die_bottom die_right die_top
set x [expr {($die_left + $die_right) / 2 - 8.0}]
foreach name [lsort $anchors] {
    place_inst -name $name -location [list [format %.3f [expr {round($x / $site) * $site}]] $y] \
        -orientation [$row getOrient] -status FIRM
    set x [expr {$x + [ord::dbu_to_microns [[[$block findInst $name] getMaster] getWidth]] + 4 * $site}]
}

# each byte's bus-inversion state above the middle of its nine slices, the inversion slice, in the second
# row above the routing channel. The encoder's running choice and last byte pull its logic there, within
# four slices of every pin of the byte, where the placer would otherwise drift it towards the strip's middle.
set y [expr {$lane_plan::bottom + $lane_plan::height + $::env(MACRO_ROWS_HALO_Y) + 0.27}]
set row ""
foreach candidate [$block getRows] {
    if {abs([ord::dbu_to_microns [[$candidate getBBox] yMin]] - $y) < 0.001} {
        set row $candidate
    }
}
if {$row eq ""} {
    error "no row starts at $y um"
}

for {set byte 0} {$byte < 2} {incr byte} {
    set state {}
    set pattern [format {^coding\\?\[%d\\?\]\.encoder\.last_(byte\\?\[\d\\?\]|invert)\$_DFF_[A-Z0-9]+_$} $byte]
    foreach inst [$block getInsts] {
        if {[regexp $pattern [$inst getName]]} {
            lappend state [$inst getName]
        }
    }
    if {[llength $state] != 9} {
        error "expected 9 bus-inversion state flip-flops in byte $byte, found [llength $state]"
    }
    set slice [lane_plan::inversion_slice $byte]
    set x [expr {$slice * $lane_plan::pitch + $lane_plan::pitch / 2 - 6.0}]
    foreach name [lsort $state] {
        place_inst -name $name -location [list [format %.3f [expr {round($x / $site) * $site}]] $y] \
            -orientation [$row getOrient] -status FIRM
        set x [expr {$x + [ord::dbu_to_microns [[[$block findInst $name] getMaster] getWidth]] + 2 * $site}]
    }
}
