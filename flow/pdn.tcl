# the platform's grid for a top with macros, without its ring, so that the lanes reach the die's left and
# right edges. M6 stripes cross every lane and meet its M5 supply pins.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {top} -voltage_domains {CORE}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M2} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M5} -width {0.12} -spacing {0.072} -pitch {10.8} -offset {5.4}
add_pdn_stripe -grid {top} -layer {M6} -width {0.288} -spacing {0.096} -pitch {4.32} -offset {1.504}

add_pdn_connect -grid {top} -layers {M1 M2}
add_pdn_connect -grid {top} -layers {M2 M5}
add_pdn_connect -grid {top} -layers {M5 M6}

# the lanes' grid keeps a halo of two rows above and below them only, and two M5 stripes run down the gaps
# beside lanes 5 and 15. With a halo at the lanes' sides, or the stripes farther apart, the kit's power
# check takes every row above the lanes for unconnected (PSM-0069), though each rail has its vias. The
# routing channel above the lanes has no rows, and the top's stripes cross it.
set halo 0.54
define_pdn_grid -macro -cells {pin_lane} -halo "0 $halo 0 $halo" -voltage_domains {CORE} -name {lanes}
add_pdn_connect -grid {lanes} -layers {M5 M6}
