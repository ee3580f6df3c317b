flow: the first routed tops missed setup on the resets and hold between ck and ck1
==================================================================================

Each synchronised reset (rst_ck1_n, rst_core_n, rst_wck_n) and gear_load reaches all 18 lanes without a
register between, so from the middle of the strip each must cross 360 um within a ck1 period. The first
routed tops missed this in three ways (runs of the partitioned flow outside CI, four threads).

.. list-table::
   :header-rows: 1

   * - Run
     - Worst slack, slow Liberty
     - Cause
     - Fix
   * - first routed top
     - setup -501.9 ps, hold -81.6 ps
     - the repair strung rst_core_n's buffers one after another along the strip, 27 of them and 2 ns
       from reset_core to lane 17
     - a fanout bound of 24 in flow/constraint.sdc, under which the repair builds a tree
   * - second
     - setup -169.4 ps at lane 17's rst_ck1_n, hold -58.5 ps
     - the placer left reset_ck1 near the left end, since the far lanes fix the net's length wherever its
       driver sits, and ck1's tree reached that register 170 ps later than lane 17
     - the reset synchronisers of ck1, ck and wck and the toggles behind gear_load placed in the middle
       of the strip (flow/anchors.tcl), ck1, ck and rst_n moved to the middle of the top edge, and margins
       of 30 ps (setup) and 20 ps (hold) in the repair after the tree
   * - third
     - setup +10.3 ps, hold -34.9 ps (-9.8 ps at the fast Liberty)
     - the trees of ck and ck1 are built apart, and after routing ck1 reached toggle_seen 82 ps later
       than ck reached toggle beside it, where the repair after the tree had counted on less
     - the top repairs again on its global routes (SKIP_INCREMENTAL_REPAIR = 0), where the trees are
       routed, and detailed routing finds its own pin access

With the repair on the global routes, which added 24 buffers for slew and setup and 15 hold buffers,
the next run of ``make flow`` met every row: in the top +13.8 ps of setup slack and +17.6 ps of hold
slack at the slow Liberty and +284.7 and +4.8 ps at the fast one, in the lane +89.1, +22.6, +163.9 and
+3.4 ps, and no routing violation in either.
