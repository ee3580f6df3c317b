logic: three paths missed 500 MHz at the slow corner
=====================================================

The first runs of the kit's OpenROAD flow put slice_top on the RVT cells. After the clock tree and its
repair, at the slow Liberty with the 5% derate, the core clock missed by up to 0.64 ns on three paths:
the slave code sum in code_dec (master through the tracked multiples, plus the offset, clamped, compared
and decoded into the line controls), the trainer's split of a centre into k and offset (an 18-way mux, an
adder, three comparisons, a mux and a subtraction), and dll_ctrl's path from upw and dnw through the
filter and the step to the code. Each was written to settle in one core or detector cycle, and none had
been timed before.

Two registers were added on values that move rarely: code_dec registers the tracked multiples of the
master code, and train registers the split, which a pin takes one clock after its turn in FINISH. The
flow maps onto the kit's LVT cells. With these, the worst setup slack after the tree and its repair was
+0.4 ps at the slow corner. On the global routes, where the flow skips its repair, a PRBS checker's error
counter (from the PRBS select through the prediction, the miss count and the saturating add) and
dll_ctrl's decision path still miss by 115.9 and 26.2 ps. Each needs a register of its own, which is not
built (Logic of the slice, Layout).
