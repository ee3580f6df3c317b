delay_line: reversal at the first coarse boundary at ff
========================================================

At ff the falling-edge delay drops from code 31 to code 32 by 0.11 ps at a 1 ps step (0.09 ps at
0.5 ps), so the line is not monotonic there. tt and ss have no reversal (bench delay_line). A boundary
step is the coarse step less 31/32 of the interpolator's span from early to late. The first coarse step
is the extreme of the line on both edges. At ff it is 13.16 ps rising and 12.18 ps falling, where the
next three steps read 12.62 to 13.01 ps and 12.63 to 12.99 ps, and the falling span of a segment
(codes 0 to 31) is 12.29 ps.

Three changes in delay_core were tried:

.. list-table::
   :header-rows: 1

   * - Change
     - Falling step, code 31 to 32, ff
     - Largest step at ss
     - Kept
   * - Two ck_inv in place of ck_buf as the input driver
     - -0.17 ps (2 ps step)
     - not recorded
     - no
   * - 0.05 fF on fwd1
     - +0.15 ps
     - 4.31 ps (code 32, rising)
     - no
   * - Two inverters between the return output of stage 0 and early (2+2 and 4+4 fins)
     - -0.063 ps
     - 3.86 ps (code 224, rising)
     - no

The buffer was to give the return gate of stage 0 the load of every other return gate, about a quarter
of what it drives alone. Its first inverter had the 2+2 fins of a return input, and its second 4+4 fins,
so that each inverter drove a fanout of two into the 16 fins of gate on early. It was run in the
delay_line bench at tt, ss and ff in parallel at the 1 ps step (`signoff sim signoff/slice.toml
delay_line --corner CORNER`, one folder a corner). Reversals were 0, 0 and 1, the largest step 2.16,
3.86 and 1.14 ps, and the range 613.0, 937.5 and 408.7 ps at tt, ss and ff. The buffer adds its own
delay to every code, and the zero-code delay rose by 7.0 ps rising and 5.0 ps falling at tt, 10.3 and
8.2 ps at ss and 4.9 and 3.2 ps at ff. With other sizes (first inverter 1 to 3 p-fins and 1 or 2 n-fins,
second 3 or 4 fins each way) the falling step stayed between -0.057 and -0.085 ps, in runs of codes 0,
1, 31 to 33, 63 and 64 on a cut line at ff. The change was reverted.

The load on the return gate of stage 0 is therefore a small part of the reversal. With the buffer the
first falling coarse step still read 12.10 ps against a span of 12.16 ps. The sharper edge on early
also shortened the span on every segment, which raised each rising boundary step at an odd turning
stage at ss (codes 32, 96, 224 and 288) from 3.10 to 3.19 ps up to 3.50 to 3.86 ps.

The row is out of reach by changes to delay_core for this reason. The first boundary has to gain more
than 0.11 ps on the falling edge at ff, and the same boundary has at most 0.8 ps of room on the rising
edge at ss. The two changes measured at both corners moved both edges of the first coarse step, or the
span on both edges: 0.05 fF on fwd1 gave +0.26 ps falling at ff and +1.13 ps rising at ss. Both edges of
the first step depend on stage 0, whose forward and turn gates take their edges from the line's input
and not from a ladder stage, and that asymmetry was not isolated. A fix needs a change that acts on one
edge of the first coarse step, such as the order of the stacked devices in the turn or return gate of
dl_coarse_cell, which all 33 stages share and which would move every figure of the line. The monotonic
row stays open at -0.11 ps (delay_line: delay at every code, Failures).
