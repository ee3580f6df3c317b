pd_window: mismatch spread of the window edges
==============================================

With a delvtrand draw on every device of pd_window, six seeds at ff moved the window edges by 0.16 ps
rms (0.40 of the ff fine step) and 0.28 ps at most, and the window ranged from 1.16 to 2.39 codes.
Doubling every sampler device (input pair 32 fins, offset device 13, tail 24, latch 8 and 6, precharge
4) gave 0.15 ps rms (0.37 code) in the same run, so the pair and latch are not the main source. The
precharge devices, which ref turns off while the tail turns on, were not checked.

The cell was kept at the smaller size. The spread stays under one code and moves the lock point by
under 0.3 ps, and dll_ctrl also locks where no code falls inside the window. The sampler design would
need another change to bring the spread well under a code.
