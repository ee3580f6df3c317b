line_reset: bench blind with load high
======================================

The first reset bench held load high, so that the register loaded code 0 on every rising output edge
once rstb let go. A copy of the line whose latches had no reset devices still passed at tt, one period
after release with half the legs on the middle phase and two periods with all of them. The outer input
of the start state carried enough weight for full-swing output edges, which clocked code 0 into the
register, so the register's own loading did what the reset should have done.

After a reset the controller's code is already 0, so load stays low and nothing but the reset can move
the register. The bench now holds load low and starts with every leg on the middle phase. The faulty
copy then still passed at ss. Every node without an ``.ic`` started at 0 V, gb among them, so the pmos of
every pass gate was open until the load gate settled and wrote the inputs' code 0 into the register.
The ``.ic`` now also sets the load gate and its outputs closed. The faulty copy never reaches code 0 at
tt, ss or ff (four periods, every judged edge bad), while the line with its reset is at code 0 within
one period of release.
