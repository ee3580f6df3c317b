benches: CPU on the second cut over the allotments
==================================================

On the second-cut line the benches that hold a line cost more than the plan allots them. The runs
below were made on a host shared with four other simulation jobs, where the first cut's benches had
cost up to twice what an unloaded host charged, so they are upper figures.

.. list-table:: CPU measured on the second cut (schematic runs, signoff sim unless marked)
   :header-rows: 1

   * - Bench
     - Measured
     - Allotted
   * - pd_window, three corners
     - 3.0 core-minutes (final line), 2.4 to 2.7 (first functional line)
     - 2
   * - lane6
     - tt 25.5 and ss 20.8 core-minutes (final line), tt 22.3 and ss 20.0 (first functional line)
     - 36 for three corners
   * - model, both wire scales
     - tt 10.5, ss 9.8, ff 17.1 core-minutes (first functional line)
     - 18 for three corners
   * - slave, one lock at a time outside signoff
     - tt 19.9 and ss 11.3 core-minutes (final line), tt 18.4 (first functional line)
     - 32 for three corners

The cause is the line itself. Every cut line holds a second return chain and a second turn gate a
stage, the code table measures both edges (three edges a code where it measured two), the timing run
passes five stages of both chains, and the master at the lock code keeps 16 stages at tt where the
first cut kept 14. The lane deck itself cost 5.8 CPU seconds a bit at tt against 2.55 in the first
cut's CI run of f327ae5.

Not fixed. The model's block simulations, which lane6 and the model bench each redo, are the common
part, and the detector's sweep was kept at ±4 codes after a narrower one read the dead zone 0.43 code
differently (Phase detector and master DLL, Dead zone). A CI run on an unloaded host is needed before
the allotments can be judged.
