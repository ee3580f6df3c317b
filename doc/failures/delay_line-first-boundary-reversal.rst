delay_line: reversal at the first coarse boundary at ff
========================================================

At ff the falling-edge delay drops from code 31 to code 32 by 0.11 ps at a 1 ps step (0.09 ps at
0.5 ps), so the line is not monotonic there; tt and ss have no reversal (bench delay_line). The return
gate of stage 0 alone drives early, the interpolator's input and the late-phase stage, about four times
the load of any other return gate, and code 0 switches through its turn input while code 32 switches
through its return input.

A weaker input driver left the step at -0.17 ps (2 ps step). 0.05 fF on fwd1 raised it to +0.15 ps but
pushed the ss step at the same boundary to 4.31 ps, over the 4 ps limit, so it was not kept. A buffer
between that return gate and early has not been tried. The monotonic row stays pending
(doc/delay_line_sweep.rst, Failures).
