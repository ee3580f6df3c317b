flow: a routing channel above the lanes did not clear the first pass
=====================================================================

The top was moved from a 36.72 um strip to taller ones, with a band without rows above the lanes, and each
byte's bus inversion was placed above its own inversion slice. Four runs of the top were made outside CI
on the lane of one run, with the settings on the make command line.

.. list-table:: Runs of the top outside CI (bench flow read on each run folder)
   :header-rows: 1

   * - Run
     - First-pass violations
     - Routed wire
     - Hold slack, slow and fast
     - Detailed routing CPU
   * - channel 5.4 um, hold margin 20 ps
     - 2,880
     - 129.86 mm (words 29.4)
     - -3.4 ps, -14.3 ps
     - 78.8 core-minutes on three threads
   * - channel 10.8 um, hold margin 20 ps
     - 3,087
     - 138.38 mm (words 32.6)
     - -15.6 ps, -18.7 ps
     - 76.1 core-minutes on three threads
   * - channel 5.4 um, density 0.4, cell padding 2 and 1 sites, hold margin 40 ps
     - 3,146 (16 iterations)
     - 138.49 mm
     - +8.6 ps, -10.2 ps
     - not kept
   * - channel 5.4 um, hold margin 80 ps (the set-up kept)
     - 3,976
     - 148.73 mm (words 30.2)
     - +22.6 ps, +3.4 ps (lane)
     - read from the run's logs

The user words halved, but the violations of the first pass did not fall: they lie mostly on M2 and M3
among the shared logic's cells, not in the rows above the lanes. Padding of 4 and 2 sites failed
detailed placement. The encoders' words reach the lanes' ck1 flip-flops over short wires now, and the
hold margin of the repair on global routes had to rise to 80 ps before the fast corner held once routed.

Not fixed: the flow's CPU stays above its allotment and stands in the pending list (review_DR19).
