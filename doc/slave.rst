Master lock and slave delay
===========================

The slave bench (benches/slave.py, bench ``slave`` of signoff/slice.toml) locks the master DLL on
transistors with the logic's own controller and then measures a slave line at a quarter of the locked
code. The specification's row asks for the slave's delay above its zero-code delay to lie within 6 ps
of 62.5 ps at every corner and under mismatch. The bench prints ``slave.error_ps``, the worst distance
from 62.5 ps over the nominal run and every seed, rising and falling edges both, and ``slave.seeds``.

Every figure below comes from the schematic (transistors, leaf cells netlisted from xschem), not from
the model and not from an extracted layout.

Lock on transistors
-------------------

The bench first measures the corner's code table with line_sweep.code_table() and takes the code whose
rising delay above code 0 is nearest 250 ps as the corner's lock code. The same table gives the largest
time step, a share of the corner's coarse step as line_sweep takes it (1.7 ps at tt, 2.0 ps at ss and
1.1 ps at ff).

rtl/dll_ctrl.sv, unmodified and with its default parameters, runs in Icarus under cocotb
(tb/dll_lock.py, top level dll_ctrl). After reset the test writes the controller's state as it stands
in a search near lock, and then clocks ck_dll. Before each rising edge it sets upw and dnw to the
transistor detector's decision at the code that the controller holds.

.. list-table:: Controller state written at the start of each lock
   :header-rows: 1

   * - Register
     - Value
   * - state
     - SEARCH
   * - code
     - the corner's lock code
   * - step
     - 4
   * - half_code
     - half the lock code, rounded down
   * - last_move, run_decision
     - NONE
   * - run_length, settle, reversals, ceiling, hold_count
     - 0

A lock is reached when the controller has asserted locked and the code has not moved for 16
consecutive cycles. A run that reaches neither within 200 cycles (600 from reset), or that sets
range_fail, is a failed lock. So is a lock whose code lies more than 40 ps from 250 ps in the code
table, which is where the opposite reference edge (125 ps) would put it. A failed lock is printed,
counted in ``slave.locks_failed`` and makes the bench exit non-zero, so both slave rows fail.

The detector is deterministic at a static code, so the bench runs dll_master once for each distinct code
of a lock and keeps the decision in a cache (decisions.json in the lock's run folder), which every later
cycle at that code reads. A cache serves one lock only, because each seed has its own devices.

Detector runs
-------------

Each detector run holds dll_master (spice/dll_master.sp) at one static code. The master line and the
replica are lane.static_slave_line() at their codes: each ladder is cut after the last stage that the
edge reaches (line_sweep.short_core(), two stages past the segment), and the register is left out with
its gate load kept (10 fF on open and openb). The master's controls reach its ladder past the register,
and the replica holds code 0 inside its cut line, as its register does from reset. pd_window is
complete. dqs comes from a strobe source behind 100 ohm through a ck_buf, the controls are tied to their
levels, load is held high and upw, dnw and ck_dll carry 1 fF each. rstb starts low and is released at
100 ps, before the first strobe edge. In these cut lines it reaches only the load gates. Held high,
load keeps the master's register clock gate switching on every edge, as in the dll_master bench.

The run starts from 0 V on every node with the supply ramped in 50 ps, because the latches have no
unique operating point. The first strobe edge comes at 150 ps, after the power-up ripple of the cut
lines, and the run stops 300 ps after the third strobe edge (0.98 ns). Feedback edge 1 meets
reference edge 2, and the decision is read from pd_window's set-reset latches (dec_u, dec_d) 5 ps before
that reference edge falls. The output flip-flops pass these latches to upw and dnw unchanged at the next
falling edge of ck_dll, which the pd_window bench checks. Reading them there needs no known phase of
the divider, which the replica's power-up ripple clocks. Both latches set is passed on as it is, and the
controller reads it as in the window. The first edge through each line is not compared, because it
differed from the second by up to 0.8 ps at ss on the first cut.

Each run also records the phase of the rising feedback edge nearest the deciding reference edge. One
period plus that phase is the master's delay above the replica near lock (``slave.master_delay_ps``
at the nominal locked code).

Mismatch
--------

Each seed draws a threshold shift (delvtrand) for every device of the master line, the replica,
pd_window and the slave line, with numpy's default_rng(seed) in netlist order, 15 mV for one fin over
sqrt(nfin·m) (blocks.device_sigma). The draws are taken once over the full hierarchy, registers
included, and keyed by each device's path, so a cut deck finds the same draw for every device that it
keeps and every code of a lock and the seed's slave run see the same devices. Every instance of a leaf
becomes its own subcircuit with its draws. A device that finds no draw stops the run. The bench runs
seeds 1 to 10. The nominal run has no shifts.

Slave runs
----------

The slave line is the same delay_line with its own draws, at a quarter of the locked master code M
rounded half up, (M + 2) div 4, as code_dec rounds it. The code is static, set before the run, as a slave
holds it between updates. The deck holds two cut copies of the same devices with the same draws, one at
that code and one at code 0, each fed from its own strobe source and ck_buf and loaded with a ck_split
and 1 fF on each of its outputs, as in rx_bit. load is held low and rstb is released at 100 ps. Six
strobe edges pass, and the last rising and the last falling one are measured. The n-th output crossing
after the first input edge belongs to the n-th input edge, which must go the same way. The slave delay
of each edge is its delay at the quarter code less its delay at code 0 on the same edge, and a slave
delay more than 40 ps from 62.5 ps stops the run as a lost or extra edge.

The bench prints the worst distance of each edge alone (``slave.error_rise_ps`` and
``slave.error_fall_ps``) beside ``slave.error_ps``, which is the larger of the two.

Results
-------

.. list-table:: Bench slave (signoff sim, one corner a run, schematic, commit 748579f)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - slave.error_ps, worst of nominal and 10 seeds, both edges (limit 6)
     - 4.67 (seed 10)
     - 2.28 (seed 8)
     - 2.65 (seed 5)
   * - Worst of the rising edges alone, ps
     - 2.24
     - 1.89
     - 1.73
   * - slave.nominal_error_ps
     - 2.63
     - 0.84
     - 1.66
   * - Nominal slave delay, rising and falling, ps
     - 61.17, 59.87
     - 61.96, 61.66
     - 61.55, 60.84
   * - Lock code of the code table (start of every lock)
     - 415
     - 273
     - 623
   * - slave.lock_code_nominal
     - 415
     - 273
     - 623
   * - slave.master_delay_ps (nominal, above the replica)
     - 249.35
     - 249.68
     - 249.73
   * - Master codes locked over the 10 seeds
     - 412 to 423
     - 269 to 281
     - 619 to 629
   * - Slave codes
     - 103 to 106
     - 67 to 70
     - 155 to 157
   * - slave.locks_failed
     - 0
     - 0
     - 0
   * - slave.seeds
     - 10
     - 10
     - 10
   * - Detector runs, all 11 locks
     - 27
     - 23
     - 29
   * - Longest lock, controller cycles
     - 57
     - 52
     - 57

The detector compares rising edges only, so the master locks the rising delay. The falling delay of
the slave is not locked, and at tt it runs 1 to 2 ps shorter than the rising delay (seed 10: 63.61 ps
rising, 57.83 ps falling), which sets the worst figure there. In these runs the rising edge alone
stays within 2.24 ps of 62.5 ps at every corner.

Cost
----

One lock and slave run at ff (seed 1) was timed before the rest of the bench was written, on a first
cut of dll_master that held the replica's register load high: 3 detector runs and 33 controller
cycles, 63 CPU seconds in all (about 18.5 s a detector run and 7.5 s for the slave run). The bench runs three locks at a time, so it never has more than three ngspice runs at once.

.. list-table:: CPU of the bench (same runs)
   :header-rows: 1

   * - Corner
     - CPU, s
     - Wall, s
   * - tt
     - 419
     - 178
   * - ss
     - 278
     - 125
   * - ff
     - 683
     - 260
   * - all three
     - 1380 (23.0 core-minutes)
     -

A detector run costs about 12 s of CPU at tt, 10 s at ss and 18 to 21 s at ff, where the master
keeps 21 of its 32 ladder stages and the step is 1.1 ps. The code table takes 20 to 36 s and a slave
run about 7.5 s. The bench's budget is 45 core-minutes for the three corners. An earlier run of the
same simulations at ss on the same host took 392 s against 278 s here, so the host's load moves these
figures by up to two fifths.

Recorded runs
-------------

``make slave-full`` runs, at tt, ss and ff, the full sequence from reset (the controller from code 0
after reset, every decision from the transistors, once at nominal), the replica offset cases of design
review finding R4 (the replica's zero-code delay 6 ps longer and 6 ps shorter than the master's, from
reset at nominal) and 100 seeds from the lock code. ``make slave-sequence-tt``, ``slave-r4-ss`` and so
on run one part at one corner. Results are kept in build/slave_full/ (one JSON file and one log for each
part and corner). ``make wire2`` runs this bench and lane6 under signoff at each corner with wire_scale 2.

The replica offset is a threshold shift on every device of the replica, set by a calibration run of a
zero-code line at ±20 mV and checked by a second run.

What was run of it is given below. The runs were made with ``python3 benches/slave.py --full CORNER
--part PART``, seeds in blocks of 25 with ``--workers 1`` (tt seeds 51 to 100 in one block with three
workers), never more than three ngspice runs at once, from the worktree between commits af8942c and
3f5978b. Over that span benches/slave.py changed nothing
that it simulates except the rounding of the slave code, which changes none of the results below (the
ss sequence was run again after it).

.. list-table:: Full sequence from reset, nominal (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Locked master code (code table 415, 273, 623)
     - 415
     - 274
     - 624
   * - Controller cycles to lock and hold
     - 129
     - 88
     - 122
   * - Detector runs
     - 58
     - 40
     - 82
   * - Slave code, rising and falling delay above code 0, ps
     - 104: 61.17, 59.87
     - 69: 62.42, 61.96
     - 156: 61.55, 60.84
   * - CPU, s
     - 711
     - 324
     - 1659

Every sweep armed on the first late reading (code 8), turned at 180 and 360 degrees and locked within
one code of the code table's lock code.

.. list-table:: Replica offset of design review finding R4, from reset, nominal (schematic)
   :header-rows: 1

   * - Case
     - Replica offset, ps
     - Threshold shift, mV
     - Locked code (code table)
     - Cycles
     - Slave, rising and falling, ps
   * - tt, replica longer
     - +6.56
     - -28.8
     - 430 (415)
     - 112
     - 63.08, 61.71
   * - tt, replica shorter
     - -5.49
     - +28.8
     - 408 (415)
     - 95
     - 60.58, 59.39
   * - ss, replica longer
     - +6.36
     - -18.3
     - 282 (273)
     - 89
     - 63.29, 62.60
   * - ss, replica shorter
     - -5.63
     - +18.3
     - 268 (273)
     - 82
     - 61.43, 61.29
   * - ff, replica longer
     - +6.93
     - -48.6
     - 642 (623)
     - 134
     - 64.78, 64.18
   * - ff, replica shorter
     - -5.23
     - +48.6
     - 608 (623)
     - 120
     - 59.94, 59.23

No case locked at half a period. The master took up the replica's offset on top of one period, and the
slave stayed within 3.11 ps of 62.5 ps at tt, 1.21 ps at ss and 3.27 ps at ff. The cases cost 1445 CPU
seconds at tt, 630 at ss and 2425 at ff. The ff cases ran later, from the main line at commit e966d24
(``python3 benches/slave.py --full ff --part r4 --workers 2``). The same shift gives a smaller offset in the shorter direction, so the shorter cases
come out near 5.5 ps rather than 6 ps.

.. list-table:: Seeds from the lock code (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Seeds run
     - 1 to 100
     - 1 to 100
     - 1 to 100
   * - Failed locks
     - 0
     - 0
     - 0
   * - Worst distance from 62.5 ps, both edges (limit 6)
     - 5.44 (seed 29, falling)
     - 6.28 (seed 56, rising)
     - 3.82 (seed 43, falling)
   * - Seeds past 6 ps
     - 0
     - 1
     - 0
   * - Rising delay, mean and standard deviation, ps
     - 61.43, 1.56
     - 62.30, 1.99
     - 61.74, 1.19
   * - Falling delay, mean and standard deviation, ps
     - 59.90, 1.10
     - 61.78, 1.22
     - 60.89, 1.18
   * - Master delay above the replica at lock, ps
     - 247.35 to 251.28
     - 248.46 to 251.84
     - 249.24 to 250.60
   * - Detector runs a lock, mean
     - 2.9
     - 2.3
     - 2.9
   * - CPU, s
     - 4027
     - 3012
     - 2000 and 4284

Seed 56 at ss misses the specification's 6 ps on its rising edge (68.78 ps). Its master locked
normally, and the error lies in the slave line's own first stages (slave: one mismatch seed of 100 at
ss past 6 ps, in the failure notes). Seeds 26 to 100 at ff ran later, from the main line at commit
e966d24 (``python3 benches/slave.py --full ff --part seeds --seeds 26-100 --workers 2``, 4284 CPU
seconds), and the ff column covers both blocks. The slave bench at doubled wire loads is in the
datasheet (Doubled wire loads).
