delay_line: rising and falling coarse steps apart by stage parity
=================================================================

With forward, turn and return gates all of 1 pmos fin and 2 nmos fins in series, the chains at ss read
a rising delay 0.5 ps below the falling one when chain A turns and 1.3 to 1.6 ps below when chain B
turns. The coarse step from chain A to chain B was 0.9 ps shorter on rising edges than on falling ones,
and the step from chain B to chain A 0.9 ps longer. At ff the sign was the other way.

A rising input edge falls through the forward gate and rises through the return gate of an even stage,
and the other way round at an odd stage, so each stage adds one fall and one rise whatever the edge.
The two cancel only if both gates have the same ratio of load to drive. The forward gate drives the next
forward gate and the next turn gate, twice the load of a return gate.

The forward gate now has 2 pmos fins and 4 nmos fins. With the interpolator as built, the chains at ss
read a rising delay 0.2 to 1.0 ps above the falling one at stages 0 to 5, on either chain, and the
coarse steps of the two edges lie within 0.7 ps of each other. At ff the steps alternated by 0.4 to 0.5
ps with the parity of the stage both before and after the change, so that part does not come from the
forward gate's load. The turning pair (turn gate and turning return gate) takes its input edges with
different slopes, which is the likely source, and it was not changed.
