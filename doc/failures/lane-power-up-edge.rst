lane6: slave code placed at the next data edge
==============================================

The first lane run at tt chose slave code 188 and sampled 122 ps after the data edge, only 21 ps from the
next one, although no bit failed. The timing run took the first rising crossing of the transmit pad as the
0xFF marker word, but with the supplies ramping from zero the driver pulses high for about a nanosecond
before the serialiser leaves reset. The bit grid was therefore placed 8.8 UI away from the true one, the
data-to-strobe offset read 34.8 ps instead of about 3.5 ps, and the neighbours' edges were 24 ps away
from the victim's.

The timing run now ignores pad edges earlier than two words after the first ck1 edge. The next run at
tt chose code 138, sampled 63.8 ps after the data edge and had 53 ps of sampling margin.
