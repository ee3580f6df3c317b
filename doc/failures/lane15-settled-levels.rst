lane15: overshoot read against levels taken on an edge
======================================================

The first lane15 run at ff printed an overshoot of 123%. The settled low and high levels were read 5 ps
before the end of each long run, which is already on the next edge at the pad (209 and 463 mV instead
of 0 and 735 mV). The levels are now read two bits before the end of each run. The same waveform then
gives 5.5% at ff.

The first lane15 run at ss stopped with no data edge at the receiver pad. The timing run looked for the
far-end crossing after the near-end one, but the 80 ohm near-route driver at ss launches a step below
mid-swing, so the near end crosses only when the open far end has reflected and the far end crosses 2 ps
earlier. The far-end crossing is now searched without assuming an order.
