logic: the OpenROAD flow costs about four times its CPU allotment
=================================================================

The plan gives the logic's flow 48 core-minutes in CI. On slice_top (55,538 LVT cells, 69,160 instances
after global routing) it took 59 core-minutes up to the end of global routing, 37 of them in pin access,
and 128 in the first pass of detailed routing, which left 14,534 violations. A build of the logic with
nine pins, run only to measure the scaling, took about three CPU seconds a cell to the end of the first
routing pass too, so the cost falls in proportion to the cells and the allotment holds about 10,000 of
them.

The cause is the size of the logic: per-pin training state of about 100 flip-flops and 1,000 cells a pin,
a four-word delay buffer a pin and a PRBS checker with its own counter a pin. Lowering the hold margin to
5 ps and skipping the repair after global routing took the time before detailed routing from 73 to 59
core-minutes, and reusing global routing's pin access spares detailed routing its own (about 37
core-minutes), at a cost in slack on the global routes.

Not fixed. The flow is a make target outside CI and its six rows stand in signoff/pending. A leaner
logic (per-pin training state, the word delay buffers and the checkers, never fewer pins) is the fix that
the plan names, and on this measurement it must be reviewed together with the flow's budget.
