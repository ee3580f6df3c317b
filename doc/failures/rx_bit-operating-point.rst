rx_bit: operating point with the pad below vref
===============================================

One of the two samplers is always evaluating, because its clock is high at every instant. A testbench of
rx_bit (with rx_strobe) whose pad sat at 0 or 0.2 V at time zero did not reach an operating point
at tt and ff: gmin stepping, source stepping and the transient operating point all failed, and the
device model returned NaN on the sampler nodes during the Newton iterations. With the pad at 0.3 V or
above it converged at every corner, and at ss it converged for every pad level.

With the input device off, the drain of the pair and the output above it are connected to no rail, and
the evaluating latch is bistable, so the solver has no defined point to go to. A one-fin pmos from each
pair drain to vdd, gated by the opposite output or by the input itself, was tried and did not make the
operating point converge, so it was not kept.

The receiver testbenches therefore ramp the supplies from zero in 50 ps and start the transient with
uic, with the dividers held in reset. A deck that needs an operating point must start the pad at or
above vref.
