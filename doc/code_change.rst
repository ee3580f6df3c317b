Code change under a running strobe
==================================

The slave delay line of rx_bit takes its code through a register of 48 latches (dl_latch) that
dl_load_gate opens on a high phase of the line's own output, once load has been seen high during the
low phase before it. The code therefore reaches the ladder and the interpolator just after a rising
output edge, whatever the phase of the load request. One code step moves one fine wire, or at a coarse
boundary (code 32c-1 to 32c) the control of stage c-1 together with fsel and 15 fine wires. The bench
code_change steps a running slave line across one such boundary and checks every sampler clock edge
against runs without steps. Every figure below comes from ngspice on the xschem schematics with
estimated wire loads, with no layout.

Testbench
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Testbench
   * - Strobe
     - rx_strobe driven by a differential pulse source of 0.35 vdd swing with 40 ps edges behind 43 ohm on
       each pad, 4 GHz, as in the strobe-path run of the model bench
   * - Slave line
     - delay_line of spice/delay_line.sp with its register, the ladder cut after stage c+1
       (line_sweep.short_core), so the idle stages beyond are left out
   * - Clocks and loads
     - rx_bit of spice/rx_bit.sp: ck_split, both ck_buf, both samplers, the six shift-register flip-flops,
       both dividers and the retiming flip-flop. The eight word registers are left out, because ck1 and
       ck1_late clock them and they load neither sampler clock
   * - Sampler inputs
     - pad 50 mV above vref behind 43 ohm, vref behind 200 ohm and 200 fF
   * - Code and load
     - one source a line behind 1 kohm with 20 ps edges, as from a core flip-flop
   * - Start
     - supply at its level from the start, transient with uic, every latch of the register and the load
       gate's keeper set by .ic to the first code with load low
   * - Integration
     - trapezoidal rule, 2 ps largest step

Loads
-----

A run holds code 32c-1 for two strobe periods and then requests 16 loads, alternately up to 32c and back
down, so every load crosses the boundary. Load j is requested 3j sixteenths of a period after a rising
strobe edge at the source (modulo a period), so the 16 loads land on the 16 phases of the strobe period,
the steps up on the even phases and the steps down on the odd ones. The code lines move with the request,
load stays high for 1 3/16 periods, which always holds a whole rising edge of the output, and the code
holds for one period after load falls, as the register needs. Each request waits for the hold of the
load before it, which spaces the loads by 2 3/16 periods. The run ends two periods
after the last hold. A load counts as crossing when the control of the switching stage crosses mid-rail
once, in its direction, before the next request (code_change.loads).

Edge check
----------

Two runs without steps hold code 32c-1 and code 32c for three periods each. For each sampler clock
(ck_rise and ck_fall) they give the time of one rising and one falling crossing and the mean high and
low widths. measure/clock_edges.py then reads the stepped run from its first request to half a period
before its end and finds:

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

One code is the mean coarse step of the corner's timing run over 32: 0.60 ps at tt, 0.92 ps at ss and
0.40 ps at ff. code_change.bad_edges is the number of findings on both clocks, and each kind is also
printed (code_change.moved_edges and so on), with the largest distance of a moved edge
(code_change.largest_move_ps). A glitch can show as more than one finding.

Boundary choice
---------------

The bench first runs the line at code 128 behind rx_strobe (six stages) to time its stages as the delay
line sweep does, and loads a fine code up and back down to time the register from a rising output edge
to a latch output. From those figures it finds the lock code (250 ps above code 0), takes every coarse
boundary from 32 up to it as in use (training sweeps a slave from code 0 to the master code, and a
trained slave stays between a quarter and three quarters of it), and places the later input edges in
the line at the moment the register updates. The boundary chosen is the one whose switching stage
holds an edge deepest inside it, between its arrival at the stage and its departure from the stage's
return output, taking the shallower of the step up and the step down. The bench prints the stage, how
many half periods the edge entered after the rising edge that clocks the register, and how long it had
been in the stage and had left to go, for both steps.

.. list-table:: Boundary choice (signoff run of code_change at each corner)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lock code, boundaries in use
     - 415, 12
     - 274, 8
     - 617, 19
   * - Register, output edge to latch output, control rising and falling (ps)
     - 38.5, 36.7
     - 58.8, 51.7
     - 27.3, 27.0
   * - Boundary, switching stage
     - 64, 1
     - 224, 6
     - 256, 7
   * - Edge in the stage
     - the falling edge half a period behind
     - the rising edge a period behind
     - the falling edge half a period behind
   * - Time in the stage and time to leave it, step up (ps)
     - 9.1, 8.2
     - 12.5, 12.4
     - 4.0, 7.8
   * - The same, step down (ps)
     - 7.9, 28.5
     - 6.7, 47.8
     - 3.8, 20.7
   * - Loads with an edge inside the stage in the waveforms, time in the stage (ps)
     - 16, 8.7 to 10.6
     - 15, 6.8 to 9.5
     - 16, 3.2 to 4.5

Results in the sign-off
-----------------------

The figures come from `signoff sim signoff/slice.toml code_change --corner CORNER --out FOLDER` at
commit 17a61a2, run beside the all-boundaries run and other jobs on the same machine.

.. list-table:: code_change (signoff run, transistors)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - Boundary
     - 64
     - 224
     - 256
     -
   * - Loads that crossed the boundary
     - 16
     - 16
     - 16
     - at least 16 (met)
   * - Findings on both clocks
     - 48
     - 108
     - 35
     - at most 0 (missed)
   * - Lost, doubled
     - 0, 0
     - 0, 0
     - 0, 0
     -
   * - Moved by more than one code
     - 32
     - 78
     - 35
     -
   * - Pulses under 80% of their width without steps
     - 16
     - 30
     - 0
     -
   * - Largest move (ps)
     - 27.7
     - 34.3
     - 15.8
     -
   * - Narrowest pulse, share of its width without steps
     - 76% (92.8 ps low)
     - 68% (82.5 ps low)
     - over 80%
     -
   * - CPU (s)
     - 153
     - 174
     - 185 (151 in an earlier run of the same deck)
     - budget 180

At tt and ff every load moves the falling strobe edge that follows the register's clock edge, on both
sampler clocks (ck_rise falls and ck_fall rises with it): by -20.1 ps on a step up and +27.4 ps on a
step down at tt, and by -12.2 and +15.6 ps at ff, where one coarse step is 19.4 and 12.9 ps. At tt the
late edge leaves the following pulse 93 to 96 ps wide against 122 to 125 ps. At ss a step up moves the
rising edge a period behind by +8.2 ps and the falling edge by -26.5 ps, and a step down moves three
edges (+19.9, +34.0 and -1.8 ps). At ff a few further edges move by 0.4 to 0.6 ps, under two codes.

Every boundary in use
---------------------

`make code-change-all` runs `benches/code_change.py --all CORNER` for ff, tt and ss, two corners at a
time. At each corner it takes one timing run and then every boundary from 32 up to the lock code, each
with its two runs without steps and its stepped run of 16 loads, as in the sign-off. The results go to
build/code_change/code_change_CORNER.json boundary by boundary. The run recorded here started from commit
95c758e on one machine beside other jobs (ff 19 boundaries, tt 12, ss 8, every boundary in use). An
anchor fault in the edge check then showed at ss (two runs without steps whose last edges lay a period
apart read every ck_fall edge as doubled at boundary 160), and the findings of all three corners were
worked out again from the same waveforms with `benches/code_change.py --recheck CORNER` at commit 17a61a2,
which changed ss boundary 160 alone (149 findings, 72 of them doubled, to 67).

Every boundary in use fails at every corner, and every load crossed its boundary. No edge was lost or
doubled and no pulse fell short of full swing or carried a runt. The findings are edges moved by more
than one code, and at tt and ss the pulses that those moves cut below 80%. The last column places the
falling edge that entered half a period after the rising edge that clocks the register, from the timing
run: negative while it has yet to reach the switching stage.

.. list-table:: tt: lock code 415, 12 boundaries run (make code-change-all, transistors)
   :header-rows: 1

   * - Boundary (stage)
     - Findings (moved, narrow)
     - Largest move (ps)
     - Narrowest pulse
     - Falling edge at the update, step up and down (ps into the stage)
   * - 32 (0)
     - 33 (33, 0)
     - 20.36
     - none under 80%
     - -1, -4
   * - 64 (1)
     - 48 (32, 16)
     - 27.71
     - 76%
     - +9, +8
   * - 96 (2)
     - 32 (32, 0)
     - 20.38
     - none under 80%
     - +18, +16
   * - 128 (3)
     - 32 (32, 0)
     - 20.13
     - none under 80%
     - +26, +25
   * - 160 (4)
     - 33 (33, 0)
     - 20.18
     - none under 80%
     - +35, +34
   * - 192 (5)
     - 33 (33, 0)
     - 20.19
     - none under 80%
     - +43, +42
   * - 224 (6)
     - 32 (32, 0)
     - 20.21
     - none under 80%
     - +52, +51
   * - 256 (7)
     - 32 (32, 0)
     - 20.11
     - none under 80%
     - +61, +59
   * - 288 (8)
     - 33 (33, 0)
     - 20.22
     - none under 80%
     - +69, +68
   * - 320 (9)
     - 54 (54, 0)
     - 20.26
     - none under 80%
     - +78, +77
   * - 352 (10)
     - 34 (34, 0)
     - 20.20
     - none under 80%
     - +86, +85
   * - 384 (11)
     - 52 (52, 0)
     - 20.22
     - none under 80%
     - +95, +94

.. list-table:: ss: lock code 274, 8 boundaries run (make code-change-all, transistors)
   :header-rows: 1

   * - Boundary (stage)
     - Findings (moved, narrow)
     - Largest move (ps)
     - Narrowest pulse
     - Falling edge at the update, step up and down (ps into the stage)
   * - 32 (0)
     - 32 (32, 0)
     - 20.33
     - none under 80%
     - +60, +51
   * - 64 (1)
     - 63 (48, 15)
     - 20.43
     - 79%
     - +75, +69
   * - 96 (2)
     - 33 (33, 0)
     - 20.11
     - none under 80%
     - +88, +82
   * - 128 (3)
     - 77 (59, 18)
     - 28.98
     - 68%
     - +101, +95
   * - 160 (4)
     - 67 (65, 2)
     - 25.19
     - 70%
     - +114, +108
   * - 192 (5)
     - 85 (69, 16)
     - 27.84
     - 68%
     - +127, +121
   * - 224 (6)
     - 108 (78, 30)
     - 34.30
     - 68%
     - +140, +134
   * - 256 (7)
     - 114 (82, 32)
     - 27.63
     - 70%
     - +153, +147

.. list-table:: ff: lock code 617, 19 boundaries run (make code-change-all, transistors)
   :header-rows: 1

   * - Boundary (stage)
     - Findings (moved, narrow)
     - Largest move (ps)
     - Narrowest pulse
     - Falling edge at the update, step up and down (ps into the stage)
   * - 32 (0)
     - 9 (9, 0)
     - 0.52
     - none under 80%
     - -38, -39
   * - 64 (1)
     - 16 (16, 0)
     - 0.66
     - none under 80%
     - -31, -31
   * - 96 (2)
     - 37 (37, 0)
     - 1.98
     - none under 80%
     - -25, -25
   * - 128 (3)
     - 13 (13, 0)
     - 0.53
     - none under 80%
     - -19, -19
   * - 160 (4)
     - 33 (33, 0)
     - 12.81
     - none under 80%
     - -13, -14
   * - 192 (5)
     - 35 (35, 0)
     - 6.69
     - none under 80%
     - -8, -8
   * - 224 (6)
     - 38 (38, 0)
     - 12.55
     - none under 80%
     - -2, -2
   * - 256 (7)
     - 35 (35, 0)
     - 15.79
     - none under 80%
     - +4, +4
   * - 288 (8)
     - 42 (42, 0)
     - 13.00
     - none under 80%
     - +10, +10
   * - 320 (9)
     - 36 (36, 0)
     - 13.36
     - none under 80%
     - +16, +15
   * - 352 (10)
     - 39 (39, 0)
     - 13.01
     - none under 80%
     - +21, +21
   * - 384 (11)
     - 37 (37, 0)
     - 13.11
     - none under 80%
     - +27, +27
   * - 416 (12)
     - 37 (37, 0)
     - 13.15
     - none under 80%
     - +33, +33
   * - 448 (13)
     - 38 (38, 0)
     - 12.83
     - none under 80%
     - +39, +39
   * - 480 (14)
     - 35 (35, 0)
     - 12.94
     - none under 80%
     - +45, +44
   * - 512 (15)
     - 36 (36, 0)
     - 13.14
     - none under 80%
     - +50, +50
   * - 544 (16)
     - 41 (41, 0)
     - 12.79
     - none under 80%
     - +56, +56
   * - 576 (17)
     - 37 (37, 0)
     - 13.13
     - none under 80%
     - +62, +62
   * - 608 (18)
     - 36 (36, 0)
     - 12.79
     - none under 80%
     - +68, +68

At tt and ss the falling edge has reached or passed the switching stage at every boundary, and every
load moves an edge by about one coarse step (31 codes and a few ps). At ss up to three edges are in the
line at once, so one load moves up to three edges. At ff the edge is still 19 ps or more short of the
stage at boundaries 32 to 128, and those boundaries fail only by moves of 0.4 to 2.0 ps (1 to 5 codes):
the rising output edge that opens the register moves by up to 0.5 ps, and the falling edge after a
load, which reaches the interpolator about 65 ps after its fine code moved by 31 wires, comes out up to
2 ps off. From boundary 160 up the edge reaches the stage less than 13 ps after the update, before the
new control has settled, and the moves are a coarse step again.


Failure
-------

The register fails the check at every corner (delay_line: a coarse boundary step gives an edge in
flight a mixed code). An edge reads the coarse control when it passes the switching stage and the fine
code when it reaches the interpolator. An edge that is between the two when the register updates takes
the old coarse setting with the new fine code, 31 codes from both codes, so it leaves the line about one
coarse step early on a step up and late on a step down. On every step up the edge inside the switching
stage turned there in the time it takes without a load (16.0 ps in stage 1 at tt, 24.9 ps in stage 6 at
ss, 11.1 ps in stage 7 at ff) and still left a coarse step early. On a step down the stage also held the
edge 2.7 to 8.7 ps longer. At tt and ss the moved edges cut a sampler clock pulse below 80% of its
width. No edge was lost or doubled.

Timing each coarse control from the edge passing its own stage (design review, R1) would remove only
those few ps, because the failing edges had already passed the stage on its old setting, so
spice/delay_line.sp is unchanged. The fix needs the coarse control and the fine code handed to the same
strobe edge, each at its own place, which is a new register.

Time step and CPU
-----------------

The bench runs at a 2 ps largest step at every corner. Boundary 256 at ff was run at 2 ps and at
1.2 ps, the step that the delay-line bench takes at ff. The coarse-step moves agreed within 0.3 ps
(12.1 to 12.3 ps and 15.3 to 15.8 ps at either step), and every load moved the same edges. The runs
without steps read every edge 0.7 to 0.9 ps later at 2 ps, which the stepped run at the same step
shares. The moves of less than two codes changed in number with the step (8 at 1.2 ps, 3 at 2 ps), so
those are at the limit of what the step resolves at ff. The 1.2 ps bench took 281 s of CPU against 151 s.

The CPU of the bench is that of four ngspice runs: the timing run (19 to 21 s in the sign-off runs), the
two runs without steps (16 to 21 s each, 1.6 ns simulated) and the stepped run (101 to 125 s, 10.0 ns
simulated). The stepped run carries about 860 devices at ff, 850 at ss and 780 at tt, of which the
register's 48 latches and its load gate are 308. The budget of the code-change run is 3 core-minutes a
corner. The sign-off runs took 153, 174 and 185 s at tt, ss and ff. The same ff deck took 151 s in an
earlier run on a less loaded machine, so ff sits at the budget and can exceed it by a few percent on a
busy host. The all-boundaries run took 2,264 s of CPU at tt, 1,456 s at ss and 4,108 s at ff, 130
core-minutes in all.
