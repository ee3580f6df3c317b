Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
who worked concrete failing cases through it. A second reading of the plan later added cases R1 to R5,
a review of the plan after the first lane added DR9 to DR13, a review of the master DLL and corners
added DR14 to DR26, and a review of the flow and the second cut of the line added DR27 to DR31.
Each finding, its fix and the test or run that covers it are listed below. Where the covering part is not
built yet, the row names the part that will bring it, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - The DLL search halved its step only at a direction change and declared lock at step 1. With a
       dead-zone detector the search stops inside the window at step 2 or 4 and never declares lock.
       At code 0 the replica puts the detector exactly at zero phase.
     - The sweep from code 0 ignores the detector until its output has changed sign once, lock is
       declared after NUM1 in-window decisions at any step, the dead zone is one to three fine codes
       wide, and a lock time-out sets a failure flag.
     - Logic bench, cases dll_dead_zone (dead zones of 0.5, 1.5 and 3 fine codes at fractional lock
       points on ss and ff tables) and calibration_unreachable (stopped strobe, line shorter than a
       period, both ending in the failure flag).
   * - DR2
     - high
     - Training chose the shorter of reaching back or moving one UI, so a centre could fall anywhere
       from 0 to 125 ps. With a 90.5 ps untracked path and +40 ps skew the left eye edge lies below
       code 0.
     - Every centre lies between a quarter and three quarters of the master code and the sweep covers
       one strobe period. The edges were first found again after a one-UI move; the logic now keeps
       the eye one UI on from the same sweep, measured there on the line, nearest half the master code.
     - Logic bench, case untracked_through_ui (the untracked delay stepped through one UI, and a
       directed case with the centre at 12 ps). Bench model trains all 18 pins at every corner.
   * - DR3
     - high
     - Slave controls from core flops at an arbitrary phase could switch a coarse boundary under an
       edge, read a transient code or lose an edge, which slips the deserialiser by two bits.
     - Each line registers its controls on a clock taken from its own output, the fine code is a
       thermometer so one step moves one wire, and offsets change one code an update.
     - Bench code_change at every corner: rx_bit's slave line with its register and the sampler clock
       path, 16 loads across one coarse boundary in use at 16 phases of the running strobe, edges
       checked against runs without steps (row code_change_bad_edges). Every load crossed and no edge
       was lost or doubled, but each boundary step moved an edge by about a coarse step (48, 108 and
       35 findings at tt, ss and ff, pulses down to 68% at ss). The row stands in signoff/pending
       (Failures, a coarse boundary step gives an edge in flight a mixed code).
   * - DR4
     - medium
     - A trained offset that held the one-UI move and the untracked path in fixed codes drifted
       7.4 ps after a 40 °C rise, and supply noise on the untracked path had no budget line.
     - Slave code is round(master/4) + k·round(master/2) + offset, a 7 ps supply-jitter line is in
       the budget, and the logic asks for retraining when the master code has moved 3%.
     - Logic bench, case drift_after_training (see DR11). Bench model takes the supply-jitter line
       from the strobe-path run at the corner's supply and 15 mV either side.
   * - DR5
     - medium
     - The second divider of tx_ser8 got no clock edge during a synchronous reset, so ck1 could leave
       reset in either of two phases and the word source would hit the capture edge.
     - clk_div2 has an asynchronous reset, and the lane times its word sources from the simulated ck1.
     - Bench tx_reset at every corner, with .ic forcing every state of both dividers and with none
       (rows tx_reset_phase and tx_reset_cases: 0 of 5 cases in the wrong phase at tt, ss and ff).
       The lane benches take ck1 from a simulation of tx_ser8.
   * - DR6
     - medium
     - The slave bench's CPU allowance was a third of what the full lock sequence needs on the
       transistor detector.
     - The full sequence runs once a corner at nominal, each seed starts from the corner's lock code,
       and the bench is allotted 70 core-minutes.
     - Bench slave: one lock at ff was timed before the bench was written (3 detector runs, 63 CPU s).
       Every lock in CI starts from the corner's lock code with a step of 4, and the full sequence
       from reset runs once a corner in ``make slave-full``. CI prints the bench's CPU (Slave
       reference).
   * - DR7
     - medium
     - With all three 1.5 mm lines rising together and a 34 ohm driver at ff, overshoot reached about
       17% against the 15% limit.
     - The driver has four legs set per route, and the near route uses an impedance between the odd-
       and even-mode impedance.
     - Bench lane15 at every corner, with the victim and both neighbours rising together after a long
       run of zeros, the neighbours from PWL sources behind 59 ohm (review_DR21): 2.8% at tt, 0.4% at ss
       and 5.4% at ff with the near-route legs (58.8 ohm at tt), CI run of e2386a7.
   * - DR8
     - low
     - The energy budget charged the victim line on half the bits instead of a quarter.
     - Budget corrected to 0.50 pJ a bit.
     - Bench lane6 prints the energy of each block beside the total. At tt the driver with the victim
       line takes 0.137 pJ a bit.
   * - R1
     - high
     - A control register clocked from the line's output switches a fixed time after an output edge,
       while edges pass the turnaround stage of coarse step n about 19n ps (ss) after entering, so some
       coarse boundary in the range in use switches with an edge inside its stage.
     - Time each coarse control from the edge passing its own stage. Not built: the code-change run
       showed that the fault is a mixed code rather than a stage switching under its edge, which that
       change does not remove. The register that gives the coarse control and the fine code to the
       same strobe edge is not built.
     - Bench code_change (one boundary a corner in CI) and ``make code-change-all`` (every coarse
       boundary in use at 16 phases, 19, 12 and 8 boundaries at ff, tt and ss): every boundary fails
       at every corner, none loses or doubles an edge (Code change under a running strobe). Pending
       as review_R1.
   * - R2
     - high
     - A self-synchronising PRBS checker passes at any bit slip, so pins can train to zero errors
       while their words sit two or eight bits apart.
     - After centring, a marker word is sent on all pins and each pin is slipped by bits and words
       until it matches.
     - Logic bench, case word_alignment (every slip from 0 to 15 bits, bus inversion on).
   * - R3
     - high
     - Automatic retraining at a 3% code change sweeps a slave through the eye under live traffic and
       then fails on user data.
     - The 3% threshold raises a request only; training starts when the user grants it with PRBS
       running, received data is held invalid, and the old offsets are restored on failure.
     - Logic bench, case retrain_failure (request raised, nothing before the grant, the failed pin
       walked back to its old k and offset).
   * - R4
     - high
     - With replica mismatch the detector can change sign right after code 0, so the search counts
       the next change at 125 ps as 360 degrees and can lock at half a period.
     - Arm the search after a steady late reading, then require late-to-early followed by
       early-to-late, and never accept lock at the opposite reference edge.
     - Logic bench, case opposite_edge (replica 6 ps longer and 6 ps shorter than the master's zero
       code), judged with dll_dead_zone and calibration_unreachable in the project's row
       dll_controller_cases. The planted fault tests/faults/logic_sweep_arms_on_any_reading.patch,
       which arms the search on its first reading, fails that row in CI. On transistors, ``make
       slave-r4-tt``, ``slave-r4-ss`` and ``slave-r4-ff`` ran dll_ctrl from reset with the replica's
       zero-code delay about 6 ps longer and shorter than the master's: no lock at half a period at any
       corner (Slave reference, Recorded runs).
   * - R5
     - medium
     - Lock declared with the step still at 8 lets a later correction move the master by 8 codes and
       a slave by 6 in one update.
     - Reduce the step to one code before declaring lock and keep it at one while locked.
     - Logic bench, cases dll_dead_zone and retrain_failure, which check that no line moves more than
       one code an update.
   * - DR9
     - high
     - At ss the lock point fell between two codes (278.4) with a dead zone of half a code, so no
       decision was in-window, the loop dithered at step one and the lock time-out fired.
     - dll_ctrl declares lock once the step is one and NUM1 consecutive decisions are in-window or
       reversals of the previous move, and the filter holds the code after lock.
     - Logic bench, case dll_dead_zone: dead zone of 0.5 code at fractional lock points, and a table
       with a 4 ps step at the ss lock point, each locking inside the time-out with no code change
       after lock.
   * - DR10
     - high
     - The one-UI move changed k, so a slave jumped round(master/2) codes in one load, across up to ten
       coarse boundaries under a running strobe, and a failed retraining restored the old code in
       another jump.
     - The code that reaches a line moves by at most one code an update, whatever its target does.
       k and the offset are swapped in one update that keeps their sum.
     - Logic bench, case retrain_failure, with every line checked for one code an update throughout.
       On transistors a single one-code step across a coarse boundary still moves an edge by a coarse
       step (bench code_change, see DR3).
   * - DR11
     - medium
     - The untracked strobe path (165 ps at ss) is longer than one UI, so with k of 0 or 1 the offset
       held most of it in fixed codes and a bit drifted 6 to 12 ps after a 40 °C rise.
     - k runs from 0 to 3 and is chosen from register u, which holds the untracked path in line codes.
       The supply-jitter line is simulated at 15 mV about each corner's supply.
     - Logic bench, case drift_after_training (line and untracked delays grown 4.5% after training on
       ss tables, each centre to move at most 3 ps). It misses after three recorded attempts: 3.87 ps on
       a synthetic ss table whose interpolator bows by 1.15 ps, and on the ss table measured on
       transistors 2.56 ps at 4.5% growth but 3.63 ps at 2% and 5.95 ps at 3.4%, below the retraining
       threshold (doc/logic.rst, Drift after training). The row logic_bench stays pending. Bench model
       takes the supply-jitter line from the strobe-path run at 15 mV either side of the corner's
       supply.
   * - DR12
     - high
     - The slave bench as first ordered (full sequence from code 0 at every corner, R4 on transistors,
       30 seeded locks) would cost 320 to 490 core-minutes.
     - In CI every lock starts from the corner's lock code with a step of 4, and the full sequence and
       the R4 cases on transistors are a recorded make target.
     - Bench slave at every corner: nominal and 10 seeds, each lock from the table's lock code with a
       step of 4, the detector's decisions from transistor runs fed to dll_ctrl in Icarus (rows
       slave_quarter_period and slave_mismatch_seeds). ``make slave-full`` ran the full sequence from
       reset at tt, ss and ff, the R4 cases and 100 seeds a corner (Slave reference, Recorded runs).
   * - DR13
     - high
     - The CI ceilings sat below the plan's own allotments, about 175 minutes on a two-core machine at
       the end against CI's 120.
     - The CPU table is rebuilt with every bench's block simulations and fault reruns: 120 core-minutes
       after the logic and model, 170 after the master, 210 at the end.
     - CI prints each bench's CPU and wall time and their total in core-minutes
       (scripts/bench_times.py). The clean-clone CI run of commit f327ae5 took 112.0 core-minutes of
       bench CPU against the 170 after the master DLL, with the slave bench at 21.8 and the code-change
       run at 8.0 (README, Results).
   * - DR14
     - high
     - Both interpolator inputs come from one turn (late is early through one more stage), so a coarse
       boundary step changes a stage's control, fsel and 15 fine wires in one load. An edge that passed
       the stage before the load and reaches the interpolator after it mixes the old coarse setting with
       the new fine code and leaves 31 codes off. At ss an edge needs up to 150 ps from stage 6 to the
       interpolator, more than the 125 ps between edges, so no timing of the register can avoid it. The
       half boundary (codes 15 and 16) was never stepped.
     - Two return chains one coarse step apart, A turning at even stages and B at odd ones, mixed with
       zero-weight switching. The fine code is reflected in odd segments, a boundary step is two loads
       (the last weight wire, then the idle chain's turn), and no load changes a weight wire together
       with a turn or fsel.
     - Bench code_change at every corner steps the second cut across a coarse boundary in use at 16
       load phases and a half boundary at 8, each step as two loads in the logic's order: 0 edges lost,
       doubled, cut short or moved by more than one code at tt, ss and ff (row code_change_bad_edges,
       Code change under a running strobe). Logic bench case slave_load_order checks every slave load
       against the order, with planted slips that fail it (tests/test_logic_faults.py, own row
       logic_load_order). ``make code-change-all`` on the final line is a recorded run (DR26).
   * - DR15
     - high
     - rx_strobe drives 20 lines (18 slaves, the master and the replica), but every bench loads it with
       one. With the other 19 line inputs on it at ss, the untracked path grew from 164 to 213 ps, the
       duty-cycle error from 1.3 to 8.7 ps against the 4 ps of the budget and the supply jitter from
       10.5 to 13.6 ps, and the strobe's edges slowed to about 60 ps.
     - dqs_tree carries rx_strobe's output on a trunk across the slices, modelled as an RC ladder from
       the RC table of the kit's flow platform, with the repeaters that the edges need and a tap buffer
       for each line. Every bench that holds rx_strobe drives the tree as built with its slave on the
       far tap, and the budget's supply-jitter line is 16 ps.
     - The strobe-path run of bench model still loads rx_strobe with one line. Not built: dqs_tree, and
       the strobe-path run through it at every corner with a duty-cycle row of its own (at most 4 ps),
       from which the model takes the path, the duty-cycle error and the supply jitter. The strobe
       distribution brings them. Pending as review_DR15.
   * - DR16
     - medium
     - The master locks rising edges only, and the line's rising and falling delays part at small
       codes. The nominal slave at tt ran 61.17 ps rising and 59.87 ps falling, seed 10 at tt 63.61 and
       57.83 ps, and at ss with doubled wires a falling edge came 8.14 ps short of 62.5 ps. The model's
       duty-cycle item held the strobe path's error alone.
     - The return stacks are ordered so that rising and falling steps match. The code table carries
       both edges, the model's duty-cycle item adds the line's own difference between its edges at the
       trained code, and the slave row is judged on both edges.
     - The second cut's stages pair a fall and a rise on either edge (Delay line, Ladder). Bench
       delay_line judges fine_step, monotonic and delay_range on the worse edge at every corner, the code
       table carries both edges (table and table_fall), the logic's line model judges a pin on both edges,
       and bench slave judges slave_quarter_period on the worse edge. Not built: the model's duty-cycle item
       with the line's own edge difference at the trained code, which comes with the strobe distribution.
       ``make wire2`` on the final line is a recorded run (DR26). Pending as review_DR16.
   * - DR17
     - medium
     - The return gates have their slow series device at the output on even stages only. At ss the
       rising steps at boundaries switched by even stages (into codes 32, 96, 224 and 288) read 3.08 to
       3.19 ps against about 2.4 ps at the others, code 32 falls 0.11 ps below code 31 at ff (0.47 ps at
       ff, 125 °C and 0.665 V), and the largest step reaches 4.37 ps at ss and -40 °C.
     - The stacks are ordered as in DR16, so that even and odd stages step alike. With the two chains
       of DR14 a coarse boundary step is an ordinary wire step.
     - Bench delay_line at every corner on the second cut: no reversal at tt, ss or ff and a largest
       step of 1.28 ps at ss on the falling edge (rows monotonic and fine_step). Static runs of partial code
       ranges at ss and -40 °C and at ff, 125 °C and 0.665 V found no reversal and a largest step of
       1.16 ps (Delay line, Measured figures). ``make -k crossed`` is not yet repeated on the second cut,
       so crossed_slow_cold_fine_step and crossed_fast_hot_low_monotonic stay in signoff/pending (DR26).
       Pending as review_DR17.
   * - DR18
     - medium
     - No case fails without the rule that declares lock only at a step of one, because the lock state
       moves one code whatever the step and the bench never reads the step at lock, though R5 names
       dll_dead_zone. That case holds 1 us after lock and ends before the probe of a held lock (HOLD
       of 1,024 decisions, about 8 us) moves the master and the slaves. Received words were marked
       valid two clocks after training ended, while the word path was still settling.
     - Lock is declared only at a step of one, and a case fails otherwise. The probe moves the master
       by one code and back, and the slaves by at most one code an update. Words are marked valid only
       once the word path has settled after training, at least the FIFO's latency.
     - Not built: logic cases for the step at lock, for dll_dead_zone held past the probe with every
       line checked for one code an update, and for the first valid word after training, each shown to
       fail on a copy with its slip planted. The repairs of the logic that come with the strobe
       distribution bring them. Pending as review_DR18.
   * - DR19
     - medium
     - Yosys maps the logic to 50,731 generic cells with 8,519 flip-flops (Logic of the slice, Lint and
       synthesis), five times the register-heavy block that the flow's notes quote for ASAP7, so the
       48 core-minutes allotted to the flow are unproven. The core's toggles pass between ck1 and ck
       through single flip-flops, which are timed only if ck is declared as generated from ck1.
     - The flow's constraints declare ck as a generated clock of ck1 in one clock group. ck_dll and wck
       cross only through the Gray and two-flop synchronisers, constrained by a datapath-only maximum
       delay. The mapped cell count and the flow's CPU are measured before the bench, and the logic is
       made leaner if the flow does not fit, never run on fewer pins.
     - flow/constraint.sdc declares ck as generated from ck1 and bounds the crossings with
       set_max_delay -ignore_clock_latency and no hold check. ``make flow`` was measured three times
       (Logic of the slice, Layout): the first logic (55,538 LVT cells) took 59 core-minutes before
       detailed routing and 128 in its first pass; the leaner logic (35,927 cells, every pin kept) 40
       and 97; the same logic with its lane hardened once as a block and placed 18 times took 13.6 for
       the lane, routed with no violation, and 17.5 and 79 for the top, against 48 for the whole flow.
       The logic partitioned along the slices (DR27) is bench flow of CI and meets its rows, but the
       flow took 118.0 core-minutes in the CI run of 511cdc1 against 45, so the finding stands and this
       row is listed in signoff/pending.
   * - DR20
     - low
     - pd_window's divide-by-8 is clocked from ref itself, so the load on ref and its edge alternate
       with the divider's state. fb less ref alternated between -0.44 and -0.29 ps at tt, beside an early
       window edge at -0.28 ps, and the slave bench reads a decision at whichever parity the divider
       takes after a cold start.
     - The divider is clocked from a buffer of ref, and decisions are read at the parity that ck_dll
       uses.
     - Bench pd_window measures the dead zone at every corner (rows pd_window_dead_zone_min and
       pd_window_dead_zone_max) with the divider clocked from ref. Not built: the buffered divider
       clock, its check in bench pd_window and a test that the slave bench reads at the parity of
       ck_dll. The repairs of the benches that come with the strobe distribution bring them. Pending as
       review_DR20.
   * - DR21
     - low
     - The neighbour sources keep the driver's tt impedance at every corner (43 ohm on the 6 mm route),
       while the driver measures 32 ohm at ff. lane15 at ff gave 6.3% overshoot with 44 ohm neighbours
       against 5.4% with the tt impedance.
     - The neighbours follow the driver's impedance at the corner, or are instances of tx_driver.
     - Benches lane15 and lane6 at every corner. Not built: neighbours at the corner's driver
       impedance, which the repairs of the benches that come with the strobe distribution bring.
       Pending as review_DR21.
   * - DR22
     - high
     - Walking every line by one code an update, the master included, as the plan first had it, stops the
       lock. dll_ctrl raises its code by S_INIT (8) a cycle and fails on range past code 1023 at cycle
       127, when a walked master line would stand near code 120, short of the 180-degree point (about 140
       codes at ss, 208 at tt and 310 at ff), so every corner would end in a range failure.
     - code_dec drives the master line in one load for each controller code, because its edges reach
       only pd_window and the filter drops a disturbed decision. Only the slaves are walked.
     - code_dec loads the master's controls whole on each ck_dll cycle in which the code changes.
       Logic bench case master_load locks the master through those controls on the ss and ff tables and
       holds it, checking the line's controls against the controller's code on every cycle, with a planted
       slip that walks the master and fails it (tests/test_logic_faults.py, own row logic_master_load).
   * - DR23
     - high
     - The register's latches have no reset and reach code 0 only because each settles low as the
       supply ramps. With two independent chains, a power-up state with A turning at stage 0 and B at
       stage 7 puts the interpolator's inputs 134 ps apart at tt, 9 ps from anti-phase. The output then
       carries runts, the register that it clocks never loads, and the master times out after every
       reset.
     - The register resets asynchronously to code 0 (A at stage 0, B at stage 1, all weight on A) from
       rx_bit's rstb and from a reset input of dll_master.
     - The register resets asynchronously from rstb (rx_bit) and from dll_master's reset input
       (Delay line, Register and reset). Bench line_reset at every corner starts the line with chain A at
       stage 0 and chain B at stage 7 and load low, releases rstb with code 0 held and requires full-swing
       output edges within three periods that match a line started at code 0 (own rows of line_reset).
   * - DR24
     - medium
     - With 32 stages and the extra late stage removed, the last segment has no later turn, so codes
       993 to 1023 do not exist, while the range row, the clamps and the range check use 1023. At the
       half boundary the first cut's decode moves fsel together with 15 weighted wires in one load,
       which breaks zero-weight switching.
     - The line has 33 stages. The middle phase is the shared state at the half boundary, so the fine
       code is also reflected in the upper half of each segment and fsel switches only an input that
       carries no weight.
     - Bench delay_line measures code 1023 of the 33-stage line at every corner (row delay_range). The
       code map reflects the fine code in odd segments and in the upper half (scripts/line_code.py and
       slice_pkg, checked code by code in tests/test_tb_code_map.py), code_change steps a half boundary at 8
       phases, and the logic's slave_load_order case checks the loads at every half boundary crossed.
   * - DR25
     - medium
     - The half boundary adds a stepped run and two runs without steps to code_change, and the second
       chain adds half as many devices again to the line. code_change would take about 21 core-minutes
       against 14 allotted, and delay_line about 21 against 20.
     - The half boundary runs at 8 phases. code_change and delay_line are allotted 20 and 21
       core-minutes, and lane15, tx_reset and the model are trimmed so that the total stays at 210.
     - CI prints each bench's CPU and wall time and their total (scripts/bench_times.py). In the
       clean-clone CI run of 336ee07 on the second cut, on a host that ran the 100-seed slave run beside it,
       code_change took 39.7 and delay_line 39.8 core-minutes against 20 and 21, the slave bench 66.1 against
       32, and the whole run 335.2 against 210. In the clean-clone CI run of 511cdc1, with the flow, the
       benches took 308.9 core-minutes: code_change 21.9, delay_line 21.1, slave 38.2, lane6 48.5, the
       model 24.6 and the flow 118.0 (README, Results). With the line's fine codes replayed on the
       interpolator, the slave's detector runs stopped after their last reading and code_change's loads
       in one deck a boundary, the clean-clone CI run of e2386a7 took 230.6: delay_line 15.3, code_change
       13.6, slave 32.2, lane6 37.0, the model 17.3 and the flow 90.3. The finding stands for the flow, the
       lane and the slave. Pending as review_DR25.
   * - DR26
     - high
     - On the line with two chains the recorded runs of the corners grow to about 930 core-minutes (100
       seeds a corner about 290, every coarse and half boundary about 350, doubled wires about 70,
       crossed corners about 55, and a CI run about 165), which cannot be done beside the redesign.
     - The second cut meets its CI rows and runs 100 seeds at ss only. The recorded runs on the final
       line and tree are a later part of the plan, and the items of the redesign stay pending under
       their own names until then.
     - ``make slave-full`` (the seeds at each corner), ``make code-change-all``, ``make wire2`` and
       ``make -k crossed``, each recorded in the docs with its command. The first cut's runs are in
       Master lock and slave delay (Recorded runs), Code change under a running strobe (Every boundary
       in use), the datasheet (Doubled wire loads) and Crossed corners. The recorded runs on the final
       line and tree are not yet made. Pending as review_DR26.

   * - DR27
     - high
     - The flow's rows stood as out of reach after three floorplans of one partition, although a remedy
       was never tried. The top gathered about 60 wires from every lane into the shared trainer,
       registers and checker and sent about 100 broadcasts along the strip, 281 mm of wire, and left
       8,091 violations after a first pass of detailed routing of 79 core-minutes, where the lane alone
       routed cleanly in 13.6. The strip was also 392 um long while the slices sit on a 40 um pitch, so
       each lane's slice wires would have run up to 330 um sideways.
     - The lanes sit on the slices' 40 um pitch. Every signal between a lane and the rest is a narrow
       broadcast, a chain from lane to lane registered every third lane, or a lane's own port, and each
       lane splits its own centre and computes its own goal.
     - Bench flow in CI (rows flow_setup_slow to flow_route) hardens pin_lane, places its 18 copies on the
       40 um pitch and routes the top, and prints the top's routed wire length, its cells and the CPU of
       every stage. In the CI run of 511cdc1 the lane and the top route with no violation, and the worst
       slack is +13.8 ps (setup) and +17.6 ps (hold) at the slow Liberty and +163.9 ps and +3.4 ps at the
       fast one (Logic of the slice, Layout).
   * - DR28
     - high
     - A bow of 1 ps a segment does not hold the drift case at 3 ps. At ss with k = 2, a 40 ps skew and a
       growth of 4.5%, the bow adds 1.25·[b(M') − b(M)] + [b(c) − b(c')] to the 1.8 ps of the growth itself,
       which gives 4.6 to 4.9 ps at 1 ps of bow, 2.9 to 3.2 ps at 0.5 ps and 2.2 to 2.5 ps at 0.25 ps. The
       synthetic ss table, 1.20 ps from each chord, already gives 3.48 ps.
     - The bow of each swept segment is held to 0.5 ps on either edge by a row of the project's own. The
       drift case runs on the measured table of every corner, and the retraining threshold may be lowered
       until it holds, with the case run at the largest growth that requests no retraining as well as at
       4.5%.
     - Bench delay_line prints the bow (own row delay_line_bow, at most 0.5 ps). The third interpolator
       brought it from 2.8 ps to 0.69 ps at ss and 0.63 ps at tt in runs of the bench outside CI, so the
       row is pending as slice:spec:delay_line_bow (Delay line, Measured figures). The logic bench's
       drift case runs on the tt, ss and ff tables of that line (``make line-tables``) and holds at the
       threshold of 1/32, with centres moved at most 1.50 ps at the largest growth without a request
       (Logic of the slice, Drift after training).
   * - DR29
     - medium
     - A slave sigma of 1.5 ps with 1 ps of bow and 1 ps of lock error leaves 4 ps, 2.67 sigma. One seed in
       260 misses 6 ps, so a run of 100 seeds fails on one edge in 32% of runs and on either edge in about
       half.
     - The slave's sigma under mismatch is held to 1.2 ps on either edge at ss, so that 4 ps is 3.3 sigma
       with the bow at 0.5 ps and 100 seeds pass nine times in ten.
     - ``make slave-seeds`` at ss prints the sigma of both edges. On the third interpolator the 100 seeds
       gave 2.39 ps rising and 2.31 ps falling (commit c4cad87, outside CI), and 2 seeds missed 6 ps,
       against 10 on the second cut. ``make slave-spread`` puts the spread in the first stages of the
       ladder, not in the interpolator, and the wider ladder that it calls for is not built (Master lock
       and slave delay, Recorded runs). Pending as review_DR29.
   * - DR30
     - high
     - Keeping about 100 broadcasts (about 57 mm of trunk with a drop into every lane) and adding about 58
       chain bits (about 23 mm) would leave the top's detailed routing at about 22 core-minutes or more
       after the 31 spent on the lane and the top's global routing, so the flow would land near 55
       core-minutes against 48, in a CI run that already took 313 core-minutes without it.
     - The broadcasts are narrowed to the training phase, the master code, u, the pattern select and
       mode and the register selects, and each lane runs its own sweep counter and training PRBS. The
       top's wire between the lanes and the shared logic stays under about 60 mm. The partitioned flow is
       measured outside CI before it becomes a bench of CI.
     - The flow bench prints its CPU and the top's routed wire length, and CI prints each bench's CPU. In
       the CI run of 511cdc1 the top's routes came to 130.85 mm and the flow to 118.0 core-minutes on four
       threads, against about 60 mm and 45 planned, so the finding stands. The broadcasts and their
       stages take about 33 mm and the chains about 7 mm, but the user data between each byte's lanes and
       its bus-inversion encoder take about 61 mm (design failure note on the flow's CPU). Pending as
       review_DR30.
   * - DR31
     - medium
     - A request that goes out on a broadcast and is answered on a chain takes 5 to 8 clocks. A register
       read one clock after its address changes returns another lane's code, the checker moved from one
       pin to the next relocks on the old pin's words still in the chain and then trails by a word, and a
       lane that fails in the last clocks of training reaches any failed after train_done and valid words
       are raised.
     - One read latency for every register, the worst round trip (7 core clocks), with the benches
       reading after it. The checker is held in resync for a round trip after its pin changes. train_done
       and valid words follow a round trip after the lanes' hand-off.
     - Logic bench cases register_round_trip (reads of pins 17, 0, 8, 9, 0 and 17 back to back, each
       field against the lane's own state), checker_moves (the checker moved between pins 9, 17, 12 and 17
       while PRBS runs, no error counted and one injected error counted once) and late_lane_failure (pin
       17 two words late fails at its hand-off, and train_done, STATUS and FAILED show it together while
       rx_valid stays low), under an own row (logic_round_trip). tests/test_logic_faults.py shows each
       failing on a copy of the RTL with its slip planted: the lane's read word registered, the checker's
       resync held for one clock, and train_done raised on entering FINISH.

Noted since the plan: the untracked strobe path from the receiver pads to the rising sampler clock at
code 0 measures 115 ps at tt, 164 ps at ss and 84 ps at ff (bench model, strobe-path run), against about
90 ps at ss in the plan. Its supply jitter over 15 mV either side of the corner's supply is 7.2 ps at tt,
10.5 ps at ss and 4.5 ps at ff, so at ss it exceeds the 8 ps that the budget allots. The timing margin
at ss still holds (0.459 UI), because the peak-distortion eye closes by about 32 ps rather than the 45 ps allotted.
