delay_line: delay at every code
===============================

The delay of delay_core (a forward chain of 33 stages, return chains A and B and the interpolator
between them) is measured on transistors from the 50% crossing at its input to the 50% crossing at its
output, for a rising and a falling input edge at every code measured. benches/line_sweep.py runs the
measurement. The delay_line bench in the sign-off measures 127 codes at each corner, the coarse codes on
the line and the fine codes of three segments on the interpolator alone. code_table() runs the line for
the model's code table, and `make sweep` runs codes 0 to SWEEP_TOP (all 1024 unless set). Every figure
below comes from ngspice on the xschem schematics with estimated wire loads, with no layout.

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
     - static levels on the turn_q, fsel_q and f_q ports of delay_core, each behind 1 kohm, past the
       register
   * - Output load
     - the register's tap buffer (ck_buf) and dl_load_gate with load low and rstb high, as in
       delay_line while it holds a code, and the ck_split of rx_bit with 1 fF on each of its outputs
   * - Supply and start
     - supply ramps from zero in 50 ps and the transient starts with uic
   * - Line
     - delay_core cut after stage t+1, where t is the highest turn of the run (Cut line), or in the
       bench's fine codes the interpolator alone, its inputs driven with the chains' waveforms from the
       line (Fine codes on the interpolator)
   * - Integration
     - trapezoidal rule, largest step a ninth of the corner's coarse step between 1 and 3 ps in the bench
       and the sweep (Accuracy), 2 ps for the code table
   * - Crossings
     - each input and output crossing placed on the cubic through the two samples either side of it,
       except the input crossing of a replayed fine code, which is taken from the line

Stepping the code
-----------------

The strobe toggles every 125 ps (4 GHz), or more slowly where the control changes need more time. A
run first measures the edge timing of the core at code 128, where chain A turns at stage 4 and chain B
at stage 5 with all the weight on A. It gives the forward delay of a stage, the turn and the return
delay of a stage on each chain, and the interpolator's delay. That timing places every control change
where no edge is in the part of the line that it moves:

.. list-table::
   :header-rows: 1

   * - Change
     - Ports
     - Placed
   * - Weight
     - fsel_q, f_q
     - after the last edge of the old code has crossed the output and reached both interpolator inputs,
       and before the next edge reaches either input
   * - Turn
     - turn_q of one chain, two stages on
     - after the last edge of the old code has left the lower of the two stages on both chains, before
       the next edge reaches that stage, and only after an input edge that leaves its forward input low

Each code is held for three input edges. The first is not measured, and the second and third give
the rising and the falling delay. The codes run from the lowest up, and a run enters each new segment
at its coarse code, where all the weight sits on the chain that keeps its turn. The other chain then
moves its turn two stages on with no weight on it, as in the state between the two loads of a
boundary step in the slice. The weight change and the turn move come between the same two input edges,
each at its own place in the line, so every edge sees either the old code or the new one whole.

The turn gate of a stage is a NAND of its forward input and its turn control. While the forward input
is low both turn gates of a move are held off, so the move changes no node of its chain. The forward
input of an even stage is low after a falling input edge and that of an odd stage after a rising one,
so a turn moves only after that edge, and a code before a new segment holds for a fourth edge where
the order needs it. After the other edge the turn gate at the old stage releases a pulse down the
chain. A run at tt on the line of commit da965ff with every turn moved after the other edge sent a
pulse of 12 to 18 ps down the idle chain to the interpolator at each move (codes 31 to 32 and 63 to
64), and it failed the check of the next weight change. A turn scheduled after an edge of the wrong
polarity is now refused before the run.

After the run every change is checked against the waveforms of the nodes that it moves (the forward
node and both return nodes of the stage for a turn, both interpolator inputs and the output for a
weight). Every output edge must lie near its expected delay, so a lost or extra edge fails the run.

The first edge after a change is off its settled delay. Codes 512 to 704 in steps of 32 were held for
six edges at ss on the line of commit 48da884, at the 2 ps step. The first edge after the weight
change and turn move came out 0.28 to 0.43 ps long, the second and third read up to 0.023 ps short of
the fourth and fifth, and the fourth and the sixth agreed within 0.005 ps. The last edge before the
next move is therefore not disturbed by it, and on that line the measured edges carry up to about
0.02 ps of settling. On the second cut's line the fine codes read up to 0.123 ps off at ss (Fine
codes on the interpolator).

Every run of an order toggles at the half period that the whole order needs, rounded up to 5 ps, as a
single run would. A weight change after a code high in the upper half of a segment needs the most,
since its output edge comes late after the early chain. In the bench on the line of commit da965ff the
half period came out at 130 ps at tt, 155 ps at ss and 125 ps at ff.

A code's delay moves with the period. In a bench run at ss on the line of commit 48da884 with a half
period for each run, the runs of coarse codes alone toggled at 135 ps where the others needed 165 ps.
They read the falling delay of coarse codes up to 0.54 ps shorter (code 704) than a run of the whole
order at 165 ps, and the falling step from code 255 to code 256, which fell between two runs, read
-0.30 ps where the single half period gives -0.004 ps.

Cut line
--------

The CPU of a run grows with every device in the deck, whether it switches or not. The forward chain
runs on past every turn, and beyond the later turn each return chain holds a fixed level (chain A high
at odd stages and chain B at even ones), which lets a turning stage pass its edge. A run therefore
carries only stages 0 to t+1 for the highest turn t among its codes, with the return inputs of stage
t+1 tied to those levels, and the forward chain beyond it is dropped. The codes are split into runs that
cut the estimated CPU (edges times kept stages, with the interpolator, driver and load counted as 10
stages, and eight edges for the power-up, the warm-up and the last code's delay of every new run). A
run starts with two warm-up edges at its first code.

From power-up each return chain settles from the far end of the line one return stage at a time, and
a chain that is still settling holds its turning stage shut. On all 33 stages at ss the chain reached
the interpolator about 490 ps after the start and the first rising edge was lost. A run therefore
holds its first code for further edges, which are left out, until the output of the first measured
one falls at least 120 ps after the ripple has crossed the interpolator. No run of the bench on the
line of commit da965ff needed such an edge, since a cut line ends soon after the turns of its first
code or that code has a long delay, but the full line of the cut check does.

`python3 benches/delay_line.py --cut-check CORNER` runs codes 0, 1, 31 to 33, 63 and 64 and codes 384,
385, 400, 415 and 416 once on the cut line and once on all 33 stages, at the 1 ps step. At ss on the
line of commit da965ff the cut lines held 5 and 16 stages, and the largest difference on either edge
was 0.0001 ps (code 64, falling) and 0.0015 ps (code 385, falling). The check took 354 s of CPU.

Accuracy
--------

The largest time step sets the accuracy of a step between adjacent codes. Codes 0 to 33 and 63 to 65
were run on the cut line (4 stages) at one corner at a time on the line of commit 48da884, at 1 ps and
at larger steps:

.. list-table::
   :header-rows: 1

   * - Corner, largest step
     - Largest change of a step against 1 ps
     - Largest change of a delay
     - CPU against 1 ps
   * - tt, 2 ps
     - 0.024 ps (code 11, falling)
     - 0.26 ps
     - 0.60
   * - tt, 2.4 ps
     - 0.065 ps (code 64, rising)
     - 0.38 ps
     - 0.39
   * - ss, 3 ps
     - 0.027 ps (code 14, falling)
     - 0.42 ps
     - 0.47
   * - ff, 1.6 ps
     - 0.033 ps (code 17, falling)
     - 0.12 ps
     - 0.73
   * - ff, 2 ps
     - 0.072 ps (code 32, falling)
     - 0.35 ps
     - 0.55

The bench and the sweep take their largest step from the coarse step of the timing run, divided by 9,
rounded down to 0.1 ps and held between 1 and 3 ps. On the line of commit da965ff that gives 1.9 ps at
tt, 3 ps at ss and 1.2 ps at ff. A larger step reads every delay a little long, by up to 0.4 ps, which
the range and the steps between codes of one run share.

Crossings at the input and output are placed on the cubic through the two samples either side of
them. The first cut (32 stages, one return chain) settled this and the integration method. On that line
a straight line between the two nearest samples read a crossing up to 0.06 ps off at a 2 ps spacing,
with an error that changed from edge to edge, Gear integration at 2 ps read steps at ff up to 0.34 ps
off, and the first edge after a change of the coarse part alone read the falling delay up to 0.9 ps
long at ss. Every code therefore keeps its settling edge.

Fine codes on the interpolator
------------------------------

Within a segment only the weights of the interpolator change, so the ladder carries the same edges to
both chain ends at every code of the segment. The bench therefore runs the fine codes of each swept
segment on delay_core without its ladder, with the chain ends (reta0 and retb0) driven by the waveforms
that the line run gave at the segment's lower coarse code. The rest of delay_core must meet the ladder at
those two nodes alone, or the bench fails before the run. The coarse codes, code 31 and code 1023 stay
on the line.

The waveforms are one strobe period of both chain ends, taken from the first measured input edge of
the coarse code in its line run. The period starts 0.4 of a half period before the earlier chain's
expected edge. Each chain must cross mid-rail exactly once in each direction inside it and end within 1%
of the supply of the level where it started. A B source on each chain end repeats the period, with the
time modulo the period as the argument of its pwl() function. A PWL source is not used because it would
force a time step at each of its points, whereas the B source sets no breakpoints and leaves ngspice's
own truncation error control as it is.

The line run steps onto every corner of the strobe source, and so does the replay. A sample of a chain
waveform that falls exactly on one of those corners stopped ngspice with "timestep too small", so such
samples are dropped from the period. Without the ladder the input node drives no forward stage, and its
crossing is not that of the line. Each output edge of the replay is therefore timed from its source edge
plus the delay from the source edge to the input crossing that the line run read on an edge of the same
direction.

The replay steps through codes 32s to 32s + 31 of segment s in one run, at the half period and the
largest time step of the bench's line runs. Each code is held for three edges after two warm-up edges
at code 32s, as on the line, and the weight changes are placed and checked in the same way. Every
measured edge must give exactly one output edge of its direction near its expected delay.

Code 32s is measured on both. The replay must give it within 0.1 ps of the line on either edge, since a
period taken at the wrong place moves that code by picoseconds, and the bench prints the largest
difference over the swept segments as replay_anchor_ps. The coarse code keeps the line's delays, and
codes 32s + 1 to 32s + 31 take the replay's. The sources leave out the interpolator's pull on the
chains, which is about 0.01 ps across the half boundary at ff.

The replay also reads closer to the settled delay than the line. On the line of commit 09c256a (the
second cut's interpolator), runs outside CI compared each method with a run that held every code for
five edges:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest difference from the five-edge run, all codes on the line (ps)
     - Largest difference from the five-edge run, fine codes replayed (ps)
   * - tt
     - 0.044
     - 0.028
   * - ss
     - 0.123
     - 0.041
   * - ff
     - 0.063
     - 0.034

Bench in the sign-off
---------------------

The bench measures every coarse code, code 31, code 1023 and every code of three segments, 127 codes
in all. The segments are those that hold 62.5 ps (a slave at a quarter of the strobe period), 187.5
ps (the upper end of the training range, where a slave sits one UI further) and 250 ps (the master at
lock) above code 0, chosen from the delays that the timing run predicts at the corner. Code 31 is kept
because the first coarse boundary is the only one whose turning stage is driven from outside the
ladder. Each figure is taken on the worse of the two edges.

The 34 codes on the line are split into runs as described in Cut line. A run that would start at the
lower coarse code of a swept segment starts at the coarse code below it, because a run's first code
still reads about 0.04 ps off from power-up and that code gives the replay its period. The fine codes
of the three segments are replayed on the interpolator (Fine codes on the interpolator). Every run, on
the line and on the interpolator, toggles at the half period that all 127 codes would need in one run.

The bow of segment s is the departure of the delay at codes 32s to 32s + 32 from the straight line
through its coarse codes 32s and 32s + 32, on each edge. Each edge of a segment keeps the departure
of largest magnitude with its sign, positive where the delay lies above the line. bow_ps is the
magnitude of the worst departure over the swept segments and both edges. It is printed as a magnitude
because a row with a lone maximum would pass a sag of any depth. The departures of every swept segment
are also written to delay_line.json in the bench's folder, under "bow_ps" as [rising, falling] in ps.

.. list-table:: Rows of the bench
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - fine_step
     - fine_step_ps, largest step between two adjacent codes measured, either edge
     - at most 4 ps at ss
   * - monotonic
     - reversals, codes whose delay on either edge falls below that of the code measured below them
     - 0 at every corner
   * - delay_range
     - range_ps, code 1023 above code 0, shorter edge
     - at least 250 ps at ff
   * - delay_line_bow
     - bow_ps
     - at most 0.5 ps at every corner

.. list-table:: Figures of the bow and the replay
   :header-rows: 1

   * - Figure
     - Value
   * - bow_ps
     - magnitude of the largest departure over the swept segments and both edges (ps)
   * - bow_rise_ps, bow_fall_ps
     - largest departure of each edge over the swept segments, with its sign (ps)
   * - bow_rise_code, bow_fall_code
     - code of each
   * - bow_segment, bow_code
     - segment and code of bow_ps
   * - bow_rising
     - 1 when bow_ps is on the rising edge, 0 when it is on the falling edge
   * - replay_anchor_ps
     - largest difference between the replay and the line at the lower coarse code of a swept segment,
       worse edge (ps)
   * - half_period_ps
     - half period of the input in every run (ps)

The bench fails when:

- a code from 32s to 32s + 32 of a swept segment is missing, or a code has other than two delays or a
  delay that is not finite
- no segment is swept, or a swept segment is segment 31, which has no coarse code above it
- a check of the replay fails (Fine codes on the interpolator), on the ladder's nodes, the period
  taken, the input edges, the output edges, the weight changes or the coarse code against the line
- the delays read again from a line run's waveforms differ from those of the run itself

The replay was measured outside CI with `signoff sim signoff/slice.toml delay_line --corner CORNER` on
the line of commit 09c256a, once with all 127 codes on the line and once with the fine codes replayed:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - CPU, all codes on the line (s)
     - 263.0
     - 192.1
     - 431.0
   * - CPU, fine codes replayed (s)
     - 195.4
     - 143.7
     - 259.8
   * - bow_ps, all codes on the line (ps)
     - 1.789
     - 2.802
     - 1.514
   * - bow_ps, fine codes replayed (ps)
     - 1.754
     - 2.801
     - 1.500

fine_step, monotonic and delay_range were met at every corner in both runs. At ff the replay moved
fine_step by +0.010 ps, the range by +0.0001 ps and single delays by up to 0.088 ps, mostly because the
line read each code at the second edge after its change (Fine codes on the interpolator). The bow fails
its row at every corner on that line (delay_line: the bow of the second cut's interpolator). The three
corners took 14.8 core-minutes with all codes on the line and 10.0 with the replay, against the 21 that
the CPU budget allots the bench.

A larger time step and two edges a fine code were also tried outside CI and not kept. The larger step
moved the range by 0.5 to 0.65 ps, and with two edges a fine code the first edge after a weight change
read up to 0.18 ps off.

Before the bow and the replay were added, the bench ran every code on the line. It gave the figures
below with `signoff sim signoff/slice.toml delay_line --corner CORNER --out /tmp/sweep_signoff_CORNER`
on the line of commit da965ff, at ss and then ff beside the sweep at ss and at tt beside ff, on one
machine beside other jobs (load average 5 to 6 on 8 cores).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Specification
   * - Largest step between adjacent codes, either edge (ps)
     - 0.84 (code 112, falling)
     - 1.28 (code 304, falling)
     - 0.58 (code 176, falling)
     - at most 4 at ss
   * - Smallest step (ps)
     - 0.227 (code 417, rising)
     - 0.381 (code 289, rising)
     - 0.144 (code 641, falling)
     -
   * - Reversals
     - 0
     - 0
     - 0
     - 0 at every corner
   * - Range, code 1023 above code 0, shorter edge (ps)
     - 583.3
     - 897.3
     - 388.0
     - at least 250 at ff
   * - Delay at code 0, rising and falling (ps)
     - 62.7, 62.9
     - 92.9, 92.0
     - 43.9, 44.7
     -
   * - Coarse step, smallest and largest (ps)
     - 17.90, 18.56
     - 27.72, 28.75
     - 11.67, 12.57
     -
   * - Segments measured (quarter, three quarters, lock)
     - 3, 10, 13
     - 2, 6, 9
     - 5, 15, 20
     -
   * - First measured code at 250 ps above code 0
     - 440
     - 288
     - 661
     -
   * - Runs (stages of each)
     - 4 (6, 13, 16, 33)
     - 5 (5, 9, 12, 21, 33)
     - 4 (8, 18, 23, 33)
     -
   * - Largest time step (ps)
     - 1.9
     - 3.0
     - 1.2
     -
   * - Half period of the input (ps)
     - 130
     - 155
     - 125
     -
   * - CPU (s)
     - 714
     - 589
     - 1179
     -

Every row of the specification was met at every corner. The largest step is the falling step across
the half boundary of a segment at every corner (codes 112, 304 and 176), and the smallest is the first
step of a segment (codes 417, 289 and 641).

That bench took 41.4 core-minutes for the three corners, 20.4 over its budget. The runs took:

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs: codes, stages and CPU (s)
   * - tt
     - 0 to 127 on 6 stages 147, 128 to 351 on 13 stages 195, 352 to 447 on 16 stages 191, 448 to 1023
       on 33 stages 183, timing 13
   * - ss
     - 0 to 95 on 5 stages 104, 96 to 223 on 9 stages 128, 224 to 319 on 12 stages 147, 320 to 576 on
       21 stages 65, 608 to 1023 on 33 stages 135, timing 14
   * - ff
     - 0 to 191 on 8 stages 213, 192 to 511 on 18 stages 373, 512 to 671 on 23 stages 416, 672 to 1023
       on 33 stages 191, timing 13

Most of it went to the segments at 187.5 and 250 ps, which at ff sat on lines of 18 and 23 stages and
ran at the 1.2 ps step that the corner's coarse step of 11.7 ps gives. On the line of commit 48da884,
where the coarse step at ff was 14.1 ps, the bench took 476, 413 and 722 s at tt, ss and ff (26.9
core-minutes). A 2 ps step at ff would read steps up to about 0.07 ps off (Accuracy). An input that
slows only before the first edge of a code has not been tried in the bench.

Code table
----------

code_table() gives the model its table, the delay above code 0 at all 1024 codes on each edge. It runs
at every corner of the model bench (wire_scale 1 and 2) and of lane6. The model and the training use
codes up to the master's lock code, a strobe period (250 ps) above code 0. The master sweeps the line
up to it, and a slave code is the centre that the training found, between a quarter and three quarters
of it.

Each code is held for three edges at the 2 ps step, and the second and third are measured. code_table()
measures:

- the coarse codes from 0 up to two segments past the segment that the timing run puts the lock code in
- codes 0, 1, 2, 6, 11 and 15 of each half of segment 3 (codes 96 to 127, where a slave sits at a
  quarter of the lock code), close together where each half starts and its delay bends most

The other fine codes of segment 3 take the cubic through the four nearest measured codes of their half.
Each segment takes that shape as a share of its own coarse step, on each edge. A coarse code above the
measured ones takes the mean of the last measured coarse steps of the same position, even or odd, as
the coarse steps alternate with the stage where the early chain turns. The run fails when the lock
code of the rising table lies in a segment whose upper coarse code was not measured. code_table()
returns a dict:

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - table
     - 1024 rising delays above the rising delay of code 0 (numpy array, seconds)
   * - table_fall
     - 1024 falling delays above the falling delay of code 0
   * - measured
     - {code: rising delay} of every code simulated, absolute
   * - measured_fall
     - {code: falling delay} of the same codes, absolute

code_table() was called once at ss on the line of commit 48da884, in a process of its own with the
corner files of the full sweep. It measured 21 codes (the coarse codes up to 288 and 12 codes of
segment 3) in 85 s of CPU. The lock code of the table was 229, and code 1023 lay 1102.7 ps above code 0
on the rising edge and 1106.7 ps on the falling edge, where the bench at its 3 ps step read 1104.8 and
1106.9 ps. It was not run at tt or ff.

Full sweep
----------

`make sweep` runs benches/delay_line.py with `--all CORNER --top SWEEP_TOP` for tt, ss and ff, two
corners at a time, in runs of at most 160 codes at the bench's step. Each run adds its codes to
build/sweep/delay_line_CORNER.json (the rising and falling delay of every code under "delays_s") as it
finishes, so a sweep that stops leaves what it measured. tb/measured_table.py builds the logic bench's
ss table from that record, and it needs every code from 0 up to past the master's lock code.

The sweep measures every code on the line, with no replay, and takes the bow over every segment that
it holds whole, up to the coarse code above it. --top must therefore be at least 32, which `make
line-tables` meets with codes 0 to 191 at each corner.

`make sweep-ss SWEEP_TOP=351` was run once on the line of commit da965ff, which measures codes 0 to
351 at ss (two segments past the lock code) at the 3 ps step, beside the bench at ss and ff and other
jobs. tt and ff were not swept, nor the codes above 351 at ss.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, codes 0 to 351
   * - Largest step (ps, code, edge)
     - 1.32, 272, falling
   * - Smallest step (ps, code, edge)
     - 0.357, 227, rising
   * - Codes whose delay falls below the code before
     - none
   * - Code 351 above code 0, shorter edge (ps)
     - 307.9
   * - Delay at code 0, rising and falling (ps)
     - 92.9, 92.0
   * - First code at 250 ps above code 0, rising edge
     - 286
   * - Half period of the input (ps)
     - 155
   * - Runs (stages of each), CPU
     - 6 (3, 5, 7, 9, 11, 13), 1197 s
