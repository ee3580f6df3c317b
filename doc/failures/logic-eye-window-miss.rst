logic: one pin found no eye centre inside the window at doubled wires
=====================================================================

The single training sweep first kept the first eye whose centre lay between round(M/4) and
round(M/4) + round(M/2), on the reasoning that a sweep of one period holds two UIs, so exactly one eye
centre falls inside a window one UI wide. In the CI run of commit 252fc93 the model bench at tt with
doubled wires (master code 292, window 73 to 218) failed pin 1. Its two eyes ran from code 5 to 136 and
from 154 to 283, so their centres sat at 71 and 219, 148 codes apart against a window of 146: on a line
whose steps are not uniform, a UI in codes differs from round(M/2), and both centres fell just outside.

Each pin now keeps the eye whose centre lies nearest round(M/2), the middle of the window, so one of
the two eyes is always kept. The same scenario then trained every pin, pin 1 at code 72 and 0.98 ps from
its centre, and the worst pin was 3.43 ps from its centre (tb/run_scenario.py on the bench's own
scenario, RTL after the change).
