slave: the rising edge short at ss on the second cut
====================================================

On the final second-cut line (commit da965ff) the slave bench at ss (``python3 benches/slave.py --full
ss --part bench --workers 1`` on branch benches at a664624) locked the master for nominal and all ten
seeds at codes 279 to 291, but two seeds put the slave's rising delay above code 0 more than 6 ps short
of 62.5 ps: seed 2 at 55.42 ps and seed 8 at 54.74 ps (7.76 ps, ``slave.error_ps``). Their falling
delays were 62.76 and 63.32 ps. The nominal slave at code 71 ran 59.70 ps rising and 61.84 ps falling.
At tt the same bench gave 4.36 ps at worst.

Most of the nominal error is in the line's code table, not in the lock. A code-table run at ss on the
same line put code 285, the lock code, at 249.58 ps above code 0 and code 71 at 59.53 ps rising (61.65
ps falling), 2.87 ps short of a quarter of the lock delay. Codes 64 to 71, the lower part of segment 2,
step by 0.52 ps a code on the rising edge, against 0.87 ps on average over that segment. A slave at a
quarter code sits there, so the interpolator's shape at the start of a segment sets the slave's error
before mismatch adds to it. Over the ten seeds the rising delay averaged 59.42 ps with a standard
deviation of 2.93 ps, and the falling delay 62.59 ps and 1.73 ps.

The clean-clone CI run of 336ee07 gave the same 7.76 ps at ss, 4.36 ps at tt and 2.89 ps at ff, and
``make slave-seeds`` on the same commit put 10 of 100 seeds at ss past 6 ps, the worst 10.44 ps short on
its rising edge (doc/slave.rst, Recorded runs).

A static run of segment 2 at ss (codes 64 to 96, cut line, 3 ps step, outside the benches) shows the
shape. Against a straight line through codes 64 and 96 the rising delay sags all through the lower half
of the segment, by 2.5 ps at code 72 and 2.0 ps at the half boundary (code 80, every leg on the middle
phase), and the falling delay by 1.1 to 1.3 ps. The middle phase, the merge of the two chains, therefore
sits early of the midpoint between them, because the earlier chain starts to pull the merged node
before the later one arrives. A second attempt added 6 fF and 12 fF to the interpolator's mixing node in
the same run. It moved the rising sag at code 71 from 2.37 ps to 1.93 and 1.76 ps but the falling one
from 1.10 ps to 1.44 and 1.76 ps, so it was not adopted. A middle phase that waits for the later chain
(less pull from the earlier one in each leg's middle units) is the next step, and is not built.

Not fixed. The interpolator's steps at the start of a segment belong to the line, and the per-bit
training centres each bit on its own eye in the slice, but the specification's row is stated for the
slave itself.

The third interpolator (delay_line: the bow of the second cut's interpolator) removed most of the sag.
In the clean-clone CI run of c4cad87 the nominal slave at ss sat 0.65 ps from 62.5 ps and the worst of
its ten seeds 4.70 ps (rising), and ``make slave-seeds`` on the same commit put the rising mean at
62.34 ps, with no rising delay past 6 ps in 100 seeds.
