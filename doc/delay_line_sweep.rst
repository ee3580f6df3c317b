delay_line: delay at every code
===============================

The delay of delay_core (32 ladder NAND stages, the late-phase stage and the interpolator) is measured
on transistors from the 50% crossing at its input to the 50% crossing at its output, for a rising and a
falling input edge. benches/line_sweep.py runs the measurement. The delay_line bench in the sign-off runs
it on a subset of codes at every corner, and `make sweep` runs it on all 1024 codes. Every figure below
comes from ngspice on the xschem schematics with estimated wire loads, with no layout.

Testbench
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Testbench
   * - Input
     - ck_buf fed by a strobe source with 30 ps edges behind 100 ohm, as strong as the output stage of
       rx_strobe
   * - Controls
     - static levels on the pass, fsel_q and f_q ports of delay_core, each behind 1 kohm, past the register
   * - Output load
     - dl_load_gate with load low, as the register holds a code, and the ck_split of rx_bit with 1 fF on
       each of its outputs
   * - Supply and start
     - supply ramps from zero in 50 ps and the transient starts with uic, because the stacked nodes of the
       ladder have no defined operating point at ff
   * - Line
     - delay_core cut after stage c+1, where c is the highest coarse setting of the run, with the return
       input of stage c+1 tied high
   * - Integration
     - trapezoidal rule, 1 ps largest step (the full sweeps below ran at 2 ps)

The strobe toggles every 125 ps (4 GHz), or more slowly where the control changes need more time. The
half period came out at 135 ps at tt, 165 ps at ss and 125 ps at ff, set by the interpolator's own delay
within a segment. A run first measures the edge timing of the core at
code 128 (forward and return delay of a stage, turn, interpolator). That timing places every control
change after the last edge of the old code has left the stage that changes, and before the first edge of
the new code reaches it, as the register does in the slice. The codes run from the lowest up, and the
coarse part moves by one stage at most from one code to the next, because stages opened together pass a
false edge to the output. After the run every change is checked against the waveforms of the stage that
it moved, and every output edge must lie near its expected delay, so a lost or extra edge fails the run.

The CPU of a run grows with every device in the deck, whether it switches or not. At coarse setting c
stage c turns the edge and holds its forward output high, so stage c+1 returns a steady high and the
stages beyond it never move. A run therefore carries only stages 0 to c+1 for the highest coarse setting
c among its codes, and the codes are split into runs that cut the estimated CPU (edges times kept
stages, with the interpolator, driver and load counted as 10 stages and six edges of warm-up for every
new run). Every run toggles at the half period that the whole set of codes needs, as a single run would.

Each code is held for three input edges and the last two are measured. The first edge after a change of
the fine code comes out early by up to 0.52 ps (rising edge, code 288 at ss), because nodes of the
interpolator that float between edges still hold the charge of the old code. The second edge is within
0.04 ps of the settled delay and the third within 0.002 ps. These figures come from runs that held codes
256 to 289 for three periods at ss and ff.

Accuracy
--------

The largest time step sets the accuracy of a step between adjacent codes. On codes 356 to 361 at ff, a
1 ps step agrees with 0.5 ps within 0.01 ps on every step, while a 2 ps step reads steps of +0.59,
-0.21, +0.49, -0.05 and +0.26 ps where 0.5 ps reads +0.17 to +0.27 ps. In the full sweep at ff with
2 ps, the step into one fine code spreads by 0.08 ps rms across the 32 segments, although every segment
has the same interpolator. The 2 ps step also reads delays about 0.7 ps long at 150 ps. A 4 ps step gave
steps wrong by up to 1.1 ps. The bench therefore runs at 1 ps, at about 1.4 times the CPU of 2 ps.

The cut line gives the delays of the full line. `python3 benches/delay_line.py --cut-check CORNER` runs
codes 0, 1, 31 to 33, 63 and 64 on 4 stages and codes 384, 385, 400, 415 and 416 on 15 stages, once on
the cut line and once on all 32 stages, at the 1 ps step. The largest difference on either edge was
0.0003 ps at ff (code 416, rising edge) and 0.0001 ps at ss.

Bench in the sign-off
---------------------

The bench measures every coarse code, code 31, code 1023 and every code of three segments. The segments
are those that hold 62.5 ps (a slave at a quarter of the strobe period), 187.5 ps (the upper end of the
training range, where a slave sits one UI further) and 250 ps (the master at lock) above code 0, chosen
from the delays that the timing run predicts at the corner. Code 31 is kept because the first coarse
boundary is the only one whose turning stage is driven from outside the ladder, and it is the one that
reverses at ff. Figures come from `signoff sim signoff/slice.toml delay_line --corner CORNER --out
build/signoff/dl_CORNER`, run at the three corners in parallel on the cut line at the 1 ps step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Specification
   * - Largest step between adjacent codes, either edge (ps)
     - 2.02
     - 3.19
     - 0.98
     - at most 4 at ss
   * - Smallest step (ps)
     - 0.151
     - 0.279
     - -0.112
     -
   * - Reversals
     - 0
     - 0
     - 1 (code 32, falling edge)
     - 0 at every corner
   * - Range, code 1023 above code 0, shorter edge (ps)
     - 613.4
     - 938.1
     - 408.9
     - at least 250 at ff
   * - Delay at code 0, rising and falling (ps)
     - 64.8, 67.3
     - 94.4, 95.0
     - 46.2, 49.2
     -
   * - Coarse step, smallest and largest (ps)
     - 18.26, 19.72
     - 28.16, 29.92
     - 12.18, 13.16
     -
   * - Segments measured (quarter, three quarters, lock)
     - 3, 9, 12
     - 2, 6, 8
     - 4, 14, 19
     -
   * - First measured code at 250 ps above code 0
     - 416
     - 274
     - 625
     -
   * - Runs (stages of each)
     - 5 (5, 11, 14, 22, 32)
     - 5 (4, 8, 10, 20, 32)
     - 4 (6, 16, 21, 32)
     -
   * - CPU (s)
     - 478
     - 514
     - 563
     -

The largest step is the first coarse boundary on the rising edge (code 31 to 32) at every corner. On
the full line in a single run the bench took 958, 1071 and 938 s of CPU at tt, ss and ff, so the cut
line halves it. At 8 to 9.5 minutes a corner it is still about twice the 4 core-minutes that the CPU
budget allots. Most of what remains is fixed: the interpolator, late-phase stage, driver and load hold
about as many devices as 10 stages, and every code must still be held for three edges at the 1 ps step.

Against the full-line run, the delay of a code moved by at most 0.025 ps at tt (code 128, falling
edge), 0.031 ps at ss (code 224, falling) and 0.040 ps at ff (code 479, falling), and a step between
adjacent codes by at most 0.028, 0.029 and 0.048 ps. Every figure of the table above is unchanged
except the largest step at ss, which rose from 3.18 to 3.19 ps. The cut check holds every edge at the
same time in both runs and agrees within 0.0003 ps. In the bench the edges of a code fall at other
times than in the single run, so these differences are likely the integration noise of the 1 ps step
at a given edge time. That has not been checked by a run at a smaller step.

Full sweep
----------

`make sweep` runs benches/delay_line.py with `--all CORNER` for tt, ss and ff, two corners at a time, in
runs of at most 160 codes. Each run adds its codes to build/sweep/delay_line_CORNER.json (rising and falling
delay of every code) as it finishes, so a sweep that stops leaves what it measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Codes measured
     - 160 (0 to 159)
     - 1024
     - 1024
   * - Largest step (ps, code, edge)
     - 2.03, 32, rising
     - 3.23, 800, rising
     - 1.16, 672, rising
   * - Smallest step (ps, code, edge)
     - 0.163, 69, falling
     - 0.235, 774, falling
     - -0.209, 358, rising
   * - Codes whose delay falls below the code before
     - none
     - none
     - 32 (falling), 358, 360, 374, 677, 693, 711, 741 (rising), 901 (falling)
   * - Range, shorter edge (ps)
     - 94.43 (code 159)
     - 938.97
     - 410.75
   * - Delay at code 0, rising and falling (ps)
     - 64.96, 67.52
     - 94.51, 95.17
     - 46.23, 49.46

The sweeps ran at the 2 ps step, before the bench moved to 1 ps. Codes 0 to 799 ran in one `make sweep`
process a corner (63 minutes wall at ss and 56 at ff, beside other jobs) and codes 800 to 1023 in a
second process with the same code, so that both corners finished in the time available. The tt sweep
started when ss was done. Its first run of 160 codes finished in 11 minutes, and the second was stopped
to free its core for the bench at 1 ps, so codes 160 to 1023 at tt have not been swept.

At ff the rising-edge reversals inside segments are 0.06 ps or less except at codes 358 and 360. Codes
356 to 361 were run again at 1 ps and 0.5 ps, and every step there is positive (0.17 to 0.27 ps), so the
reversals at 358 and 360 come from the 2 ps step. The others were not run again. Code 32 reverses at
every step size (Failures).

The code table that code_table() builds from the coarse codes and segment 3 was checked against these
sweeps, with the same interpolation applied to the swept rising delays. It differs from the swept delay
by at most 0.73 ps at ss (code 799) and 0.75 ps at ff (code 671), 0.25 and 0.21 ps rms. Segment 13 as
the measured segment gives 0.81 and 0.98 ps. code_table() keeps the 2 ps step, because a model needs
its delays to a few tenths of a ps, and it runs several times in each sign-off. It runs on the cut line
in three runs (codes 0 to 127 on 4 stages, 128 to 480 on 17 and 512 to 992 on 32). code_table() was
called alone at tt with the corner files of the full sweep, once as it is and once as the single run on
the full line that it replaced, side by side on the same machine. It took 135 s of CPU against 220 s,
and no measured code moved by more than 0.042 ps (code 480). That is still over the 90 s that its callers were
planned for.

Failures
--------

At ff the falling-edge delay drops from code 31 to code 32 by 0.20 ps with the 2 ps step (bench and
sweep), 0.11 ps with 1 ps and 0.09 ps with 0.5 ps, so the reversal is in the circuit and not in the
integration. The rising edge steps up by 1.13 ps there. Every other coarse boundary of codes 0 to 159 at
ff steps up by at least 0.34 ps on both edges. The boundary steps alternate with the parity of the
turning stage (ff, rising and falling: 1.13 and -0.20 at code 32, 0.42 and 0.82 at 64, 0.87 and 0.34 at
96, 0.40 and 0.82 at 128), and the first boundary is the extreme of that pattern.

The input driver is not the cause. With a weaker driver (two ck_inv in place of ck_buf) the step is
-0.17 ps at 2 ps. What sets the first boundary apart is the return gate of stage 0, which alone drives
early, the interpolator's input and the late-phase stage, about four times the load of any other
return gate. Code 0 switches early through the turn input of that gate and code 32 through its return
input, and the two inputs of a NAND stack differ most under a heavy load.

A capacitor of 0.05 fF on fwd1 was tried. It raised the falling step at ff to +0.15 ps (1 ps step), but
it also raised the rising step from code 31 to 32 at ss from 3.18 ps to 4.31 ps, over the 4 ps limit, so
it was not kept. A buffer between that return gate and early would give it the load of the others, and
it adds its delay to code 0. It has not been tried, so the monotonic row stays open with one reversal at
ff.
