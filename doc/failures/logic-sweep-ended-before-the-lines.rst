logic: the training sweep ended before the lines reached the master code
=========================================================================

train raises the sweep code by one a clock from 0 to the master code M and then waits FLUSH clocks for
the last verdicts. On the first cut every line followed the sweep code one code a clock. On the second
cut a slave takes three updates for each half or coarse boundary, so the lines fall two updates behind
at each of them. At ss (M = 278) the lines stood about 34 codes below M when the sweep ended, and the
codes above were never judged.

A pin whose eye nearest round(M/2) reaches into those codes lost that eye's right edge and kept the
eye one UI lower. On the logic bench with the sweep as it was, untracked_through_ui failed in three of
its five scenarios, with pins trained to codes 65 to 67 against a window of 69 to 209, though each
stayed within 2.5 ps of its centre (benches/logic.py --case untracked_through_ui on a copy of rtl/ with
the old sweep end).

The sweep now ends only once every line has settled on M, and FLUSH is counted from there. Every case
of the logic bench passes again apart from drift_after_training, whose miss comes from the line table.
