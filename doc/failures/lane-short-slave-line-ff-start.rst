lane6: a shortened slave line stopped the lane
==============================================

To save CPU the lane deck once carried a copy of the slave line cut after the coarse stage that its
static code reaches, with the return input of the last stage tied high. It cost about 13% less CPU at tt
(1011 s of lane simulation against 1162 s, both on a loaded host).

At tt, slave code 124, the deck stopped at 7.74 ns with "Timestep too small", the solver naming the
current of the source on en3 of the strobe drivers, under the trapezoidal rule and under gear alike. A
1 kohm source resistance on every static enable let that deck run through, with 0 errors in 144 bits.
At ff, slave code 257, the shortened deck stopped at 0.29 ns, while the supplies ramp, at node ck4, with
or without those resistors and with reltol at 1e-3. It ran under gear, and it ran with the whole line
under the trapezoidal rule. The resistors on the enables then slowed the transmit timing run of lane15 at
tt (gear) from under a minute to more than 20 CPU minutes.

The lane deck therefore uses the whole slave line again and drives its enables directly, as the lanes
that passed at every corner before did. The tt stop was not rerun with the whole line and direct enables
on its own; the sign-off run that follows this change runs that deck at every corner. Gear is not used
for the lane because it stops on a ck4 edge at ff (lane-integration-method.rst).
