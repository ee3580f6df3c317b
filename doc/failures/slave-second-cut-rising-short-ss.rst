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

Not fixed. The interpolator's steps at the start of a segment belong to the line, and the per-bit
training centres each bit on its own eye in the slice, but the specification's row is stated for the
slave itself. The bench was not run at ff on this line, and the 100 seeds at ss (``make
slave-seeds``) were not run.
