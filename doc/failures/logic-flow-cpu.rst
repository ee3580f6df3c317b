logic: the OpenROAD flow costs more than twice its CPU allotment
================================================================

The plan first gave the logic's flow 48 core-minutes in CI, and now gives it 45. On slice_top as first
written (55,538 LVT cells, 69,160 instances after global routing) it took 59 core-minutes up to the end
of global routing, 37 of them in pin access, and 128 in the first pass of detailed routing, which left
14,534 violations.

The cause was the size of the logic: per-pin training state of about 110 flip-flops and 1,000 cells a
pin, a four-word delay a pin, a PRBS checker with its own counter a pin, and a register stage on each
pin's received word. The logic was made leaner without dropping a pin:

- one sweep keeps the eye whose centre lies in the window, so the edge search after a one-UI move, and
  its walkers, comparators and saved codes, are gone;
- each pin judges training words with a PRBS7 recurrence of its own word and the previous one, and one
  checker with its counter follows the pin that a register selects;
- the word delay is two words, the deserialiser's word is the core's without a register, and one adder
  computes every slave's tracked goal in turn.

That logic maps to 35,927 cells, and the flow took 40 core-minutes to global routing and 97 in the first
pass of detailed routing (9,266 violations left). The per-pin logic was then gathered in pin_lane,
hardened once as a block (13.6 core-minutes, routed with no violation) and placed 18 times in a top on a
strip along the slices. That top took 17.5 core-minutes to global routing and 79 in the first pass of
detailed routing, which left 8,091 violations, because its broadcast controls and the lanes' state
returned to the shared logic run along the whole strip (281 mm of wire).

The logic was then partitioned along the slices: each lane sweeps, judges, splits its centre and
computes its own goal, and every signal between a lane and the shared logic is a narrow broadcast, a
chain registered every third lane, or the lane's own words. The lanes sit on the slices' 40 um pitch
(flow/lane_plan.tcl) and the flow is a bench of CI. It meets its six rows, but the run of ``make flow``
outside CI on four threads, on a host that other jobs loaded to about twice its eight cores, took 142.5
core-minutes against the plan's 45, and bench flow in the CI script's run on a clean clone of 511cdc1
took 118.0 (lane 17.6, top 99.6 with 91.2 in detailed routing), with the same slack to the tenth of a
picosecond.

.. list-table:: CPU of that run by stage, core-minutes, from the flow's own logs
   :header-rows: 1

   * - Stage
     - Lane (3,431 cells after synthesis)
     - Top (5,999 cells and 18 lanes)
   * - Synthesis and floorplan
     - 0.8
     - 1.1
   * - Placement and clock tree
     - 1.2
     - 3.6
   * - Global routing with pin access (the top's with its repair)
     - 2.0
     - 4.9
   * - Detailed routing
     - 15.8 (four passes)
     - 109.6 (six passes, 38.1 and 36.2 in the first two)
   * - Final report, abstract
     - 1.1
     - 1.4
   * - Total
     - 20.9
     - 120.6

The top's routes carry 130.8 mm of wire: 60.5 mm for the user data and bus inversion (each byte's
encoder gathers eight lanes' words, and the bus-inversion lanes 16 and 17 lie at the right end, up to
640 um from their bytes), 32.8 mm for the broadcasts and their stages, 14.7 mm in the shared logic,
9.5 mm in the clock trees, 7.3 mm for the chains and 6.0 mm for the resets, gear_load, slice wires, ties
and ports (routed lengths from the top's final DEF, each buffer tree counted with the net it repairs).
The lane routes 12.8 mm. Detailed routing cost 0.84 core-minutes a millimetre of routed wire in the top
and 1.24 in the lane, so the wire of the user data and the broadcasts alone costs more than the
allotment.

Not fixed. The flow's CPU stands in the pending list (review_DR19), with the narrower interface that
remains (Logic of the slice, Layout; Design review, DR30).
