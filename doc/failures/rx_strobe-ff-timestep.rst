rx_strobe: timestep too small at ff with trapezoidal integration
================================================================

At ff (-40 C) with the default trapezoidal integration, transients of rx_strobe driven through 43 ohm
into the 120 fF of a strobe pad stopped with "timestep too small" on the pad node or on an amplifier
output. The rx_strobe deck failed in 6 of 12 runs at a largest step of 2.5 or 3 ps (strobe phase shifted
by 0, 3, 7 and 11 ps) and passed at 2 ps and below, and the rx_bit deck failed at 2.15 ns with a 2 ps
largest step. The rx_strobe deck passed every run at ff with the temperature set to 25 C, and with
1 fF in place of the 120 fF on the true pad.

The pad pole (5 ps) is shorter than the step, and the trapezoidal rule does not damp it, while at -40 C
the amplifier nodes that settle through subthreshold current are nearly undefined. Always-on tail
devices did not remove the failures. The rx_bit deck runs at ff with gear integration (method=gear),
which passed every run. At tt the two methods gave strobe path delays within 1 ps of each other and the
same words.
