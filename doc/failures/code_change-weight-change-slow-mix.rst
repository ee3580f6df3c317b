code_change: an edge moved past one code under the slow mixing node
===================================================================

The third interpolator settles its mixing node more slowly than the second cut's, and its delay from the
chains to out grew from 58 to about 95 ps at ss. Bench code_change at ss on that line (``signoff sim
signoff/slice.toml code_change --corner ss`` outside CI) found 4 bad edges at the coarse boundary at code
128: three rising edges and one falling edge 0.89 to 0.92 ps from the nearer run without steps, against
one code of 0.875 ps, each 90 ps after a load that lowered the weight. An update then lands while the
chains' edge is crossing the interpolator.

Each leg's select devices are driven by f directly and by fb through a 1-fin inverter, which now carried
six fins of select gates (two units on the pull-down of the outer input and two on the pull-up of the
middle phase). fb lagged f, so for some picoseconds a leg's units on both phases, or on neither, drove mix.
With a 2-fin inverter the same run found no bad edge, the largest distance of a clock edge from the nearer
code at the coarse boundary fell from 0.92 to 0.60 ps, and that at the half boundary was 0.20 ps.
