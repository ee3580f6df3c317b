channel: starting resistance short of the specified loss
========================================================

The routes were first built with the starting resistance of the architecture, about 5.2 ohm/mm at 4 GHz
on the 6 mm route and 6.8 ohm/mm on the 1.5 mm route (DC parts of 3.27 and 4.30 ohm/mm). The victim then
lost 2.63 dB and 0.79 dB at 4 GHz, against 3.0 and 1.0 dB, in the loss measurement of scripts/channel.py.

The starting point assumed a low-loss line, where the attenuation is R/(2 Z0) with Z0 about 43 ohm. At
4 GHz these lines are not low-loss. The series resistance is close to the external reactance (7.4 ohm/mm),
and the skin branches add internal reactance of the same order, so the characteristic impedance of the
victim alone is about 56 - 14j ohm on the 6 mm route and 62 - 19j ohm on the 1.5 mm route, and a given
resistance loses less than the estimate.

The DC parts were raised to 3.90 and 5.93 ohm/mm, which puts the resistance at 4 GHz at 6.2 and
9.4 ohm/mm. The loss is then 3.00 dB and 1.00 dB, held by tests/test_channel.py.
