slave: the falling edge 8.1 ps short at ss with doubled wire loads
==================================================================

The slave bench at ss with every leaf net's wire load doubled (``signoff sim signoff/slice.toml slave
--corner ss --at wire_scale=2``) locked the master at codes 178 to 190 for nominal and all ten seeds,
but seed 10 put the slave's falling delay above code 0 at 54.36 ps against 65.69 ps on its rising
edge, 8.14 ps from a quarter period. The nominal slave (code 47) sat at 63.22 ps rising and 60.18 ps
falling. tt and ff at doubled wires passed (4.54 and 3.01 ps).

The detector compares rising edges only, so the master locks the rising delay and nothing holds the
falling one. At doubled wires the lock code falls to 186 at ss, a slave at a quarter of it (47) passes
one coarse stage and half an interpolator segment, and the mismatch of those few small devices moves
the two edges apart, here by 11.3 ps. The same mechanism puts seed 56 of the 100 at ss past 6 ps at
normal wire loads (slave: one mismatch seed of 100 at ss past 6 ps).

Not fixed. Larger devices in dl_coarse_cell and in dl_interp's first stages would cut the spread by the
square root of their fins, but every line and every bench's tables change with them. The row stands in
signoff/pending as wire2_slave_ss.

A first run at these settings failed five of ten locks on the bench itself: the detector run paired
each strobe edge with the first reference edge within half a period, and the replica's zero-code delay
is 125.8 ps for seed 2 there. Pairing now allows up to a period, which is what the replica's delay
can reach, and the rerun above locked every seed.
