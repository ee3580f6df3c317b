slave: one mismatch seed of 100 at ss past 6 ps
===============================================

In the recorded run of 100 seeds at ss (``make slave-seeds-ss``), seed 56 put the slave's rising delay
above code 0 at 68.78 ps, 6.28 ps over a quarter period, against the specification's 6 ps. The master
locked normally for that seed (code 277, feedback 0.6 ps late, in the window), and the slave's falling
delay was 63.02 ps. The 10 seeds of the bench all pass at ss (worst 2.28 ps).

The error is in the slave line's own devices. Runs of the same seed's slave line at codes 64, 69 and 80
(rising delay above code 0 of 63.94, 68.78 and 79.43 ps, against 59.06, 62.42 and 71.44 ps at nominal)
put 4.9 ps of it in the two coarse stages that the edge passes and turns in, and the rest in the
interpolator. The master spreads its mismatch over about nine stages and locks its total, but a slave at
a quarter code passes only two or three stages, so its relative spread is larger. Over the 100 seeds at
ss the slave's rising delay averaged 62.30 ps with a standard deviation of 1.99 ps (falling 61.78 ps and
1.22 ps), so 6 ps is about three standard deviations.

Not fixed. The coarse stages are built of 2-fin devices and are shared by every line, so a fix means
larger devices in dl_coarse_cell (the spread falls as the square root of the fins), whose cost in power
and load was not studied here. The per-bit training centres each bit on its own eye, which takes up a
slave's static error in the slice, but the specification's row is stated for the slave itself.
