delay_line: a load moves the line's output edges
================================================

The code-change run on the first functional second cut (line commit 48da884, `signoff sim
signoff/slice.toml code_change --corner CORNER` with the bench of commit a758809, at ff with the same
bench before it had its run at the state between two codes) found 44, 31 and 40 bad edges at tt, ss
and ff. Every finding is a sampler clock edge moved just past one code, and every load landed. No edge
was lost, doubled or cut short.

.. list-table::
   :header-rows: 1

   * - Corner, coarse and half boundary
     - One code
     - Moved edges, distance from the nearer code
   * - tt, 96 and 48
     - 0.70 ps
     - 44, 0.70 to 1.02 ps
   * - ss, 224 and 48
     - 1.08 ps
     - 31, 1.08 to 1.29 ps
   * - ff, 256 and 48
     - 0.46 ps
     - 40, 0.48 to 0.86 ps

The moved edges are the same at every load phase and after every kind of load. They are the rising
output edge that opens the register, the falling edge that follows it, and the edge before them while
load is high. A run at each corner that pulsed load with the controls of the upper code unchanged, with
the same deck and the same request, moved those edges without any code change.

.. list-table:: Load with no code change, delay added to the line's output and to the sampler clocks
   :header-rows: 1

   * - Corner
     - Rising edge that opens the register
     - Falling edge that closes it
     - Sampler clocks, largest
   * - tt, code 96
     - 0.23 ps
     - 0.68 ps
     - 0.78 ps
   * - ss, code 192
     - 0.33 ps
     - 0.71 ps
     - 0.81 ps
   * - ff, code 256
     - 0.17 ps
     - 0.60 ps
     - 0.65 ps

dqs did not move, so the delay is added at the line's output. dl_load_gate takes its clock from that
output, and the stage that forms gate_n and gate_p switches only when the sampled load is high. The
output therefore carries the Miller load of those 6 to 16 fin devices on exactly the edges that open
and close the register, and their 32-fin drivers on open and openb switch at the same moment. A code
step of about one code comes on top of that added delay, so the edge lands more than one code from both
runs without steps. At tt and ff a load with no code change already moves an edge by more than a code.

Runs without steps at the state between two codes put it 0.34 ps (tt, boundary 96) and 0.58 ps (ss,
boundary 224) past the upper code, within one code, and at ss the falling edge of code 192 came 0.2 ps
before that of code 191.

The load gate now takes its clock from a ck_buf on the output (line commit 177dab9), as pd_window's
divider takes ref through a buffer (design review, DR20). The buffer adds 9 to 16 ps to the
register's delay from an output edge to a latch output. On that line the same run found no bad edge
at tt, ss or ff, every load landed, and no sampler clock edge lay farther from the nearer run without
steps than 0.37 ps at tt, 0.57 ps at ss and 0.34 ps at ff, against one code of 0.70, 1.08 and 0.46 ps.
