Code change under a running strobe
==================================

The slave delay line of rx_bit takes its controls through a register of 50 latches (dl_latch, and
dl_latch_set for turn0 and turn1) that dl_load_gate opens on a high phase of the line's own output,
once load has been high during the low phase before it. The controls therefore reach the ladder and the
interpolator just after a rising output edge, whatever the phase of the load request. A step across a
coarse boundary (code 32s+31 to 32s+32) or a half boundary (32s+15 to 32s+16) takes two loads, so that
no load moves a weight wire together with a turn or fsel. The first load sets the state between the two
codes (line_code.between) and the second sets the new code. A step down takes the same two loads in
reverse order. The bench code_change steps a running slave line across one coarse and one half boundary
in use and checks every sampler clock edge against runs without steps. Every figure below comes from
ngspice on the xschem schematics with estimated wire loads, with no layout.

Loads
-----

.. list-table:: The two loads of a step
   :header-rows: 1

   * - Load
     - Coarse boundary
     - Half boundary
   * - Up, first
     - f0 off, so all weight sits on the chain that turns at stage s+1
     - f15 on, so all 16 legs sit on the middle phase
   * - Up, second
     - the chain without weight turns at stage s+2 instead of s
     - fsel moves the outer input to the late chain
   * - Down, first
     - the chain without weight turns at stage s again
     - fsel moves the outer input back to the early chain
   * - Down, second
     - f0 on
     - f15 off

The logic issues at most one load an update of its 500 MHz core clock, and it loads no weight wire
within two updates of a turn or fsel load. The line therefore rests in each state for at least one
update (eight strobe periods) before the next load. Load j of n is requested (3j mod n)/n of a strobe
period after a rising strobe edge at the source. The coarse boundary takes 16 loads (four round trips)
on all 16 phases, which puts each kind of load on four phases a quarter period apart. The half boundary takes 8 loads on every second phase, each kind on two phases
half a period apart. The controls move with the request, load stays high for 1 3/16 periods, which
always holds a whole rising edge of the output, and the controls hold for one period after load falls,
as the register needs.

Simulating the idle updates between loads would take about 40 ns for the coarse boundary alone. The
bench instead runs all loads of a boundary in one deck, one for the coarse boundary and one for the
half boundary. The deck starts in the state before the first load, the line settles from its initial
state within two periods, and the first load is requested at its phase after the third rising strobe
edge. Each later load is requested at the first moment of its own phase that lies at least 1047 ps
after the request before it. That span is the load pulse, the hold and two periods, which is what a
deck of one load gave its load before the deck ended. In the runs of one load each on the line of
commit 09c256a, every sampler clock edge was back within 0.01 ps of its final time no later than
2.9 periods after the request, so each load still finds the line at rest. The deck ends 1047 ps after
its last request. A load counts when every latch that it moves crosses mid-rail once, in its own
direction, before the next load is requested, or before the deck ends for the last load.
code_change.loads counts the loads of the coarse boundary and code_change.half_loads those of the half
boundary.

The combined decks were compared with decks of one load each on the line of commit 09c256a, with
``signoff sim signoff/slice.toml code_change --corner CORNER`` at tt, ss and ff outside CI. The
combined decks found no bad edge at any corner, with 16 of 16 loads landed at the coarse boundary and
8 of 8 at the half, and no figure in picoseconds moved by more than 0.0013 ps.

Testbench
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Testbench
   * - Strobe
     - rx_strobe driven by a differential pulse source of 0.35 vdd swing with 40 ps edges behind 43 ohm on
       each pad, 4 GHz, first edge at 100 ps
   * - Slave line
     - delay_line of spice/delay_line.sp with its register, the ladder cut one stage above the highest
       turn of the boundary (line_sweep.short_core)
   * - Register
     - the latches whose controls move at the boundary are complete. Every other latch holds its level
       through the whole run, so it keeps only its two pass devices on open and openb, with its output
       tied to its input
   * - Clocks and loads
     - ck_split, both ck_buf and both samplers of rx_bit. The six shift-register flip-flops, the
       retiming flip-flop and both dividers are replaced by the capacitance of their clock pins, 2.0 fF
       on ck_rise and 2.1 fF on ck_fall, which moves each clock edge as they do within 0.12 fF (0.3 ps
       at most) at every corner. The word registers are left out
   * - Sampler inputs
     - pad 50 mV above vref behind 43 ohm, vref behind 200 ohm and 200 fF
   * - Controls and load
     - one source a line behind 1 kohm with 20 ps edges, as from a core flip-flop
   * - Start
     - supply at its level from the start, transient with uic, every complete latch of the register and
       the load gate's keeper set by .ic to the first state with load low. rstb stays high, because a
       reset would clear the register to code 0
   * - Integration
     - trapezoidal rule, 2 ps largest step

Edge check
----------

Runs without steps hold the old code and the new code for two periods each after two periods of
settling, because once settled they repeat every period within 0.0003 ps. For each sampler clock
(ck_rise and ck_fall) they give the time of one rising and one falling crossing and the mean high and
low widths. measure/clock_edges.py then reads each stepped run from its
third rising strobe edge to half a period before its end.

.. list-table::
   :header-rows: 1

   * - Finding
     - Rule
   * - lost
     - no crossing of a direction within a quarter period of where either run without steps puts it
   * - doubled
     - a second crossing of either direction in that window, or a crossing in no window
   * - moved
     - the crossing lies more than one code from both runs without steps
   * - narrow
     - a pulse narrower than 80% of the narrower width of its level in the runs without steps
   * - swing
     - a high pulse below 90% of the supply, or a low pulse above 10%
   * - runt
     - a pulse that reaches its rail and then swings back past 25% of the supply without crossing mid-rail
   * - between
     - an edge of the state between the two codes more than one code from the run without steps at the
       upper code

The state between two codes has the delay of the upper code, because all the weight sits where the
upper code has it, on the chain that keeps its turn at a coarse boundary and on the middle phase at a
half boundary. A third run without steps holds that state and is compared with the upper code. One code
is the mean coarse step of the corner's timing run over 32. code_change.bad_edges is the number of
findings at both boundaries, and each kind is also printed (code_change.moved_edges and so on), with
the largest distance of a moved edge (code_change.largest_move_ps). The largest distance of any clock
edge from the nearer code is printed for each boundary (code_change.coarse_largest_distance_ps and
half_largest_distance_ps), and that of the state between two codes from the upper code as
coarse_between_offset_ps and half_between_offset_ps. Each finding is put to the load
whose update came last before it, and the findings after weight, turn and fsel loads are printed as
code_change.bad_edges_after_weight, bad_edges_after_turn and bad_edges_after_fsel. A finding before
the update of the first load in its deck is put to no load, as is a finding of the state between two
codes.

Boundary choice
---------------

The bench first holds code 128 on a line of seven stages behind rx_strobe, times its stages as the delay
line sweep does, and loads one fine code up and back down to time the register from a rising output
edge to a latch output. From those figures it finds the lock code (250 ps above code 0) and takes every
coarse and half boundary from 16 up to it as in use, because training sweeps a slave from code 0 to the
master code. The turn and fsel loads of a step land while the line has the delay of the upper code, so
the bench places the edges that follow the register's clock edge at that moment. The coarse boundary
chosen is the one with an edge deepest between its arrival at the stage whose turn moves and its return
through that stage on the chain with weight. The half boundary chosen is the one with an edge deepest
between the early chain's output and the line's output. Where no boundary holds an edge in that span,
the nearest one is taken, and the figures are then negative.

Results in the sign-off
-----------------------

On the third interpolator, in the clean-clone CI run of e2386a7 with the loads of a boundary in one
deck, the bench found no bad edge at any corner and every load landed. The largest distance of a clock
edge from the nearer code was 0.19, 0.60 and 0.28 ps at the coarse boundary (codes 384, 128 and 128 at
tt, ss and ff) and 0.21, 0.20 and 0.20 ps at the half boundary, against one code of 0.57, 0.88 and
0.38 ps. The bench took 295, 255 and 265 s of CPU, its largest single run 161 s. The coarse boundary at
ss leaves the least margin, after the leg's select inverter was widened (code_change: an edge moved past
one code under the slow mixing node, in the failure notes). The table below is the second cut's.

The figures come from `signoff sim signoff/slice.toml code_change --corner CORNER --out FOLDER` on the
final second cut of the line (line commit da965ff), merged into branch codechange at commit c7f1f13
with the bench of commit b9ae313, two runs at a time on a shared machine. That bench ran each load
in a deck of its own and held the runs without steps for three periods, so its CPU row was measured
before the runs were combined.

.. list-table:: code_change (signoff run, transistors)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - Lock code, coarse and half boundaries in use
     - 443, 13 and 14
     - 290, 9 and 9
     - 660, 20 and 21
     -
   * - Register, output edge to latch output, control rising and falling (ps)
     - 53.2, 51.3
     - 78.4, 72.0
     - 38.2, 38.0
     -
   * - One code (ps)
     - 0.57
     - 0.88
     - 0.38
     -
   * - Coarse boundary, edge in its span at the update and left to go (ps)
     - 64, 19.4 and 20.2
     - 192, 30.5 and 29.7
     - 256, 14.7 and 11.7
     -
   * - Half boundary, edge in its span at the update and left to go (ps)
     - 48, -21.3 and 72.3
     - 16, 27.5 and 44.4
     - 48, -50.8 and 87.8
     -
   * - Loads that landed, coarse and half boundary
     - 16 of 16, 8 of 8
     - 16 of 16, 8 of 8
     - 16 of 16, 8 of 8
     - at least 16 at the coarse boundary (met)
   * - Findings of every kind, both boundaries
     - 0
     - 0
     - 0
     - at most 0 (met)
   * - Largest distance of a clock edge from the nearer code, coarse and half boundary (ps)
     - 0.18, 0.35
     - 0.25, 0.64
     - 0.27, 0.21
     -
   * - State between two codes, largest distance from the upper code, coarse and half (ps)
     - 0.13, 0.33
     - 0.24, 0.53
     - 0.09, 0.14
     -
   * - CPU (s)
     - 734
     - 763
     - 878
     - 1,200 for the three corners (missed)

No edge was lost, doubled, moved, cut short or short of full swing, and every load landed. The half
boundary leaves the least margin, 0.64 ps at ss against a code of 0.88 ps. Its state between codes 15
and 16 differs from code 16 only in fsel, which chooses the chain that drives the outer units of the
legs, and no leg has weight on those units there, yet it sits 0.53 ps past code 16.

On the first functional second cut (line commit 48da884) the bench found 44, 31 and 40 bad edges
at tt, ss and ff, each an edge moved just past one code around the update. A load that changed no
control moved those edges by up to 0.81 ps, because dl_load_gate took its clock from the line's output
(delay_line: a load moves the line's output edges). With the load gate behind a buffer (line commit
177dab9) the run found no bad edge at any corner.

Every boundary in use
---------------------

`make code-change-all` runs `benches/code_change.py --all CORNER` for ff, tt and ss, two corners at a
time. At each corner it takes one timing run and then every coarse boundary in use with 16 loads and
every half boundary in use with 8, each with its runs without steps, as in the sign-off. The results go
to build/code_change/code_change_CORNER.json boundary by boundary, and the loads of each boundary
run in one deck. It has not been run on the second cut.

Time step and CPU
-----------------

The bench runs at a 2 ps largest step at every corner. An ASAP7 deck of this size costs about 0.025
CPU seconds a device-nanosecond here, so devices and simulated time were cut before any load. The
stepped deck of the coarse boundary simulates 17.4 ns and that of the half boundary 9.3 ns. Decks of
one load each took 1.7 to 1.9 ns a load, 28.5 and 14.2 ns in all, because each one settled from rest
before its load. The runs without steps simulate 1.25 ns each, 1.5 ns before they were cut to two
periods. The held latches keep only their pass devices and the deserialiser is replaced by its clock
pins, which took a fifth and a third off a run of the first functional line. A stepped run at ss held
588 devices, of which the interpolator was 214, and a deck of one load cost 20 to 30 s.

The bench prints the simulated time of all its runs (code_change.simulated_ns) and the CPU of its
costliest run (code_change.largest_run_cpu_s). The table below was measured before the runs were
combined, with 24 decks of one load and six runs without steps of three periods at each corner.

.. list-table:: CPU of the signoff runs above (s)
   :header-rows: 1

   * - Runs
     - tt
     - ss
     - ff
   * - Timing run
     - 27
     - 25
     - 30
   * - Six runs without steps
     - 117
     - 121
     - 145
   * - 16 loads at the coarse boundary
     - 395
     - 440
     - 494
   * - 8 loads at the half boundary
     - 190
     - 172
     - 204
   * - Bench, with Python
     - 734
     - 763
     - 878

The three corners took 39.6 core-minutes against an allotment of 20, so the bench missed its
allotment in those runs. The 24 loads alone took 10 to 12 core-minutes a corner, and the row of 16
loads and the half boundary's 8 phases leave no load to cut. The combined runs have not yet been
through CI, and their CPU is not given here.

The first cut
-------------

The first cut took both interpolator inputs from one turn, so a coarse step moved the control of a
stage, fsel and 15 weight wires in one load. An edge between that stage and the interpolator at the
update took the old coarse setting with the new fine code. This bench, then with one load a step,
found 48, 108 and 35 bad edges at tt, ss and ff and moves of up to 34.3 ps (delay_line: a coarse
boundary step gives an edge in flight a mixed code), which led to the two return chains and the two
loads a step of the second cut.
