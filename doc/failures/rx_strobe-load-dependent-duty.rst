rx_strobe: duty-cycle error that moved with the load
====================================================

The first rx_strobe had a skewed output inverter (5 pmos fins, 3 nmos fins), and the duty cycle was
trimmed to zero in the first inverter with a load of three inverters and 2 fF on each output. At tt with
a 0.45 V strobe the error was -1.6 ps with no load and +7.8 ps with eight inverters and 8 fF (+10.8 ps at
ss), against a budget of 4 ps.

A skewed last stage turns a heavier load into a slower falling edge than rising edge, so every change of
fanout shifts the duty cycle. The output inverter is now balanced (5 pmos, 4 nmos fins) and the trim sits
in the first inverter (5 pmos, 4 nmos fins), which the load does not see. The error is then -0.6, -0.3 and
+0.2 ps for no load, three inverters and eight inverters at tt, and within -2.3 to +1.5 ps over corners,
swings and common mode with a single-inverter load.
