lane6: a shortened slave line stopped the ff lane at start-up
=============================================================

To save CPU the lane deck once carried a copy of the slave line cut after the coarse stage that its
static code reaches, with the return input of the last stage tied high. At tt and ss the lane ran as
before (0 errors in 144 bits at both corners). At ff, slave code 257, the deck stopped at 0.29 ns, while
the supplies ramp, with "Timestep too small" at node ck4. Run to 1.5 ns, the same deck stopped there with
or without the source resistors on the enables and with reltol at 1e-3, ran under gear, and ran with the
whole line under the trapezoidal rule.

The lane deck uses the whole line again. It cost about 13% more CPU at tt (1011 s of lane simulation
against 1162 s on a loaded host). Gear is not used for the lane because it stops on a ck4 edge at ff
(lane-integration-method.rst).
