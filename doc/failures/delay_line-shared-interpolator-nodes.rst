delay_line: uneven legs of the shared-driver interpolator
=========================================================

The second cut first kept the first cut's interpolator and changed only its inputs. The outer input
(chain A or chain B, chosen by fsel) and the middle phase each drove a pair of 24-fin devices shared by
all 16 legs, and each leg connected mix to one pair or the other through 1-fin select devices. The
middle phase was the merge of two 1-fin inverters, one from each chain.

On static codes 0 to 65 at ss (cut line, 2 ps step) the largest step was 3.5 ps, and the falling step
from code 63 to code 64 was -0.03 ps. Every half ended with a small step (0.4 to 0.6 ps falling,
against 0.9 to 3.5 ps at the start of a half), and the merged middle phase sat at 58% (falling) and
64% (rising) of the coarse step from the early chain, so the lower half of a segment spanned 20.5 ps
and the upper half 11.5 ps. Shared devices of 36 and 48 fins made the middle of a half more even but
turned the falling boundary steps more negative (-0.28 and -0.38 ps at 36 fins, -0.64 and -0.73 ps at
48). Splitting the middle side into a half from each chain centred it, but left the steps at codes 16
and 32 at -0.12 and -0.40 ps.

A shared driver node follows mix through the legs that select it while its own phase device is off.
With one leg on a side, the whole node is discharged through that leg and must be recharged before
the leg drives mix, so the last leg of a side weighs less than the others, and more so as the shared
devices grow.

Each leg now has phase devices of its own: two units driven by x (chain A or chain B by fsel) and one
unit each from chain A and chain B for the middle phase, with the select devices at mix. No node is
shared between legs. On the same codes the steps read 0.41 to 1.30 ps at ss and 0.15 to 0.52 ps at ff,
with the half and coarse boundaries inside that spread.
