slave: a uniformly wider ladder changes the line's step and its edge balance
============================================================================

The spread study at ss (``make slave-spread`` on the second cut) put about 95% of the slave's variance
under mismatch in the first three stages of the ladder, whose turn and return gates have 1-fin pull-ups,
and about 3% in the interpolator. Subtracting the code-0 copy does not cancel those devices, because the
two copies turn at different stages and pass the edge through different inputs of the same gates.

Every device of dl_coarse_cell was made four times wider, which would halve the ladder's part of the
spread. In runs of segment 2 outside the benches (line_sweep.measure on the cut line) the coarse step
fell from 28 to 17 ps at ss, because the estimated wire load of 0.15 fF a net no longer scales with the
gates, and the segment's rising and falling spans parted by 7% (17.26 against 16.06 ps at ss, 9.06
against 8.21 ps at ff), where the line was built to keep them equal. A slave at a quarter code would then
run about 4 ps apart on its two edges, so the change was not adopted. A wider ladder must be balanced
again with its wires, and the interpolator's tuning follows the new step.
