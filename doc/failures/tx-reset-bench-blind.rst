tx_reset: bench blind to a synchronous reset
============================================

The first reset bench forced only the two states of the ck1 divider with ``.ic``. A copy of the netlist
in which the ck1 divider's slave had no asynchronous clear, the fault of design review finding DR5,
still passed at tt with zero spread. The ck2 divider took a free operating point with ck2 high, which
held the ck1 divider's slave open, so its master cleared ck1 within the first picoseconds whatever state
had been forced.

The bench now forces both dividers, in all four combinations, and runs a fifth case with no ``.ic``. On
the same faulty copy ck1 then held its forced high state through reset and rose 500 ps late (one bad
case, phase spread 500 ps), while the real cells give zero bad cases at tt, ss and ff.
