slave: pd_window's divider could not be started in a known phase
================================================================

The slave bench's detector runs were first meant to hold pd_window's divide-by-8 in a chosen state
with ``.ic`` (div1 low, div2, div3 and the retiming flip-flop high), so that ck_dll would fall right
after reference edge 2 and the output flip-flops would take that decision within 1 ns of simulated time.

Solved as an operating point, the deck did not converge at ff: dynamic gmin, true gmin and source
stepping all failed, with singular-matrix warnings at the internal nodes of pd_window's dummy devices
on fb and of its output flip-flops. Started from 0 V on every node with the ``.ic`` values (``uic``),
the replica's power-up ripple put a rising edge on ref at 15 ps, which clocked the divider, and ck_dll
fell at 93 ps instead of after reference edge 2 at 728 ps. The ripple depends on the devices, so no
forced state would hold for every seed, and waiting for a ck_dll edge in an unknown phase costs up to
8 strobe periods a run.

The decision is now read from pd_window's set-reset latches (dec_u, dec_d) just before reference edge 2
falls. The output flip-flops pass them unchanged to upw and dnw at the next falling edge of ck_dll, which
the pd_window bench checks, and no state of the divider is forced.
