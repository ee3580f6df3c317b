lane6: time-step failures at ff under both integration methods
===============================================================

rx_bit block decks at ff stopped with "timestep too small" about 2 ns into the run under the default
trapezoidal rule, and passed under gear. The whole lane at ff then stopped under gear at 13.8 ns with a time
step of 2.5e-24 s on the bench clock node ck4, with or without 2 fF on ck4 and also with gear of order 2.
The same lane deck under the trapezoidal rule ran to its end with no error at ff (0 errors in 156 bits,
run by hand on the deck that the bench wrote) and at tt.

The block decks of the model bench therefore use gear, and the long lane decks use the trapezoidal rule,
damped with xmu at 0.4 in lane6 (lane-timestep-stops.rst). The cause in the solver was not found.

The transmit timing run of lane15 holds no rx_bit and runs under the trapezoidal rule. Under gear it took
117 s of CPU at ff against 17 s, and the first bit at the pad and the flight moved by 0.4 ps and 0.2 ps
(run by hand on the deck that the bench wrote, transistors).
