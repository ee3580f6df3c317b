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
within two updates of a turn or fsel load. The bench keeps that spacing, so every load comes at least
2 ns after the one before it and a weight load at least 4 ns after the last turn or fsel load. Load j
of n is requested 3j/n of a strobe period after a rising strobe edge at the source. The coarse boundary
takes 16 loads (four round trips) on all 16 phases, which puts each kind of load on four phases a
quarter period apart. The half boundary takes 8 loads on every second phase, each kind on two phases
half a period apart. The controls move with the request, load stays high for 1 3/16 periods, which
always holds a whole rising edge of the output, and the controls hold for one period after load falls,
as the register needs.

The line rests in each state for at least one update (eight strobe periods) before the next load, and
it settles from its initial state within two periods. Each load therefore runs in a deck of its own
that starts at rest in the state before the load, and the load is requested at its phase after the
third rising strobe edge. A run ends two periods after the hold. Simulating the idle updates instead
would take about 40 ns for the coarse boundary alone. A load counts when every latch that it moves
crosses mid-rail once, in its own direction, before the run ends. code_change.loads counts the loads
of the coarse boundary and code_change.half_loads those of the half boundary.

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
       on ck_rise and 2.1 fF on ck_fall, which moves each clock edge as they do within 0.1 fF (about
       0.3 ps) at every corner. The word registers are left out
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

Runs without steps hold the old code and the new code for three periods each after two periods of
settling. For each sampler clock (ck_rise and ck_fall) they give the time of one rising and one falling
crossing and the mean high and low widths. measure/clock_edges.py then reads each stepped run from its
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
the largest distance of a moved edge (code_change.largest_move_ps). Each finding is put to the load
whose update came last before it, and the findings after weight, turn and fsel loads are printed as
code_change.bad_edges_after_weight, bad_edges_after_turn and bad_edges_after_fsel. A finding before
the update of its run's load is put to no load.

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

The figures come from `signoff sim signoff/slice.toml code_change --corner CORNER --out FOLDER` on the
first functional second cut (commit 48da884 of the line, merged into branch codechange with the bench
of commit 3a1d2f0), with two runs at a time on a shared machine.

.. list-table:: code_change (signoff run, transistors)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - Lock code, boundaries in use (coarse, half)
     - 366, 11 and 11
     - 238, 7 and 7
     - 551, 17 and 17
     -
   * - Register, output edge to latch output, control rising and falling (ps)
     - 41.1, 39.4
     - 60.2, 55.5
     - 29.2, 29.1
     -
   * - One code (ps)
     - 0.70
     - 1.08
     - 0.46
     -
   * - Coarse and half boundary
     - 96, 48
     - 192, 48
     - 256, 48
     -
   * - Loads that landed, coarse and half boundary
     - 16 of 16, 8 of 8
     - 16 of 16, 8 of 8
     - 16 of 16, 8 of 8
     - at least 16 at the coarse boundary (met)
   * - Findings, coarse and half boundary
     - 38, 6
     - 18, 0
     - 28, 12
     - at most 0 in all (missed)
   * - Lost, doubled, narrow, swing, runt
     - 0
     - 0
     - 0
     -
   * - Moved edges, distance from the nearer code (ps)
     - 44, 0.70 to 1.02
     - 18, 1.10 to 1.34
     - 40, 0.48 to 0.86
     -
   * - Findings after weight, turn and fsel loads
     - 10, 16, 4
     - 8, 10, 0
     - 15, 16, 8
     -
   * - CPU (s)
     - 549
     - 590
     - 694
     - 1,200 for the three corners

These runs checked the state between two codes against the upper code in the stepped runs rather than
in a run of its own, so they count no between finding.

Failure
-------

Every load moves the output edges around its update, whatever it changes (delay_line: a load moves
the line's output edges). A load at ss that changed no control delayed the rising output edge that
opened the register by 0.33 ps and the falling edge that closed it by 0.71 ps, and the sampler clock
edges by up to 0.81 ps. A code step of about one code comes on top, so the edge that follows the
update lands 1.1 to 1.5 codes from the nearer run without steps at every corner, at every phase and
after every kind of load. No edge was lost, doubled or cut short, and every load landed.

Every boundary in use
---------------------

`make code-change-all` runs `benches/code_change.py --all CORNER` for ff, tt and ss, two corners at a
time. At each corner it takes one timing run and then every coarse boundary in use with 16 loads and
every half boundary in use with 8, each with its runs without steps, as in the sign-off. The results go
to build/code_change/code_change_CORNER.json boundary by boundary. It has not been run on the second
cut.

Time step and CPU
-----------------

The bench runs at a 2 ps largest step at every corner. An ASAP7 deck of this size costs about 0.025
CPU seconds a device-nanosecond here, so devices and simulated time were cut before any load. The
register's held latches, the deserialiser and the separate run for each load each took about a fifth
to a third off the runs they touch. A stepped run holds about 500 devices at ss and simulates 1.7 to
1.9 ns.

.. list-table:: CPU of the signoff runs above (s)
   :header-rows: 1

   * - Runs
     - tt
     - ss
     - ff
   * - Timing run
     - 24
     - 17
     - 21
   * - Four runs without steps
     - 62
     - 66
     - 81
   * - 16 loads at the coarse boundary
     - 310
     - 362
     - 437
   * - 8 loads at the half boundary
     - 147
     - 139
     - 149
   * - Bench
     - 549
     - 590
     - 694

The three corners took 30.6 core-minutes against an allotment of 20, and the runs without steps at
the state between two codes add about 1.5 core-minutes. A load run costs 18 to 27 s, and the 24 loads
need more than the allotment by themselves.

The first cut
-------------

The first cut took both interpolator inputs from one turn, so a coarse step moved the control of a
stage, fsel and 15 weight wires in one load. An edge between that stage and the interpolator at the
update took the old coarse setting with the new fine code. This bench, then with one load a step,
found 48, 108 and 35 bad edges at tt, ss and ff and moves of up to 34.3 ps (delay_line: a coarse
boundary step gives an edge in flight a mixed code), which led to the two return chains and the two
loads a step of the second cut.
