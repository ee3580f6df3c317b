flow: the lane's first floorplans did not route
===============================================

pin_lane is hardened once and placed above each of the 18 analog slices, so it must fit an eighteenth
of the top's core (6.9 um) with room for a halo, and every one of its 270 pins must leave a 6 um wide
block. Four floorplans were run before the lane routed without a violation.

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
   * - the same, with clocks, resets and gear_load on the top edge, three tracks apart
     - (run below)
     -

The lane now uses flow/pin_lane/pdn.tcl (the platform's block grid without the ring), keeps its pins
out of the stripes' spans, and brings clocks and resets in at the top edge.
