lane6: time-step stops at the strobe driver
===========================================

Once lane6 ran at the codes that the logic trained on the model, its deck stopped with "Timestep too
small" at every corner, with the whole slave line and the driver enables straight on the gates: at tt at
7.74 ns and at ss at 2.49 ns, each the end of a falling ck4 edge, the solver naming the current of the
source on en3 of the strobe drivers, and at ff at 6.52 ns at node ck4. The tt deck stopped at the same
moment under gear. The cause inside the solver was not found. The lanes of the first delivery, with the
same sources and other word timing and codes, had run at every corner.

With 1 kohm between every static enable source and its gates, as the code lines already have, the lane
ran to its end at tt and ss, although at tt ngspice stalled at 7.74 ns and wrote that point again with
zero duration many times, the node voltages unchanged and the supply currents wandering. measure's
wrdata reader now drops such repeats when their voltages agree. The same resistors slowed the transmit
timing run of lane15 at tt (gear) from under three minutes to more than 20 CPU minutes, so only the lane
deck carries them (benches/lane.py, transmit_side). At ff the lane with the resistors still stopped at
6.52 ns at node ck4, and with rshunt at 1e12 ohm at 7.02 ns. The lane bench therefore tries the
trapezoidal rule at a 2 ps largest step first, then gear, then the trapezoidal rule at 1.5 ps, moving on
only after a stop on a time step, and prints the setting that ran (lane6.lane_setting).

A shortened slave line, cut after the coarse stage that the static code reaches, was tried to save CPU
(1011 s of lane simulation at tt against 1162 s, both on a loaded host). At ff, code 257, it stopped at
0.29 ns while the supplies ramp, with or without the resistors and with reltol at 1e-3, and ran with the
whole line. The lane keeps the whole line. Gear is not used for the lane because it stops on a ck4 edge
at ff (lane-integration-method.rst).
