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
time step, a ninth of the corner's rising coarse step as line_sweep takes it, rounded down to 0.1 ps
(1.9 ps at tt and 3.0 ps at ss on the final second cut).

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
40 ps, before the first strobe edge. In these cut lines it reaches only the load gates. Held high,
load keeps the master's register clock gate switching on every edge, as in the dll_master bench.

The run starts from 0 V on every node with the supply ramped in 30 ps, because the latches have no
unique operating point. The first strobe edge comes at 60 ps. Feedback edge 1 meets reference edge 2,
and the decision is read from pd_window's set-reset latches (dec_u, dec_d) 5 ps before that reference
edge falls. The output flip-flops pass these latches to upw and dnw unchanged at the next falling edge
of ck_dll, which the pd_window bench checks. Reading them there needs no known phase of the divider,
which the replica's power-up ripple clocks. Both latches set is passed on as it is, and the controller
reads it as in the window. The first edge through each line is not compared, because it differed from
the second by up to 0.8 ps at ss on the first cut. It may meet the power-up ripple of the cut lines,
since the later edges hardly depend on when it comes. The first rising crossing of dqs must lie within
half a period after the source's first edge, because a power-up glitch on dqs would shift the count of
every later edge by one.

A run stops 10 ps after the latest deciding reference fall seen so far at the corner, because nothing
after that fall is read. The locks of a bench run share that moment through a small file
(decision_stop.json in the corner's run folder), which is cleared when the bench starts. A run that
finds no fall recorded yet stops at the full length, 300 ps after the third strobe edge (0.89 ns). A
run whose own reference edge does not fall before its stop, or that fails in any other way, is
repeated at the full length, and only a failure there fails the lock. ``slave.decision_runs`` counts
the codes run, so a repeated run counts once.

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
and 1 fF on each of its outputs, as in rx_bit. load is held low and rstb is released at 40 ps. Four
strobe edges pass from 180 ps, after the power-up ripple of the lines, which lasts up to 135 ps at ss.
The second rising and the second falling edge are measured, because the edges after them repeat them
within 0.0001 ps, and the run stops 300 ps after the fourth edge (0.885 ns). Output crossings before
the first input edge are the ripple and are left out. After it the n-th output crossing belongs to the
n-th input edge, which must go the same way. The slave delay
of each edge is its delay at the quarter code less its delay at code 0 on the same edge, and a slave
delay more than 40 ps from 62.5 ps stops the run as a lost or extra edge.

The bench prints the worst distance of each edge alone (``slave.error_rise_ps`` and
``slave.error_fall_ps``) beside ``slave.error_ps``, which is the larger of the two.

The present detector and slave runs were compared with the longer runs before them on the line of
commit 09c256a, with ``signoff sim signoff/slice.toml slave --corner CORNER`` at tt, ss and ff outside
CI. Every lock reached the same master and slave codes in the same number of cycles, the slave delays
agreed within 0.00001 ps and the master delays within 0.0015 ps, and every printed figure but CPU and
wall time agreed to the digits printed.

Results
-------

On the third interpolator, in the clean-clone CI run of e2386a7, every lock of the bench held at each
corner. The nominal master locked at codes 439, 286 and 659 at tt, ss and ff, and the worst distance
of the slave from 62.5 ps over the nominal run and seeds 1 to 10 was 3.27, 4.70 and 1.89 ps (seeds 5,
10 and 5), the nominal slave's 0.31, 0.65 and 0.47 ps. The bench took 576, 349 and 1,008 s of CPU, and
its largest detector run 23 s at ff. The rest of this section gives the second cut's runs.

The bench's own locks were run outside signoff with ``python3 benches/slave.py --full CORNER --part bench
--workers 1``, which runs the same code as bench ``slave`` (nominal and seeds 1 to 10 from the corner's
lock code) one lock at a time, so that the simulations in flight stayed within what the host allowed.
The runs were made on branch benches at commit a664624, which holds the final second-cut line of commit
da965ff. They predate the shorter detector and slave runs described above. A detector run then
started its strobe at 150 ps and ran to 0.98 ns, and a slave run passed six edges from 250 ps.

.. list-table:: Bench slave on the final second cut (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - slave.error_ps, worst of nominal and 10 seeds, both edges (limit 6)
     - 4.36 (seed 2)
     - 7.76 (seed 8)
   * - slave.error_rise_ps
     - 4.36
     - 7.76
   * - slave.error_fall_ps
     - 2.63
     - 2.88
   * - slave.nominal_error_ps
     - 1.36
     - 2.80
   * - Nominal slave delay, rising and falling, ps
     - 61.14, 61.40
     - 59.70, 61.84
   * - Lock code of the code table (start of every lock)
     - 439
     - 285
   * - slave.lock_code_nominal
     - 439
     - 285
   * - slave.master_delay_ps (nominal, above the replica)
     - 249.90
     - 250.24
   * - Master codes locked over the 10 seeds
     - 434 to 445
     - 279 to 291
   * - Slave codes
     - 109 to 111
     - 70 to 73
   * - Rising delay over the seeds, mean and standard deviation, ps
     - 60.61, 1.35
     - 59.42, 2.93
   * - Falling delay over the seeds, mean and standard deviation, ps
     - 61.33, 0.91
     - 62.59, 1.73
   * - slave.locks_failed
     - 0
     - 0
   * - slave.seeds
     - 10
     - 10
   * - Detector runs, all 11 locks
     - 30
     - 32
   * - Longest lock, controller cycles
     - 48
     - 48

At ss the row fails. Every lock held, but the rising slave delay fell short of 62.5 ps by 2.80 ps at
nominal and by 7.08 and 7.76 ps for seeds 2 and 8 (55.42 and 54.74 ps, falling 62.76 and 63.32 ps),
so the falling edge no longer sets the worst figure. The code table at ss puts code 71 2.87 ps short
of a quarter of the lock code's delay, because the first codes of a segment step by about 0.52 ps on
the rising edge (slave: the rising edge short at ss on the second cut, in the failure notes).

The bench was not run at ff on the final line. On the first functional second-cut line (commit
48da884) the same command at tt locked every seed at codes 348 to 364 from a lock code of 358 and gave
3.45 ps (seed 7, rising), 3.41 ps on the falling edge alone and 0.52 ps at nominal (61.98 ps rising,
62.29 ps falling).

On the first cut the nominal slave at tt ran 61.17 ps rising and 59.87 ps falling, and seed 10 63.61
and 57.83 ps, which set that corner's worst figure of 4.67 ps on its falling edge. On the final second
cut the two edges of the nominal slave lie 0.26 ps apart at tt and 2.14 ps apart at ss, and at both
corners the worst figure comes from a rising edge, the one that the master locks.

Cost
----

.. list-table:: CPU of the bench's locks (same runs, one lock at a time)
   :header-rows: 1

   * - Corner
     - CPU, s
     - Wall, s
   * - tt
     - 1196
     - 1220
   * - ss
     - 678
     - 670

These figures were measured before the detector and slave runs were shortened. The bench also prints
the CPU of its longest detector run (``slave.detector_run_cpu_max_s``), a repeated run counted together
with the try before it.

The bench's budget is 32 core-minutes for the three corners. tt alone took 19.9 core-minutes on a
host shared with four other simulation jobs, and 18.4 on the first functional line. The first cut took
7.0 core-minutes at tt in signoff with three locks at a time, and the host's load alone has moved a
bench's CPU by up to two times between CI runs. The second return chain adds half as many devices again
to every cut line, the code table holds both edges, and the master's cut line at tt keeps 16 stages
where the first cut's kept 14. The bench runs two locks at a time in signoff (``WORKERS``), so that it keeps
within a host of two cores.

Recorded runs
-------------

``make slave-full`` runs, at tt, ss and ff, the full sequence from reset (the controller from code 0
after reset, every decision from the transistors, once at nominal), the replica offset cases (the
replica's zero-code delay 6 ps longer and 6 ps shorter than the master's, from reset at nominal) and
100 seeds from the lock code. ``make slave-sequence-tt``, ``slave-r4-ss`` and so on run one part at
one corner, and ``make slave-seeds`` runs the 100 seeds at ss alone and prints their summary. Results
are kept in build/slave_full/ (one JSON file and one log for each part and corner). The detector runs
of each part share a stop file of their own, as the locks of the bench do. ``make wire2`` runs this bench
and lane6 under signoff at each corner with wire_scale 2. The replica offset is a threshold shift on
every device of the replica, set by a calibration run of a zero-code line at ±20 mV and checked by a
second run.

The seeds part prints the bench's figures and then the spread of the slave delay over the seeds that
locked, each edge on its own. A seed's error is its slave delay less 62.5 ps, so a short delay gives a
negative error. The part fails when fewer than two seeds locked or a slave delay is not finite, after
its JSON file is written.

.. list-table:: Spread figures of the seeds part
   :header-rows: 1

   * - Figure
     - Meaning
   * - rise_mean_ps, fall_mean_ps
     - Mean slave delay
   * - rise_sd_ps, fall_sd_ps
     - Sample standard deviation of the slave delay (n - 1 in the divisor)
   * - rise_worst_seed, fall_worst_seed
     - Seed whose error is largest in magnitude
   * - rise_worst_error_ps, fall_worst_error_ps
     - Signed error of that seed
   * - rise_seeds_past_limit, fall_seeds_past_limit
     - Seeds whose error exceeds the limit in magnitude
   * - seeds_past_limit
     - Seeds past the limit on either edge, each counted once
   * - spread_limit_ps
     - The limit, 6 ps

On the third interpolator (commit c4cad87, ``make slave-seeds`` outside CI, 2,911 s of CPU on two
workers while CI ran beside it) every lock held at the start code of 286, and two seeds put the slave's
falling delay more than 6 ps long, the worst seed 83 at 7.41 ps. No rising delay missed.

.. list-table:: 100 seeds at ss, third interpolator (make slave-seeds, schematic)
   :header-rows: 1

   * - Edge
     - Mean (ps)
     - Standard deviation (ps)
     - Worst seed, error (ps)
     - Seeds past 6 ps
   * - rising
     - 62.34
     - 2.39
     - 24, +5.42
     - 0
   * - falling
     - 62.84
     - 2.31
     - 83, +7.41
     - 2

The means now lie within 0.4 ps of 62.5 ps, but the spread is as large as on the second cut, against a
sigma of 1.2 ps that 100 seeds need to pass nine times in ten (Design review, DR29). ``make
slave-spread`` (scripts/slave_spread.py) shifts the threshold of every device of the slave and its
code-0 copy by one sigma alone, of every device of the master line and the replica at the lock, and
draws seeds on pd_window alone, at ss. On the second cut it gave the slave's own devices 2.26 ps rising
and 1.60 ps falling, the lock 0.73 and 0.92 ps and the rounding of the slave code about 0.2 ps, 2.39 and
1.86 ps in all against the 2.61 and 2.07 ps of its 100 seeds. About 95% of the slave's own variance lies in
the turn and return gates of ladder stages 0 to 2, whose pull-ups have one fin, and about 3% in the
interpolator. The code-0 copy does not cancel them, because it turns at another stage and the edge passes
other inputs of the same gates. It has not been run on the third interpolator (slave: a uniformly wider
ladder changes the line's step and its edge balance, in the failure notes).

``make slave-seeds`` ran the 100 seeds at ss on the final second cut (commit 336ee07, ``python3
benches/slave.py --full ss --part seeds --workers 2``, 5,716 s of CPU, before the detector and slave
runs were shortened and before the part printed its spread). Every lock held, at master codes
275 to 297, and the slaves sat at codes 69 to 74. Ten seeds put the slave more than 6 ps from 62.5 ps,
nine of them on a short rising edge and one on a falling edge 6.07 ps long. The worst, seed 86, ran
10.44 ps short on its rising edge. The
rising delay averaged 59.82 ps with a standard deviation of 2.61 ps and the falling delay 62.41 ps and
2.07 ps, so the rising mean lies 2.7 ps short, where the interpolator steps least at the start of a
segment (slave: the rising edge short at ss on the second cut, in the failure notes). The other parts
of ``make slave-full`` have not been run on the second cut. On the first cut
(commits af8942c to 3f5978b and e966d24) every part ran at every corner: the full sequence locked within
one code of the code table's lock code at each corner, the replica offset cases kept the slave within
3.27 ps, and of the 100 seeds at each corner only seed 56 at ss missed, at 6.28 ps on its rising edge
(slave: one mismatch seed of 100 at ss past 6 ps, in the failure notes). The first cut's seeds at ss
gave a rising delay of 62.30 ps mean and 1.99 ps standard deviation, and a falling delay of 61.78 ps
and 1.22 ps.
