delay_line: a coarse boundary step gives an edge in flight a mixed code
=======================================================================

Stepping the slave line of rx_bit between codes 32c-1 and 32c under a running 4 GHz strobe (code-change
bench, 16 loads a run) moved sampler clock edges at every corner by about one coarse step, and at tt
and ss cut a clock pulse to 68 to 76% of its width in the run without steps. No edge was lost or
doubled, and every load crossed the boundary.

.. list-table::
   :header-rows: 1

   * - Corner, boundary
     - Step up
     - Step down
     - Narrowest pulse
   * - tt, 64
     - -20.1 ps
     - +27.4 ps
     - 92.8 ps low (121.8 ps without steps)
   * - ss, 224
     - +8.2 and -26.5 ps
     - +19.9, +34.0 and -1.8 ps
     - 82.5 ps low (120.6 ps without steps)
   * - ff, 256
     - -12.2 ps
     - +15.6 ps
     - no pulse under 80%

A boundary step moves the coarse control of one stage s and the fine code (fsel and 15 f wires) in the
same register update, just after a rising output edge. An edge reads the coarse control when it passes
stage s and the fine code when it reaches the interpolator, up to about 120 ps later. An edge that is
between the two when the register updates takes the old coarse setting with the new fine code, 31 codes
from both the old and the new code, early on a step up and late on a step down. The waveforms show it
directly. On every step up the edge inside the switching stage turned there in the time it takes
without a load (16.0 ps in stage 1 at tt, 24.9 ps in stage 6 at ss, 11.1 ps in stage 7 at ff), so the
coarse change did not reach it, and it still left the line a coarse step early. On a step down the
stage held the edge 2.7 to 8.7 ps longer than without a load, and the 31 codes came on top.

Timing each coarse control from the edge passing its own stage, as the design review proposed (R1),
keeps the stage quiet while its control moves, which removes only those extra ps. The edges above had
already passed the stage on its old setting and would still meet the new fine code, so that change was
not made and spice/delay_line.sp is unchanged. A register that removes the fault must hand the coarse
control of the stage and the fine code to the same strobe edge: the coarse control after an edge has
left stage s, and the fine code after that edge has left the interpolator and before the next one
reaches it. With up to three edges in the line at once (about 450 ps at ss) one level sampled on one
clock cannot pick that edge for every place, so the load has to travel with the edge from latch to
latch, each opened by the edge passing its own place. Each such latch clock loads a ladder node, which
moves the line's delays, so the change also needs the delay_line, model and lane benches run again. It
has not been built.
