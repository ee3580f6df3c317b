delay_line: a fine change just after an output edge moves the falling delay
===========================================================================

On static codes 156 to 171 at ff (cut line, 1 ps step, strobe half period 150 ps, each code held for
three edges) the falling delay alternated from code to code, with steps of +0.7 to +0.9 ps and -0.2 to
-0.3 ps, while the rising steps read 0.2 to 0.4 ps. The controls changed 30 ps before each code's first
input edge, which at a delay of 106 ps is only 14 ps after the last output edge of the code before. With
three edges a code, the change fell before a rising and before a falling input edge in turn. Held for
five edges the codes read the same delays to 0.01 ps, so the shift lasts until the next change. Held
for four edges, so that every change came before a rising input edge, and with a half period of 250 ps,
which puts the change 144 ps after the output edge, the steps were 0.18 to 0.39 ps with no reversal.
Gear integration gave the same alternation.

A leg that is moved while mix and the leg nodes are still settling from an edge keeps a charge that
shifts the falling delay by up to about 0.5 ps at ff. The node that holds it was not found. In the
slice the register changes the controls shortly after a rising output edge, always in the same phase,
so the shift is the same at every change, but a code table measured with changes in another phase can
differ from the line in use by that much. Not fixed. The other static figures in the delay line
reference were taken with each change 23 ps or more after an output edge (23 ps at ss at code 129, 30 ps
at tt at code 97, more elsewhere).
