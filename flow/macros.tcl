# each lane sits above its analog slice, lane 0 at the left, in the eighteenth of the core's width that
# the pin plan gives that slice's pins
set site 0.054
set row 0.27
set core [[ord::get_db_block] getCoreArea]
set core_left [ord::dbu_to_microns [$core xMin]]
set core_right [ord::dbu_to_microns [$core xMax]]
set core_bottom [ord::dbu_to_microns [$core yMin]]

set lanes {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq "pin_lane" && [regexp {lane\\?\[(\d+)\\?\]} [$inst getName] -> index]} {
        lappend lanes $index [$inst getName]
    }
}
if {[llength $lanes] != 36} {
    error "expected 18 pin_lane instances, found [expr {[llength $lanes] / 2}]"
}

set slot [expr {($core_right - $core_left) / 18}]
foreach {index name} $lanes {
    set master [[[ord::get_db_block] findInst $name] getMaster]
    set width [ord::dbu_to_microns [$master getWidth]]
    set x [expr {round(($core_left + $index * $slot + ($slot - $width) / 2) / $site) * $site}]
    set y [expr {round(($core_bottom + 4 * $row) / $row) * $row}]
    place_macro -macro_name $name -location [list $x $y] -orientation R0
}
