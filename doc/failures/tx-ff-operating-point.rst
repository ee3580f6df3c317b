tx cells: operating point lost at ff
====================================

The first serialiser cells used clocked inverters (two stacked devices on each side) as inputs and
keepers, and the divider's reset NAND and NOR had ordinary two-device stacks. At ff (-40 C) every deck
with a divider failed its operating point: gmin stepping and source stepping both failed and every node
read NaN. The same decks ran at tt and ss. A node between two devices that are both off has almost no
conductance to anything at -40 C, and such nodes exist in a clocked inverter whenever it is disabled,
in the reset NAND and NOR while rstb is low, and in the NAND and NOR that gate a disabled driver leg.

Each clocked inverter was redrawn as an inverter followed by a transmission gate, with the same four
devices. The stack nodes of the divider's reset NAND and NOR are tied to vdd by a one-fin pmos while rstb
is low, and the stack nodes of a disabled driver leg are tied to vdd by one-fin pmos gated by the enable.
Each tie connects the node only to the rail that its open devices already reach, so it never fights the
gate. A first version tied the node of the leg's NAND to vss instead, which turned a disabled leg's pull-up
on whenever the pad was high and lowered the pull-up impedance of code 0111 from 54.5 to 49.3 ohm at
tt. The reset bench and the serialiser runs now start at ff without any shunt option (``rshunt``), which
had been a workaround before the fix.
