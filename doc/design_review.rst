Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
who worked concrete failing cases through it. A second reading of the plan later added cases R1 to R5,
and a review of the plan after the first lane added DR9 to DR13.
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
     - Every centre lies between a quarter and three quarters of the master code, the sweep covers
       one strobe period, and the edges are found again after a one-UI move.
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
       run of zeros: 2.9% at tt, 0.4% at ss and 5.5% at ff with the near-route legs (58.8 ohm at tt).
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

Noted since the plan: the untracked strobe path from the receiver pads to the rising sampler clock at
code 0 measures 115 ps at tt, 164 ps at ss and 84 ps at ff (bench model, strobe-path run), against about
90 ps at ss in the plan. Its supply jitter over 15 mV either side of the corner's supply is 7.2 ps at tt,
10.5 ps at ss and 4.5 ps at ff, so at ss it exceeds the 8 ps that the budget allots. The timing margin
at ss still holds (0.459 UI), because the peak-distortion eye closes by about 32 ps rather than the 45 ps allotted.
