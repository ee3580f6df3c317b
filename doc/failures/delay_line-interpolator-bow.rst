delay_line: the bow of the second cut's interpolator
====================================================

On the second cut the steps of every segment bowed. In runs of segments 1 and 2 at ss outside the benches
(line_sweep.measure on the cut line at the corner's time step, every code of the segment), the delay fell
below the straight line through the segment's coarse codes by 2.87 ps on rising edges and 1.26 ps on
falling edges, the largest departure a quarter of the way into the segment. The two causes were found
one after the other.

The middle units were not one unit of each chain. Each leg's middle phase had a pull-up of two parallel
1-fin devices, one from each chain, in series with one 2-fin select device, and the same on the pull-down.
With one chain switched the series pair conducts two thirds of its full current, not half, so the early
chain pulled the middle phase early. Units of their own for each chain (a select device each) made the
middle phase 4.6 ps late on rising edges and 5.5 ps on falling ones instead. A leg on the middle phase
then hung four internal nodes on mix, against two on the outer input, and every node carries its 0.15 fF
of estimated wire. Splitting the outer input into two units as well, so that every leg has four equal
units, took the middle phase to 2.3 and 3.4 ps late.

The outer input x and the middle units' drivers pa and pb were different circuits. x was a tri-state
pair of 10 and 8 fins on 64 fins of units and pa an inverter of 2 fins on 32, and pa crossed mid-rail
0.8 ps (rising) and 2.2 ps (falling) before x. The interpolator now drives every unit from one stack
design: x0 and x1, each chain A or B by fsel, and pa and pb, the same stack held on with the idle half as
load, each on one unit of every leg. Their crossings then agree within about 1 ps at ss, and one fin of
gate load on pa and pb takes the rest.

What remained was the mixing itself. With mix settling in about 10 ps and the chains 28 ps apart at ss,
mix crossed mid-rail before the late chain arrived whenever the early chain held most of the weight, so
the first codes of every segment moved the delay little. Gate load on mix (290 fins of each type) and
units whose pull-up is twice their pull-down brought the largest departure at ss to 0.53 ps rising and
0.55 ps falling in the same runs, and 0.59 and 0.53 ps at tt, at the cost of about 37 ps more delay through
the interpolator at ss (95 ps from the chains to out, against 58). A 24-fin pull-up in the output inverter
and 6-fin pull-ups in the stacks keep the rising and falling delays within 0.3 ps of each other at code 64
at ss, but the falling delay runs 1.7 ps short at tt and 3.0 ps at ff, because the slow mix meets the
output inverter's threshold at a point that moves with the corner's balance of pull-up and pull-down.

Two alternatives were measured and not kept. A middle phase buffered on nodes of its own (pm0 and pm1,
each driven by a stack of each chain) interpolated over half a step in each half and reached 0.42 ps
rising and 0.50 ps falling at ss, but its middle phase moved with the corner and sat 1.1 ps early at ff.
Slower edges on x, pa and pb (gate load on all four) reduced the bow at ss further but took the
interpolator's delay past 110 ps, close to the half period that the line's benches allow it. The first
codes of each segment still sag by about 0.5 ps, which is where the row of 0.5 ps stands (Delay line,
Measured figures).
