delay_line: delay at every code
===============================

The delay of delay_core (a forward chain of 33 stages, return chains A and B and the interpolator
between them) is measured on transistors from the 50% crossing at its input to the 50% crossing at its
output, for a rising and a falling input edge at every code measured. benches/line_sweep.py runs the
measurement. The delay_line bench in the sign-off runs it on 127 codes at each corner, code_table()
runs it for the model's code table, and `make sweep` runs codes 0 to SWEEP_TOP (all 1024 unless set).
Every figure below comes from ngspice on the xschem schematics with estimated wire loads, with no
layout.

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
     - delay_core cut after stage t+1, where t is the highest turn of the run (Cut line)
   * - Integration
     - trapezoidal rule, largest step a ninth of the corner's coarse step between 1 and 3 ps in the bench
       and the sweep (Accuracy), 2 ps for the code table
   * - Crossings
     - each input and output crossing placed on the cubic through the two samples either side of it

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
the order needs it. After the other edge the turn gate at the old stage would release a pulse down the
chain. A turn that moves after an edge of the wrong polarity fails the run.

After the run every change is checked against the waveforms of the nodes that it moves (the forward
node and both return nodes of the stage for a turn, both interpolator inputs and the output for a
weight). Every output edge must lie near its expected delay, so a lost or extra edge fails the run.

The first edge after a change is off its settled delay. Codes 512 to 704 in steps of 32 were held for
six edges at ss on the line of commit 48da884, at the 2 ps step. The first edge after the weight
change and turn move came out 0.27 to 0.43 ps long, the second and third read up to 0.023 ps short of
the fourth and fifth, and the fourth and the sixth agreed within 0.005 ps. The last edge before the
next move is therefore not disturbed by it, and the measured edges carry up to about 0.02 ps of
settling.

Every run of an order toggles at the half period that the whole order needs, rounded up to 5 ps, as a
single run would. A weight change after a code high in the upper half of a segment needs the most,
since its output edge comes late after the early chain. The half period came out at TBD ps at tt, TBD
ps at ss and TBD ps at ff. A code's delay moves with the period. In a bench run at ss on the line of
commit 48da884 with a half period for each run, the runs of coarse codes alone toggled at 135 ps where
the others needed 165 ps. They read the falling delay of coarse codes up to 0.54 ps shorter (code 704)
than a run of the whole order at 165 ps, and the falling step from code 255 to code 256, which fell
between two runs, read -0.30 ps where the single half period gives -0.014 ps.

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
one falls at least 120 ps after the ripple has crossed the interpolator. Runs on the cut line need no
such edge, since their chains end at most two stages beyond the turns or their first code has a long
delay.

`python3 benches/delay_line.py --cut-check CORNER` runs codes 0, 1, 31 to 33, 63 and 64 and codes 384,
385, 400, 415 and 416 once on the cut line and once on all 33 stages, at the 1 ps step. At ss on the
line of commit 177dab9 the cut lines held 5 and 16 stages, and the largest difference on either edge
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
rounded down to 0.1 ps and held between 1 and 3 ps. That gives 2.4 ps at tt, 3 ps at ss and 1.6 ps at
ff. A larger step reads every delay a little long, by up to 0.4 ps, which the range and the steps
between codes of one run share.

Crossings at the input and output are placed on the cubic through the two samples either side of
them. The first cut (32 stages, one return chain) settled this and the integration method. On that line
a straight line between the two nearest samples read a crossing up to 0.06 ps off at a 2 ps spacing,
with an error that changed from edge to edge, Gear integration at 2 ps read steps at ff up to 0.34 ps
off, and the first edge after a change of the coarse part alone read the falling delay up to 0.9 ps
long at ss. Every code therefore keeps its settling edge.

Bench in the sign-off
---------------------

The bench measures every coarse code, code 31, code 1023 and every code of three segments, 127 codes
in all. The segments are those that hold 62.5 ps (a slave at a quarter of the strobe period), 187.5
ps (the upper end of the training range, where a slave sits one UI further) and 250 ps (the master at
lock) above code 0, chosen from the delays that the timing run predicts at the corner. Code 31 is kept
because the first coarse boundary is the only one whose turning stage is driven from outside the
ladder. Each figure is taken on the worse of the two edges. Figures come from `signoff sim
signoff/slice.toml delay_line --corner CORNER --out FOLDER`, run TBD.

TBD table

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
ss table from that record.

TBD
