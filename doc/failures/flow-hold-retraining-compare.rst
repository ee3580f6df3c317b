flow: fast hold missed after the retraining compare was rewritten
==================================================================

The retraining request of slice_top was once written as a product, the master's change times a divisor
parameter against the trained code, so that the threshold could be lowered below 1/32. At the default of
32 the function was that of the shift compare it replaced, but synthesis gave the top 6,066 cells instead
of 5,999, and in the clean-clone CI run of c4cad87 the routed top missed hold at the fast Liberty by
5.1 ps (flow_hold_fast), where the same flow had left +3.4 ps on the shift compare. The lane, which does
not hold the compare, was unchanged.

The drift case holds at 1/32 on the present line, so the compare went back to the shift,
{master_change, 5'b0} against the trained code, and slice_top is again the one the flow met its rows on.
The logic bench reads the threshold from that compare. The fast hold slack of the top is thin either way
and stays a risk for any change of the shared logic.
