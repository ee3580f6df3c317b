delay_line: interpolator reversals at the half and coarse boundaries
====================================================================

The first interpolator blended the early and late phases on whichever partition node fsel chose,
so the midpoint that ends the first half and the midpoint that starts the second half were made on
different nodes. In the interpolator testbench at ss the delay fell by 1.1 ps from code 15 to code 16
on rising edges, and adding 0.4 fF to one node moved that step by more than 5 ps. Both polarities of
fsel also had to be equal: with fselb from a 1-fin inverter the enables it drives bounced, and the
half boundary differed by about 2 ps between the two polarities of the edge.

The interpolator now makes three fixed phases (early, middle and late), and fsel steers the shared
devices of the low side between early and middle and of the high side between middle and late. The
middle phase always drives both sides, and both polarities of fsel come from 4-fin inverters. The
half-boundary steps at ss became +2.4 ps (rising) and +1.7 ps (falling).

The late phase was first taken through a pass stage and a turn stage, which copies the ladder's
gates but came out 4 ps longer than a ladder step at ss and reversed the coarse boundary by 3 ps on
falling edges. A single turning stage after the early phase is within a fine step of the ladder step
at every corner, so it is used.

With 16-fin shared devices the first legs of a half moved the delay unevenly at ff: on falling
edges the step from code 483 to 484 measured -0.002 ps in the full line with a 1 ps time step and
-0.01 ps with 0.25 ps, after a first step of 1.0 ps. With 24-fin shared devices the smallest step in
the interpolator testbench became 0.13 ps at ff, 0.21 ps at tt and 0.35 ps at ss.

The coarse boundary then depended on the late phase staying shorter than a ladder step. With 0.04 fF
on each forward output the step from code 63 to code 64 at ff measured +0.05 ps on rising edges in
the full line, so the capacitor was raised to 0.07 fF, which gives at least +0.23 ps at ff and at
most 2.8 ps at ss.
