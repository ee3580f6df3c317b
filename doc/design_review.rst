Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
who worked concrete failing cases through it. A second reading of the plan later added cases R1 to R5.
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
     - Logic bench with dead zones of 0.5, 1.5 and 3 codes and a stopped strobe. Comes with the logic
       (dll_ctrl), which is not built yet.
   * - DR2
     - high
     - Training chose the shorter of reaching back or moving one UI, so a centre could fall anywhere
       from 0 to 125 ps. With a 90.5 ps untracked path and +40 ps skew the left eye edge lies below
       code 0.
     - Every centre lies between a quarter and three quarters of the master code, the sweep covers
       one strobe period, and the edges are found again after a one-UI move.
     - Model training with the untracked delay stepped through one UI. Comes with the model and the
       logic (train). The lane bench already places its static slave code in that range.
   * - DR3
     - high
     - Slave controls from core flops at an arbitrary phase could switch a coarse boundary under an
       edge, read a transient code or lose an edge, which slips the deserialiser by two bits.
     - Each line registers its controls on a clock taken from its own output, the fine code is a
       thermometer so one step moves one wire, and offsets change one code an update.
     - The delay line is built with a latch register opened by its own output while load is high, and
       with the thermometer fine code. The transistor run that steps codes under a running strobe
       comes with the logic and is pending.
   * - DR4
     - medium
     - A trained offset that held the one-UI move and the untracked path in fixed codes drifted
       7.4 ps after a 40 °C rise, and supply noise on the untracked path had no budget line.
     - Slave code is round(master/4) + k·round(master/2) + offset, a 7 ps supply-jitter line is in
       the budget, and the logic asks for retraining when the master code has moved 3%.
     - Model case trained cold and scored hot, and a strobe-path supply simulation. Comes with the
       model.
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
     - CI prints each bench's CPU and wall time. The slave bench comes with the master DLL.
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
     - Time each coarse control from the edge passing its own stage. Not built yet.
     - A transistor run stepping a running slave across every coarse boundary in use, counting edges.
       Pending with the code-change test.
   * - R2
     - high
     - A self-synchronising PRBS checker passes at any bit slip, so pins can train to zero errors
       while their words sit two or eight bits apart.
     - After centring, a marker word is sent on all pins and each pin is slipped by bits and words
       until it matches.
     - Logic bench with different divider and FIFO start phases on each pin. Comes with the logic.
   * - R3
     - high
     - Automatic retraining at a 3% code change sweeps a slave through the eye under live traffic and
       then fails on user data.
     - The 3% threshold raises a request only; training starts when the user grants it with PRBS
       running, received data is held invalid, and the old offsets are restored on failure.
     - Logic bench case with a code drift during traffic. Comes with the logic.
   * - R4
     - high
     - With replica mismatch the detector can change sign right after code 0, so the search counts
       the next change at 125 ps as 360 degrees and can lock at half a period.
     - Arm the search after a steady late reading, then require late-to-early followed by
       early-to-late, and never accept lock at the opposite reference edge.
     - Start from code 0 with zero-delay mismatch of both signs. Comes with dll_ctrl and the slave
       bench.
   * - R5
     - medium
     - Lock declared with the step still at 8 lets a later correction move the master by 8 codes and
       a slave by 6 in one update.
     - Reduce the step to one code before declaring lock and keep it at one while locked.
     - Logic bench drifting the delay after an early in-window hit, checking that no slave moves more
       than one code. Comes with the logic.

Noted since the plan: the untracked strobe path from the receiver pads to the rising sampler clock at
code 0 measures 115.7 ps at tt, 165.1 ps at ss and 84.2 ps at ff (signoff run, bench lane6), against
about 90 ps at ss in the plan. The lane still places every slave between a quarter and three quarters of
the strobe period, but the supply-jitter line of the timing budget scales with this path and is to be
taken from the strobe-path block simulation when the model is built.
