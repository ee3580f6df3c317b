des_dff: operating point lost at ff
===================================

The first des_dff used stacked clocked inverters as keepers. At ff (-40 C) the operating point of a
testbench with one flip-flop did not converge: gmin and source stepping both failed and ngspice stopped
before the transient. The node between the two series pmos of the idle keeper has only off devices on
both sides, and at -40 C their leakage is too small to define it.

Each keeper was redrawn as a plain inverter followed by a transmission gate, with the same four devices.
Every node then has a driven path, and the clock-to-q check passed at tt, ss and ff with 4 GHz clocking.
