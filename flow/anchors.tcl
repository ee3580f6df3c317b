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
