delay_line: control register did not write
==========================================

The first register used latches with 1-fin pass gates, and g and gb came from a 4-fin NAND and
inverter. In a full line at tt the gated clock reached only 0.47 V during the output's high phase,
and a latch output rose to 0.26 V and fell back, so the code never changed. With 2-fin pass gates and
a larger driver, a write at ss still took 120 ps of the 125 ps window.

Each of g and gb carries 48 pass gates and 48 leaf wire loads (about 7 fF of wire alone), and g and
gb were produced one after the other, so the pmos of every pass gate opened late. A 1-fin pass gate
also could not overcome the 1-fin keeper.

The pass gates now have 2 fins, and g and gb come from a NAND and a NOR of the sampled load, each
followed by a 32-fin inverter, so both rails of the pass gates move together. At ss a latch output now
crosses mid-rail about 75 ps after the line's output edge, inside the high phase.
