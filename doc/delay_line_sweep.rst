delay_line: delay at every code
===============================

The delay of delay_core (32 ladder NAND stages, the late-phase stage and the interpolator) is measured
on transistors from the 50% crossing at its input to the 50% crossing at its output, for a rising and a
falling input edge. benches/line_sweep.py runs the measurement. The delay_line bench in the sign-off runs
it on a subset of codes at every corner, code_table() runs it for the model's code table, and `make
sweep` runs it on all 1024 codes. Every figure below comes from ngspice on the xschem schematics with
estimated wire loads, with no layout.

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
     - trapezoidal rule, largest step from the coarse step of the corner in the bench (Accuracy), 2 ps for
       the code table, 1 ps for `make sweep` and the cut check (the sweeps recorded below ran at 2 ps)
   * - Crossings
     - each input and output crossing placed on the cubic through the two samples either side of it

The strobe toggles every 125 ps (4 GHz), or more slowly where the control changes need more time. The
half period came out at 135 ps at tt, 165 ps at ss and 125 ps at ff, set by the interpolator's own delay
within a segment. A run first measures the edge timing of the core at code 128 (forward and return delay
of a stage, turn, interpolator). That timing places every control change after the last edge of the old
code has left the stage that changes, and before the first edge of the new code reaches it, as the
register does in the slice. The codes run from the lowest up, and the coarse part moves by one stage at
most from one code to the next, because stages opened together pass a false edge to the output. After
the run every change is checked against the waveforms of the stage that it moved, and every output edge
must lie near its expected delay, so a lost or extra edge fails the run.

The CPU of a run grows with every device in the deck, whether it switches or not. At coarse setting c
stage c turns the edge and holds its forward output high, so stage c+1 returns a steady high and the
stages beyond it never move. A run therefore carries only stages 0 to c+1 for the highest coarse setting
c among its codes, and the codes are split into runs that cut the estimated CPU (edges times kept
stages, with the interpolator, driver and load counted as 6 stages and eight edges for the power-up,
the warm-up and the last code's delay of every new run). Every run toggles at the half period that the
whole set of codes needs, as a single run would. A run starts with two warm-up edges at its first code.

Each code is held for three input edges and the last two are measured. The first edge after a change of
the fine code comes out early by up to 0.52 ps (rising edge, code 288 at ss), because nodes of the
interpolator that float between edges still hold the charge of the old code. The second edge is within
0.04 ps of the settled delay and the third within 0.002 ps. These figures come from runs that held codes
256 to 289 for three periods at ss and ff. The half period also moves a boundary step. With 10 ps
less settling time for a fine change, the half period fell to 125 ps at tt and 155 ps at ss, and at the
same time step the falling step into code 416 at tt read 0.16 ps smaller and the one into code 224 at
ss 0.16 ps larger, so the settling times were kept.

Accuracy
--------

The largest time step sets the accuracy of a step between adjacent codes. On codes 356 to 361 at ff, a
1 ps step agrees with 0.5 ps within 0.01 ps on every step, while a 2 ps step reads steps of +0.59,
-0.21, +0.49, -0.05 and +0.26 ps where 0.5 ps reads +0.17 to +0.27 ps. The 2 ps step also reads
delays about 0.7 ps long at 150 ps at ff. A 4 ps step gave steps wrong by up to 1.1 ps.

The error grows with the largest step as a share of the coarse step, since the edges of the line slow
down with the coarse step. Codes 0 to 33 and 63 to 65 were run on the cut line (3 stages) at one corner
at a time, at 1 ps and at larger steps, with crossings on a straight line:

.. list-table::
   :header-rows: 1

   * - Corner, largest step
     - Largest change of a step against 1 ps
     - CPU against 1 ps
   * - ff, 1.2 ps
     - 0.025 ps (code 12, falling)
     - 0.85
   * - ff, 1.5 ps
     - 0.054 ps (code 32, falling, -0.10 to -0.15 ps)
     - 0.72
   * - ff, 2 ps
     - 0.150 ps (code 32, rising)
     - 0.62
   * - ss, 1.5 ps
     - 0.013 ps
     - 0.69
   * - ss, 2 ps
     - 0.021 ps
     - 0.62

The bench therefore takes its largest step from the coarse step of the timing run, divided by 10.5,
rounded down to 0.1 ps and held between 1 and 2 ps. That gives 1.8 ps at tt, 2 ps at ss and 1.2 ps at
ff. In the whole bench at tt, 1.6, 1.7 and 1.8 ps read every step within 0.047, 0.073 and 0.085 ps of
the 1 ps run, so tt gains the least accuracy for its CPU. Gear integration at 2 ps read steps at ff up
to 0.34 ps off and is not used.

A straight line between the two samples around a crossing reads it up to 0.06 ps off when the samples
are 2 ps apart (a 1 ps run at ff, taken at every other sample), and that error changes from edge to
edge with where the samples fall. Crossings at the input and output are therefore placed on the cubic
through the two samples either side, which halves the spread of the delays at 1.5 ps.

The first edge after a change of the coarse part alone was tried as a measured edge, to hold a coarse
code whose neighbours are not measured for two edges. At ff it came within 0.05 ps of the settled
delay (codes 0 to 320), but in the bench at ss it read the falling delay of such codes up to 0.9 ps
longer than a run that held them for three edges, so every code keeps its settling edge.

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
FOLDER`, run at the three corners in parallel on one machine beside other jobs, on the cut line at the
step of the Accuracy section.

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
     - 0.069
     - 0.278
     - -0.113
     -
   * - Reversals
     - 0
     - 0
     - 1 (code 32, falling edge)
     - 0 at every corner
   * - Range, code 1023 above code 0, shorter edge (ps)
     - 614.3
     - 938.9
     - 409.2
     - at least 250 at ff
   * - Delay at code 0, rising and falling (ps)
     - 64.9, 67.4
     - 94.5, 95.2
     - 46.2, 49.2
     -
   * - Coarse step, smallest and largest (ps)
     - 18.26, 19.75
     - 28.16, 29.97
     - 12.19, 13.17
     -
   * - Segments measured (quarter, three quarters, lock)
     - 3, 9, 12
     - 2, 6, 8
     - 4, 14, 19
     -
   * - First measured code at 250 ps above code 0
     - 416
     - 274
     - 624
     -
   * - Runs (stages of each)
     - 5 (5, 11, 14, 22, 32)
     - 5 (4, 8, 10, 20, 32)
     - 4 (6, 16, 21, 32)
     -
   * - Largest time step (ps)
     - 1.8
     - 2
     - 1.2
     -
   * - CPU (s)
     - 278
     - 250
     - 382
     -
   * - CPU of the same bench at 1 ps (s)
     - 536
     - 525
     - 548
     -

The largest step is a rising boundary step at every corner: code 31 to 32 at tt and ff, and code 287 to
288 at ss, where the rising steps into codes 32, 96, 224 and 288 all read 3.08 to 3.19 ps.

The bench as it was before (1 ps step, straight-line crossings, four warm-up edges) was run at the three
corners in parallel on the same machine. Against those runs the figures moved as follows:

.. list-table::
   :header-rows: 1

   * - Change against the 1 ps run (ps)
     - tt
     - ss
     - ff
   * - Largest step
     - +0.004
     - -0.008
     - -0.004
   * - Smallest step
     - -0.082 (code 293, falling)
     - -0.002
     - -0.001
   * - Any step between adjacent codes, largest change
     - 0.085 (code 294, falling)
     - 0.039 (code 224, falling)
     - 0.052 (code 459, rising)
   * - Any boundary step (codes 32 and the segment ends), largest change
     - 0.061 (code 320, rising)
     - 0.039 (code 224, falling)
     - 0.046 (code 640, rising)
   * - Falling step from code 31 to code 32
     - -0.021
     - -0.022
     - -0.001
   * - Range
     - +0.90
     - +0.82
     - +0.28

So the bench reads every step between adjacent codes within 0.09 ps of the 1 ps run (0.05 ps at ss
and ff), every boundary step within 0.07 ps and the reversal at ff within 0.002 ps. It reads the range
up to 0.9 ps long, as a larger step reads every delay a little long, and the first code at 250 ps at ff
moved from 625 to 624. Reversals are the same at every corner.

The CPU fell to 0.52, 0.48 and 0.70 of the 1 ps run at tt, ss and ff. On this machine the CPU of nearly
the same deck varied by up to about 20% from run to run (a tt run at 1.7 ps took 356 s). The CPU budget
allots 4 core-minutes a corner, so the bench is still over it at every corner, by 38 s at tt, 10 s at ss
and 142 s at ff. What remains is mostly the three segments, 96 codes of three edges each, and at ff two
of them sit on lines of 16 and 21 stages. A larger step would misread the first boundary (1.5 ps at ff
reads it 0.05 ps lower), and every code needs its settling edge. A further cut would run a segment's
fine codes on the interpolator and late-phase stage alone, driven by the early waveform that the line
gives at the segment's coarse code. It rests on early not changing with the fine code, which has not
been checked, and it has not been built.

Against a single run on the full line at 1 ps, the cut line moved the delay of a code by at most 0.025
ps at tt (code 128, falling edge), 0.031 ps at ss (code 224, falling) and 0.040 ps at ff (code 479,
falling), and a step between adjacent codes by at most 0.028, 0.029 and 0.048 ps. The cut check holds
every edge at the same time in both runs and agrees within 0.0003 ps, so these differences are likely
the integration noise of the 1 ps step at a given edge time.

Code table
----------

code_table() gives the model its table: the rising-edge delay above code 0 at all 1024 codes. It runs
at every corner of the model bench (wire_scale 1 and 2) and of lane6. The model and the training use
codes up to the master's lock code m, a strobe period (250 ps) above code 0. The master sweeps the line
up to it, and a slave code (round(m/4) + k round(m/2) + offset) is the centre that the training found,
between a quarter and three quarters of m. The lock codes were 415, 274 and 622 at tt, ss and ff.

Each code is held for a falling edge that is not measured and a rising edge that is, at the 2 ps step.
code_table() measures:

- the coarse codes from 0 up to two segments past the segment that the timing run puts the lock code in
- codes 0, 1, 2, 6, 11 and 15 of each half of segment 3 (codes 96 to 127, where a slave sits at a
  quarter of the lock code), close together where each half starts and its delay bends most

The other fine codes of segment 3 take the cubic through the four nearest measured codes of their half.
On the full segments of the 1 ps bench runs at the three corners that cubic came within 0.09 ps of every
measured code (0.06 ps at ff). Each segment takes that shape as a share of its own coarse step. A coarse
code above the measured ones takes the mean of the last three measured coarse steps of the same
position, even or odd, as the coarse steps alternate with the position of the turning stage. The run
fails when the lock code of the finished table lies in a segment whose upper coarse code was not
measured.

code_table() was called at each corner in a process of its own, with the corner files of the full
sweep, once as it is and once as it was before (every coarse code and all of segment 3), beside at most
two other runs of this work and other jobs on the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Coarse codes measured
     - 0 to 448
     - 0 to 320
     - 0 to 672
   * - Runs (stages of each)
     - 2 (5, 16)
     - 2 (5, 12)
     - 3 (5, 12, 23)
   * - Lock code of the table
     - 415
     - 273
     - 623
   * - CPU (s)
     - 30
     - 27
     - 49
   * - CPU as it was before (s)
     - 150
     - 99
     - 101
   * - Largest difference from the table before, up to the lock code (ps)
     - 0.08
     - 0.13
     - 0.21
   * - The same, rms (ps)
     - 0.03
     - 0.04
     - 0.05
   * - Largest difference from the table before, codes above the measured coarse codes (ps)
     - 0.86
     - 0.75
     - 0.39

Both tables come from the same 2 ps step, so the differences up to the lock code are those of the
fewer fine codes, the cubic crossings and the integration noise of a run with other edge times. The
codes above the measured coarse codes are an extension, not a measurement. Against the ss sweep that the
logic bench uses (its codes 0 to 479 measured), the table differs by at most 0.64 ps (code 351) and
0.21 ps rms, where the table before differed by 0.71 ps and 0.21 ps rms. Both tables read delays long
against the 1 ps bench runs, by up to 1.13, 0.84 and 1.41 ps up to the lock code at tt, ss and ff,
because of the 2 ps step (Accuracy). That was so before and is not changed here.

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

The code table as it was built before (every coarse code and all of segment 3) was checked against
these sweeps, with the same interpolation applied to the swept rising delays. It differed from the swept
delay by at most 0.73 ps at ss (code 799) and 0.75 ps at ff (code 671), 0.25 and 0.21 ps rms, and with
segment 13 as the measured segment by 0.81 and 0.98 ps. The table as it is now was compared with the
table before and with the ss sweep of the logic bench (Code table), not with these sweeps.

Failures
--------

At ff the falling-edge delay drops from code 31 to code 32 by 0.20 ps with the 2 ps step (bench and
sweep), 0.11 ps with 1 ps and 0.09 ps with 0.5 ps, so the reversal is in the circuit and not in the
integration. The rising edge steps up by 0.98 ps there at 1 ps. The first coarse step is the extreme of
the line on both edges: 13.16 ps rising and 12.18 ps falling at ff, where the next three steps read
12.62 to 13.01 ps and 12.63 to 12.99 ps, while the falling span of a segment (code 0 to code 31) is
12.29 ps.

Three changes in delay_core were tried (delay_line: reversal at the first coarse boundary at ff). A
weaker input driver left the step at -0.17 ps (2 ps). 0.05 fF on fwd1 raised it to +0.15 ps but raised
the rising step from code 31 to 32 at ss from 3.18 ps to 4.31 ps, over the 4 ps limit. Two inverters
between the return output of stage 0 and early (2+2 and 4+4 fins) gave that return gate the load of
every other return gate. In the bench at the 1 ps step, run at tt, ss and ff in parallel, they read
reversals 0, 0 and 1 (code 32, falling, -0.063 ps), largest steps 2.16, 3.86 and 1.14 ps and ranges
613.0, 937.5 and 408.7 ps. They moved the zero-code delay by +7.0, +10.3 and +4.9 ps on the rising edge
and +5.0, +8.2 and +3.2 ps on the falling edge, and raised the rising boundary steps at ss. None of the
three was kept.

The load on the return gate of stage 0 is therefore a small part of the reversal. The capacitor and
the buffer each moved both edges of the first coarse step or of the interpolator's span, while the first
boundary has to gain more than 0.11 ps on the falling edge at ff with at most 0.8 ps of room on the
rising edge at ss. A fix needs a change that acts on one edge of the first coarse step, inside dl_coarse_cell, which
all 33 stages share. The monotonic row stays open with one reversal at ff.
