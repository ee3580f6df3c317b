logic: the OpenROAD flow costs about twice its CPU allotment
=============================================================

The plan gives the logic's flow 48 core-minutes in CI. On slice_top as first written (55,538 LVT cells,
69,160 instances after global routing) it took 59 core-minutes up to the end of global routing, 37 of
them in pin access, and 128 in the first pass of detailed routing, which left 14,534 violations.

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

Not fixed. The flow is a make target outside CI and its six rows stand in signoff/pending with these
three attempts. A narrower interface between the lanes and the shared logic, or an allotment that holds
the top's detailed routing, is what remains (Logic of the slice, Layout).
