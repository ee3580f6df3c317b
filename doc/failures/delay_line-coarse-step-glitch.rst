delay_line: glitch on a coarse step up
======================================

The first coarse stage turned the edge while its control was high and opened its forward gate
through a local inverter. Stepping a six-stage ladder from code 2 to code 3 at tt with the input held
high made the output fall from 0.70 V to -0.04 V and return, a full-swing pulse that a sampler would
take as two edges. Stepping down and holding the input low were clean.

The turn gate closed before the forward gate had opened, so for about three gate delays the return
gate of the stage saw its turn input released while its return input still held the idle level of the
blocked stages beyond it.

The control was inverted (enter high passes the edge on) and now drives the forward gate directly.
The turn gate takes turn_en from an inverter with a 1-fin pull-down and 1 fF, so it rises at once and
falls slowly. On a step up the forward gate opens first and the return input settles before the turn
gate lets go, and on a step down the turn gate opens within a gate delay. The same ladder was then
clean within 2 mV in both directions at tt, ss and ff. A 3 fF capacitor glitched on the step down at
ss and 2 fF did not, so 1 fF sits inside that window.
