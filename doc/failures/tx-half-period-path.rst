tx_ser8: odd stream taken on a half-period path at ss
======================================================

In the first tx_ser8 the odd 2 GHz stream went to the output mux through one latch that closed on the
falling edge of ck4, while the even stream was latched on the rising edge. The odd stream therefore had
half a ck4 period (125 ps) from the rising edge of ck4 through the clock buffer, the ck2 divider and the
2 GHz mux to the latch. At ss the divider alone took about 47 ps and the path did not close: a twelve-word
run of tx_ser8 and tx_driver at ss sent the previous odd bit in place of d2 in 2 of 96 bits. The same run
was error-free at tt and ff.

Both 2 GHz streams are now taken on the rising edge of ck4, a full period after ck2 moves them, and the
odd stream waits half a period in a second latch. This adds one ser_latch and changes the order in which
the word bits enter the 1 GHz muxes. The twelve-word run is error-free at tt, ss and ff.
