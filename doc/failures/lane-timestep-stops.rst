lane6: time-step stops under the trapezoidal rule
=================================================

Once lane6 ran at the codes that the logic trained on the model, its deck stopped with "Timestep too
small" at every corner with the whole slave line and the driver enables straight on the gates: at tt at
7.74 ns and at ss at 2.49 ns, each the end of a falling ck4 edge, and at ff at 6.52 ns. With 1 kohm
between every static enable source and its gates, as the code lines already have, the lane ran to its
end at tt and ss. At ff it still stopped at 6.52 ns under the trapezoidal rule at a 2 ps largest step
and at 13.78 ns under gear, and ran only under the trapezoidal rule at 1.5 ps. The same resistors
slowed the transmit timing run of lane15 at tt (gear) from under three minutes to more than 20 CPU
minutes, so only the lane deck carries them (benches/lane.py, transmit_side).

ngspice names the first node that fails its convergence test, and ck4 is the first node of the deck that
no source holds. With the reference source moved ahead of the clock sources, the same stop named vref at
the same moment. The name therefore says nothing about where the trouble lies. The stops did not move
with the KLU solver, with itl4 at 50 or with the enable sources rising with the supplies, but they come
and go with the trained code and with any change to the deck or to the integration setting, and none was
traced to a device. At every stop that was examined (0.29, 0.51 and 6.52 ns) the falling-edge sampler of
rx_bit was evaluating, after steps of 2 ps or, at 6.52 ns, after a corner of a neighbour's PWL edge. At
6.52 ns the enable complements inside the complement strobe driver (en0_b to en3_b) also sat 0.14 to 0.21
V below ground.

.. list-table:: Lane decks at ff, run by hand under ngspice on the deck that the bench wrote at code 257 with the code and the cut changed, transistors
   :header-rows: 1

   * - Code
     - Slave line in the deck
     - Setting
     - Result
   * - 257
     - whole line and register
     - trap, 2 ps
     - stop at 6.52 ns
   * - 257
     - whole line and register
     - trap, 2 ps, xmu 0.4
     - ran to its end
   * - 257
     - cut after stage 9, register bypassed
     - trap, 2 ps
     - stop at 0.29 ns
   * - 257
     - as above, load low
     - trap, 2 ps
     - stop at 0.15 ns
   * - 257
     - cut after stage 9, register bypassed
     - gear, 2 ps
     - stop at 11.9 ns
   * - 257
     - cut after stage 9, register bypassed
     - trap, 2 ps, xmu 0.4
     - ran to its end
   * - 257
     - cut after stage 10, register bypassed
     - trap, 2 ps
     - stop at 6.52 ns
   * - 257
     - as above, 20 fF on each enable pin
     - trap, 2 ps
     - stop at 0.29 ns
   * - 257
     - cut after stage 10, register bypassed
     - trap, 2 ps, xmu 0.49, 0.47, 0.45
     - stop at 6.52, 1.40 and 0.65 ns
   * - 257
     - cut after stage 10, register bypassed
     - trap, 2 ps, xmu 0.4
     - ran to its end
   * - 225
     - cut after stage 8, register bypassed
     - trap, 2 ps
     - stop at 1.38 ns
   * - 225
     - cut after stage 8, register bypassed
     - trap, 2 ps, xmu 0.4
     - stop at 0.51 ns
   * - 290
     - cut after stage 10, register bypassed
     - trap, 2 ps
     - ran to 1.6 ns, where the run was set to end
   * - 290
     - cut after stage 10, register bypassed
     - trap, 2 ps, xmu 0.4
     - stop at 0.54 ns
   * - 330
     - cut after stage 11, register bypassed
     - trap, 2 ps
     - ran to 1.6 ns, where the run was set to end
   * - 330
     - cut after stage 11, register bypassed
     - trap, 2 ps, xmu 0.4
     - stop at 1.05 ns

The lane's deck is now the line cut after the stage beyond the turn with the register bypassed
(benches/lane.py, static_slave_line). The cost of damping the trapezoidal rule with xmu at 0.4, which
mixes backward Euler into every step, was measured by hand on the lane decks that the bench wrote at tt
and ss, transistors. Over the first 5 ns at tt, against the plain rule at a 1 ps largest step, the
sampler clocks come 0.6 ps late under the plain rule at 2 ps and 1.0 ps early under the damped rule at
2 ps, while the data crossings at the sampler input differ by 0.15 ps or less under both. Over the whole
lane, the damped rule moved the least sampling margin by -1.3 ps at tt and -1.9 ps at ss, and it took 20%
and 13% less CPU than the plain rule at 2 ps. The lane therefore runs first under the plain rule at 2 ps,
as the code table is measured, then under the damped rule, then under the plain rule at 1.5 ps, and
prints the setting that ran (lane6.lane_setting). Because the stops follow the code, any newly trained
code may stop a setting, but most stops came within the first 1.5 ns, where a retry costs under a
minute.

On the second cut of the line, lane6 at ff (clean-clone CI run of 336ee07, master code 659, slave code
282) stopped under the plain rule at 0.397 ns, while rstb rose, and under the damped rule at 17.15 ns,
both with trouble reported at ck4, and ran to the end under the plain rule at 1.5 ps. The two stopped
settings cost about half of the bench's 2,722 s at ff. A copy of the first deck cut to 0.6 ns stopped
at the same moment with 5 fF added on ck4 and ck4b, and again in a second copy with rshunt set, while
the unchanged deck at 1.5 ps ran past it, so the stop is not cured at the clock source. Not fixed.
