lane6: time step too small at the strobe driver's enables
========================================================

The first lane run at the codes that the logic trained on the model (tt, master 415, slave 124) stopped
at 7.74 ns with "Timestep too small", the solver naming the current of the source that holds en3 of the
strobe drivers. The same deck stopped at the same moment under the gear method, so the integration
method was not the cause. The enable sources of both drivers drove the gates directly, the only ideal
sources in the lane without a source resistance.

Every static enable now comes through 1 kohm, as the code lines already did. The same deck then ran
through to its end, and the lane bench at tt gave 0 errors in 144 bits with 55.5 ps of sampling margin.
