lane15: overshoot read against levels taken on an edge
======================================================

The first lane15 run at ff printed an overshoot of 123%. The settled low and high levels were read 5 ps
before the end of each long run, which is already on the next edge at the pad (209 and 463 mV instead
of 0 and 735 mV). The levels are now read two bits before the end of each run. The same waveform then
gives 5.5% at ff.
