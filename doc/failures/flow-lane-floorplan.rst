flow: the lane's first floorplans did not route
===============================================

pin_lane is hardened once and placed above each of the 18 analog slices, so it must fit an eighteenth
of the top's core with room for a halo, and every one of its 270 pins must leave it. On the first top,
128 um wide, that left a lane 6 um wide. Five floorplans of that lane were run before it routed without
a violation, and the top on it did not route (below).

.. list-table:: Lane floorplans (flow/pin_lane/config.mk, four threads)
   :header-rows: 1

   * - Floorplan
     - Outcome
     - Cause
   * - 5.99 um x 49.95 um, the platform's block grid with its M4 and M5 ring
     - 93% utilisation after the floorplan, stopped
     - the lane maps to 1,543 LVT cells and 213 um2, of which the 267 flip-flops are 101 um2
   * - 5.99 um x 81.0 um, the same grid
     - 80 violations on M4 and M5 that three passes of detailed routing did not reduce, stopped
     - the ring crowded the pins at every edge
   * - the same die, the block grid without its ring
     - 20 shorts and spacing violations between bottom pins and the M5 supply stripes, stopped
     - the stripes run to the core's bottom edge, and pins were placed under them
   * - the same, with no pin under the stripes and the words moved to the sides
     - two spacing violations between adjacent M4 pins (ck1 beside rst_ck1_n, ck beside rst_core_n) that
       sixteen passes kept, stopped
     - pins one track apart on the left edge, and the clock pins' wires are wider
   * - the same, with clocks, resets and gear_load on the top edge, in a region 23 tracks wide
     - three spacing violations between the same pins, now on M5 at the top edge
     - place_pins packed the seven pins one track apart at one end of their region
   * - the same, the seven placed by hand four M5 tracks apart
     - routed with no violation after three passes
     -

The top on this lane, 81 um tall and 6 um wide, did not route. Every lane's 200 signals to the core
left its sides and had to climb 80 um through the one-micron channel between lanes or over the lane on
M7, and global routing overflowed by 104,016 tracks on M3, M5 and M7. The lane was made 19.98 um wide
and 21.06 um tall for a top that is a strip along the slices (392.4 um x 42 um), with every signal to
the core at its top edge, and that lane also routed with no violation after three passes, with positive
slack at both corners.

The lane now uses flow/pin_lane/pdn.tcl (the platform's block grid without the ring), keeps its pins
out of the stripes' spans, places clocks and resets by hand, and sends its signals to the core from its
top edge.

On the slices' 40 um pitch the lane keeps these rules in a die of 38.88 um (720 sites) by 25.38 um,
which leaves about 1.1 um between lanes for the halo. Its slice pins lie on the M5 tracks that the top's
slice pins share, its chains enter and leave at the same heights on its left and right edges, and the
right half of the strip is mirrored, so that each link to the next lane crosses only the gap. A lane
19.98 um tall, with 57% of its rows in cells, took 16.0 core-minutes in detailed routing and one 25.38 um
tall, with 45%, 12.8 (two runs of the same lane outside CI on four threads), so the taller die is used.
