Delay line
==========

delay_line is a ladder NAND line of 33 stages with one forward chain and two return chains. Chain A
turns the edge back at even stages and chain B at odd ones, so that the two chains are one coarse step
apart in every segment, and an interpolator mixes them in 32 fine steps. A register of latches, clocked
from the line's own output, holds the decoded controls, and rstb resets it to code 0. The code map is
scripts/line_code.py, and the sign-off measures the line in the benches delay_line and line_reset.

Ladder
------

Every stage (dl_coarse_cell) has four NAND gates. The forward gate passes the edge to the next stage and
never stops it, the turn gate passes it into the stage's own return chain when enter is high, and one
return gate on each chain passes the edge back towards stage 0. The cell's A ports are its own chain.
Even stages are placed with chain A on the A ports and odd stages with chain B there, so the turn of an
even stage goes into chain A and the turn of an odd stage into chain B. The return gate of the other
chain has its second input tied high.

An edge that turns at stage k passes k forward gates, the turn gate and k + 1 return gates, an even
number of inversions on either chain. Beyond its turn a return chain is a row of inverters from its far
end, which must leave the turning stage's return input high. Chain A's far end (the return input of
stage 32) is therefore tied high and chain B's low, since the two chains differ there by one inversion.
Both turning stages get the edge, because the forward chain runs to stage 32. The cell has one control,
which cannot tell the early turn from the late one, so the forward chain could stop after the later
turn only with a second control a stage. It toggles all 33 stages. At tt and code 0 the full line drew
26.2 fJ a strobe period from its supply and the line cut after stage 2 drew 12.6 fJ, so the forward chain
costs about 0.45 fJ a stage and period, 7.5 fJ a bit for 33 stages.

A rising input edge falls through the forward gate and rises through the return gate of an even stage,
and the other way round at an odd stage. Each stage therefore adds one fall and one rise to either edge.
The turning pair (turn gate and turning return gate) does the same. The stacks are ordered so that the
gates of each pair fall alike. In the forward gate and in a passing return gate the switching input is
the upper device of the stack, next to the output, and the lower device is on. In the turn gate and in
the return gate of a turning stage the switching input is the lower device, next to the rail, and the
upper one is held on by enter or by the settled return chain. The forward gate drives the next forward
and turn gates, twice the load of a return gate, so it is twice as wide.

.. list-table:: Gates of dl_coarse_cell
   :header-rows: 1

   * - Gate
     - Inputs, output end of the stack first
     - pmos fins
     - nmos fins, each of two in series
     - Reason
   * - Forward
     - fwd_in, tied high
     - 2
     - 4
     - twice the load of a return gate
   * - Turn
     - enter, fwd_in
     - 1
     - 2
     - falls as slowly as the turning return gate
   * - Return, own chain
     - reta_in, turn
     - 1
     - 2
     - a 1-fin pull-up rises about as fast as the stack falls
   * - Return, other chain
     - retb_in, tied high
     - 1
     - 2
     - the same gate as the own chain's

Interpolator
------------

dl_interp buffers each chain (ina_b, inb_b) and makes four phases from the buffers with one stack design:
x0 and x1, each chain A when fsel is low and chain B when it is high, and pa and pb, one chain each. A
stack is the selected half of a tri-state pair. pa and pb hold their enables on and carry the idle half
as load, so that all four phases leave their stacks together and differ only by the chain they carry.

Each of the 16 legs has four units: one on x0, one on x1, one on pa and one on pb. Leg i is on the middle
phase (its units on pa and pb) when f[i] is high and on the outer input (its units on x0 and x1) when it
is low. A unit is a pull-up and a pull-down of its own, with the phase device at the rail and the select
device at mix, so no node is shared between units and a leg presents the same nodes to mix whatever it
selects. The middle phase is therefore the merge of both chains in current at half the weight of each,
and the 2 x 16 partition interpolates over half a coarse step in each half of a segment.

The chains are a coarse step apart (about 28 ps at ss), so mix is loaded to settle more slowly than that,
with gate load of both types, and both chains pull it together. A unit's pull-up is twice its pull-down,
which evens the middle phase's rising and falling edges, and the output inverter's pull-up is four times
its pull-down, which evens the rising and falling delay on the slow mix.

fsel moves only while x0 and x1 have no weight. Between edges the chains rest at the same level, so the
phases do not move when fsel switches, and the legs' select devices hold mix off them in any case.

.. list-table:: Devices of dl_interp
   :header-rows: 1

   * - Devices
     - pmos fins
     - nmos fins
     - Reason
   * - ina_b, inb_b
     - 3
     - 3
     - slow edges into the phase stacks, which flattens the steps at tt
   * - x0, x1, each tri-state half (two in series)
     - 6
     - 4
     - rising and falling delay of the line agree at every corner
   * - pa, pb (the same stack held on, and the idle half held off)
     - 6
     - 4
     - the phases of the middle units leave with x0 and x1
   * - gate load on pa and pb
     - 1
     - 1
     - delays the middle phase about 0.6 ps to centre it at ss
   * - leg unit (four a leg), phase and select in series
     - 2 and 2
     - 1 and 1
     - pull-up twice the pull-down
   * - gate load on mix
     - 290
     - 290
     - mix slower than the chains' step
   * - output inverter
     - 24
     - 6
     - threshold above mid-rail, drives the register's clock and ck_split

Register and reset
------------------

The register has 33 turn latches, one for fsel and 16 for f, all transparent while dl_load_gate holds
g high. g rises while out is high if load was high at the last low phase of out, so the controls change
just after a rising output edge. rstb low closes every latch at once, through the three-input gates of
dl_load_gate, and sets each latch to its reset level. The latches of turn0 and turn1 are dl_latch_set,
whose keeper is a NAND with rstb, and the rest are dl_latch, whose sense inverter is a NAND with rstb.

.. list-table:: Register at reset
   :header-rows: 1

   * - Latches
     - Cell
     - Level while rstb is low
   * - turn0_q, turn1_q
     - dl_latch_set
     - high
   * - turn2_q to turn32_q, fsel_q, f0_q to f15_q
     - dl_latch
     - low

Reset gives code 0: chain A turns at stage 0, chain B at stage 1, and every leg is on chain A.
dll_master takes rstb to both its lines, and its replica has code 0 at its inputs as well. rx_bit takes
rstb to its slave line.

.. list-table:: Ports of the SPICE levels (spice/delay_line.sp)
   :header-rows: 1

   * - Subcircuit
     - Ports
   * - delay_core
     - in out turn0_q to turn32_q fsel_q f0_q to f15_q vdd vss
   * - delay_line
     - in out rstb turn0 to turn32 fsel f0 to f15 load vdd vss

Measured figures
----------------

One delay_line has 1,290 devices: 528 in the ladder, 336 in the interpolator and 426 in the register.

The interpolator was sized on runs of segments 1 and 2 outside the benches (line_sweep.measure on the cut
line at the corner's time step, every code of the segment, three edges a code). The table gives the
largest departure of each edge from the straight line through the segment's coarse codes for the present
interpolator. The second cut's interpolator gave 2.87 ps rising and 1.26 ps falling at ss in the same runs
(delay_line: the bow of the second cut's interpolator).

.. list-table:: Bow of segments 1 and 2, present interpolator, runs outside the benches
   :header-rows: 1

   * - Corner
     - Segment 1, rising and falling (ps)
     - Segment 2, rising and falling (ps)
     - Rising less falling delay at code 64, code 32 at ff (ps)
   * - tt
     - not run
     - -0.59, -0.53
     - +1.65
   * - ss
     - -0.52, -0.51
     - -0.53, -0.55
     - -0.22
   * - ff
     - -0.62, -0.34
     - -0.51, -0.36
     - +2.97

The sweeps of codes 0 to 191 that made the logic bench's line tables (``make line-tables``) read the bow
over segments 0 to 5 as 0.66 ps at tt (falling, code 138), 0.70 ps at ss (falling, code 71) and
0.46 ps at ff (code 137). They
read each code at the second and third edge after a change, which can sit up to 0.12 ps from the
settled delay at ss (Delay line at every code).

The figures below are those of the second cut's interpolator. They were measured while the cells were
sized, on static codes, with a testbench kept outside the project. It drove delay_core through ck_buf from a source with 30 ps edges behind 100 ohm,
loaded out with dl_load_gate (load low) and ck_split with 1 fF on each output, and cut the ladder after
the last stage that the codes reach, with the return inputs of that stage tied as the rest of the line
holds them. The controls were ideal levels that stepped one code at a time through the states of
line_code.walk between edges, and each code was held for three edges, of which the last rising and the
last falling edge were measured. The trapezoidal rule ran with a largest step of 2 ps, and 1 ps at the
two fast corners. These are schematic figures of branch line with the estimated wire loads of the leaves.
The delay_line bench of the sign-off measures the line in full.

.. list-table:: Static codes, both edges
   :header-rows: 1

   * - Corner
     - Codes
     - Largest step (ps)
     - Smallest step (ps)
     - Reversals
     - Rising less falling delay (ps)
     - Code 0, rising and falling (ps)
   * - tt
     - 0 to 97
     - 0.83 (code 48, falling)
     - 0.27 (code 33, rising)
     - 0
     - -0.33 to +0.48
     - 64.59, 64.32
   * - ss
     - 0 to 34, 62 to 65
     - 1.30 (code 16, falling)
     - 0.41 (code 65, rising)
     - 0
     - -0.47 to +1.39
     - 95.51, 94.12
   * - ff
     - 0 to 34, 62 to 65
     - 0.51 (code 21, falling)
     - 0.16 (code 1, falling)
     - 0
     - -0.71 to +0.42
     - 45.26, 45.66
   * - ss, -40 °C
     - 0 to 34, 62 to 66, 94 to 98
     - 1.16 (code 16, falling)
     - 0.23 (code 33, rising)
     - 0
     - -0.89 to +0.15
     - 80.29, 80.14
   * - ff, 125 °C, 0.665 V
     - 0 to 34, 62 to 66, 94 to 98
     - 0.67 (code 16, falling)
     - 0.21 (code 33, rising)
     - 0
     - -0.12 to +1.21
     - 61.25, 60.94

On the full line at ff (codes 0, 991 to 993, 1022 and 1023, 1 ps step) code 0 read 45.52 ps rising and
45.90 ps falling and code 1023 433.10 and 433.62 ps, a range of 387.6 ps on the shorter edge. The steps
there were 0.18 to 0.42 ps. Code 0 read 0.26 ps longer on the full line than on the line cut after
stage 2, a difference whose cause was not isolated.

At ss, codes 94 to 129 read steps of 0.35 to 1.27 ps (code 112, falling) with no reversal. At ff, codes
159 to 164 held with a half period of 250 ps read steps of 0.19 to 0.33 ps. The same ff codes held with
a half period of 150 ps, so that a fine change came 14 ps after an output edge, read falling steps that
alternate between +0.9 and -0.3 ps (delay_line: a fine change just after an output edge moves the falling
delay).

The codes above hold every kind of step of the line: the first leg of a half (codes 1, 17, 33), the half
boundary (16, 48) and the coarse boundary (32, 64, 96), on both chains and on stage 0, whose forward and
turn gates take their edge from the driver rather than from a ladder stage. Near 62.5 ps above code 0
(code 97 at tt, codes 62 to 65 at ss) the rising and falling delays agree within 0.5 ps at tt and 0.9 ps
at ss. A sweep of every code at every corner has not been run here.

Reset
-----

The line_reset bench (benches/line_reset.py) starts delay_line with its register at chain A turning at
stage 0, chain B at stage 7 and every leg on the middle phase, from ``.ic`` on every latch, with rstb low
and the 4 GHz strobe running, so that both chains carry weight far out of phase. rstb is
released 237.5 ps after the start, and load stays low, as it does when the controller's code is already
0 after a reset, so that only the reset can bring the register to code 0. A copy of the line started at
code 0 and never reset runs beside it from the same strobe as the reference. Both are cut to the stages
that they reach (9 and 2), with the latches of the other stages left out.

Every reference edge after release needs one output edge of its direction within an eighth of a period
and a full swing (90% of vdd) before the next reference edge, and an output edge that no reference edge
claims is bad. The bench prints the strobe periods from release until every later edge is good, and the
edges judged in the fourth period with the bad ones among them. A good edge lies within 0.08 ps of the
reference, half the step from code 0 to code 1 at ff.

.. list-table:: line_reset
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - Periods to full swing at code 0
     - 0
     - 1
     - 0
     - at most 3
   * - Bad edges in the fourth period
     - 0
     - 0
     - 0
     - 0
   * - Edges judged
     - 2
     - 2
     - 2
     - at least 2
   * - Largest offset from the reference (ps)
     - 0.001
     - 0.003
     - 0.000
     -
   * - CPU (s)
     - 26.7
     - 28.2
     - 28.4
     -

The figures come from `signoff sim signoff/slice.toml line_reset --corner CORNER --out FOLDER` on branch
line, one corner after the other beside other jobs. At ss the first output edge after release lies 0.6 ps from
the reference's, and every edge after it within 0.003 ps.

A copy of the netlist whose latches had their reset devices removed (the pmos and the series nmos on
rstb in dl_latch and dl_latch_set) was run through the same bench by hand, outside the sign-off, at the
three corners. It never reached code 0 (four periods, every judged edge bad). At tt its output stayed
between half the supply and the rail with no edge at all, and at ff it switched fully but 16 to 77 ps
from the reference's edges.
