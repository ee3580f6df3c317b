rx_sampler: the set-reset latch gave the sampler a memory
=========================================================

The first rx_sampler drove each NAND of the set-reset latch with the StrongARM output on the upper nmos
of the stack and the cross-coupled feedback on the lower one. With inputs alternating between
vref + 5 mV and vref - 5 mV on every 4 GHz clock, the sampler answered the same way every cycle at tt
and ff (half of the decisions wrong), and at ss it failed at 2 mV. At 10 mV it worked at every corner.

The stored bit decides whether the node under the upper nmos is grounded, and that changes the gate
capacitance which out_p and out_n see while they fall together. The output that lost the last decision
carried the heavier load, so the sampler favoured its last decision by 2 to 5 mV.

The StrongARM outputs now drive the nmos next to vss, whose capacitance does not depend on the stored
bit. The same alternating test resolves 0.1 mV at tt, ss and ff.
