Phase detector and master DLL
=============================

pd_window is the master DLL's phase detector. Two StrongARM samplers fire on each rising edge of ref
and compare fb with ref while both are rising. An offset device in each sampler makes it favour ref, so
the early sampler reads "fb ahead" only once fb leads by more than half the dead zone, and the late
sampler reads "fb behind" only once fb lags by more than half of it. Because the samplers compare the
two inputs with each other, the window sits on equal mid-rail crossings wherever the tail device
switches, and no reference voltage is needed. A NAND set-reset latch holds each decision through the
precharge phase.

ref is divided by 8 in a ripple of three static toggle flip-flops, and the count is retimed on the
falling edge of ref to give ck_dll (500 MHz). upw and dnw are flip-flops on the falling edge of ck_dll,
so they change 1 ns before the rising edge on which dll_ctrl samples them and hold for 1 ns after it.
The divider has no reset, because each of its eight states is a valid phase of ck_dll. The cell holds
150 devices.

.. list-table:: Ports of pd_window
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - strobe after the zero-code replica line, clocks both samplers and the divider
   * - fb
     - in
     - strobe after the master line, locked when its rising edge meets that of ref
   * - upw
     - out
     - high when fb leads by more than the early edge (the code must rise)
   * - dnw
     - out
     - high when fb lags by more than the late edge (the code must fall)
   * - ck_dll
     - out
     - ref divided by 8, the clock of dll_ctrl
   * - vdd, vss
     - supply
     -

At a steady phase the two outputs are never high together at nominal (bench pd_window, figure
both_asserted, 0 at every corner). The controller reads 00 and 11 alike as in-window.

Sizes
-----

.. list-table:: Sizes of pd_window (reasons also beside each device in the schematic)
   :header-rows: 1

   * - Devices
     - Fins
     - Reason
   * - input pair, each sampler (nmos_lvt)
     - 16 and 16
     - spread of the pair near 5 mV, about 0.1 ps on edges of some 40 mV a ps
   * - offset device, ref side of the early sampler and fb side of the late one (nmos_lvt)
     - 9
     - sets half the dead zone, about 1.7 fine codes in all at tt
   * - tail (nmos_lvt)
     - 12
     - decides within a few ps of the rising edge of ref
   * - latch nmos and pmos
     - 4 and 3
     - regeneration, as in rx_sampler
   * - precharge pmos
     - 2
     - precharge inside the low phase of ref
   * - set-reset latch
     - 1
     - light load on the sampler outputs, which drive the nmos next to vss
   * - dummy load on fb
     - 24 nmos, 16 pmos, an inverter of 2
     - matches the clock load that the tails, precharge devices and ref complement put on ref
   * - divider, retiming and output flip-flops
     - 1, outputs 2 and 3
     - static pass-gate flip-flops with keepers, as in clk_div2

The dummy load keeps the replica and the master line equally loaded. Without it the clock load made
ref 3 ps later than fb at equal source edges.

Master DLL
----------

spice/dll_master.sp holds the master delay_line (fb), a second delay_line as the zero-code replica
(ref), and pd_window. Both lines take dqs and both registers take rstb. The replica's code inputs are
tied to code 0 (turn0 and turn1 high, every other input low) and its load to vss, so its register holds
the code 0 that rstb sets. No wire loads are added at this level, as in the other hand-written levels.

.. list-table:: Ports of dll_master
   :header-rows: 1

   * - Port
     - Function
   * - dqs
     - strobe from rx_strobe
   * - rstb
     - reset of both line registers to code 0, low to reset
   * - turn0 to turn32, fsel, f0 to f15, load
     - the master line's code and register load, as in delay_line
   * - upw, dnw, ck_dll
     - the detector's outputs
   * - vdd, vss
     - supply

benches/dll_master.py runs dll_master at one static master code. Both ladders are cut after the last
stage that the edge reaches (line_sweep.short_core()) and the registers are left out with their gate
load kept, as the lane does for its slave line. The master's controls reach its ladder past the
register, and the replica's cut line holds code 0 inside. rstb is released 400 ps into the run, as in
the lane. decision() returns (upw, dnw) at the last rising edge of ck_dll, and supply_energy() the
energy that dll_master draws over whole ck_dll periods.

Dead zone
---------

The bench pd_window drives ref and fb from strobe sources behind 100 ohm through a ck_buf each, whose
6-fin output inverter matches the last stage of dl_interp, and loads each with the register clock gate of
its line. fb's skew is stepped once a strobe period from -4 to +4 fine codes in steps of 0.2 code after
three periods of warm-up. The skew is measured between the mid-rail crossings at the detector's pins, and
each sampler's decision is read late in its period. Each window edge is placed midway between the two
readings that bound it. The fine step is the average one of the corner, the rising coarse step of
line_sweep's timing run over 32. The bench also checks that upw and dnw carry the decision taken on each
falling edge of ck_dll and hold for 400 ps either side of the rising edge, and that ck_dll runs at 2 ns.

.. list-table:: Dead zone at nominal (``signoff sim signoff/slice.toml pd_window --corner CORNER``, schematic, branch benches at a664624, final second-cut line da965ff)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Dead zone, fine codes (limit 1 to 3)
     - 1.98
     - 2.43
     - 1.76
   * - Dead zone, ps
     - 1.09
     - 2.08
     - 0.64
   * - Early edge, ps
     - -0.37
     - -0.75
     - -0.13
   * - Late edge, ps
     - 0.72
     - 1.32
     - 0.50
   * - Centre of the window, ps
     - 0.17
     - 0.28
     - 0.19
   * - Average fine step, ps
     - 0.551
     - 0.856
     - 0.362
   * - Readings with both outputs high
     - 0
     - 0
     - 0
   * - Output errors at ck_dll
     - 0
     - 0
     - 0
   * - CPU, s
     - 61
     - 60
     - 60

The three corners took 3.0 core-minutes against the 2 allotted, on a host shared with four other
simulation jobs. On the first functional second-cut line (48da884) the same bench took 2.4 to 2.7
core-minutes in two runs with identical figures (1.77, 2.02 and 1.16 codes), and on the first cut's
line 1.7. The detector deck did not change with the second cut, but the line's timing run, which
gives the fine step, passes five stages of both return chains, and each line's load gate gained its
reset. A trial with the skew swept over ±3 codes only, to save a quarter of the detector's run, moved
the dead zone by up to 0.43 code at ff and at ss met a decision that had not reached a rail, so the
sweep keeps ±4 codes.

The window is relatively wider at ss than at ff, because it is set by a current ratio against the
slope of the edges, which do not scale exactly as the line's step. The positive centre means that the
loop locks with fb up to 0.3 ps late, under half a code at every corner.

The fine step near the lock code is not the average one. On the first cut's line the lock code at tt
was 415, the last code of its segment, and there fb moved by about 1 ps a code.

Mismatch
--------

.. list-table:: Dead zone at ff with a delvtrand draw on every device of pd_window (make pd-mismatch, six seeds, schematic, first cut's line at commit 42b642b)
   :header-rows: 1

   * - Seed
     - Early edge, ps
     - Late edge, ps
     - Fine codes
   * - nominal
     - -0.152
     - 0.399
     - 1.36
   * - 4101
     - -0.192
     - 0.293
     - 1.20
   * - 4102
     - -0.043
     - 0.669
     - 1.76
   * - 4103
     - -0.313
     - 0.654
     - 2.39
   * - 4104
     - -0.032
     - 0.437
     - 1.16
   * - 4105
     - -0.316
     - 0.397
     - 1.76
   * - 4106
     - -0.044
     - 0.675
     - 1.77

The edges move by 0.16 ps rms (0.40 of the first cut's ff fine step of 0.405 ps, 0.44 of the final
second cut's 0.362 ps) and by 0.28 ps at most. This is under one code but not well under it, and
doubling every sampler device moved it only to 0.37 code rms (pd_window, mismatch spread). The
mismatch run was not repeated on the second cut, whose detector is the same cell, and it was not run
at tt or ss. No seed closed the window or set both
outputs high. The lock rule of dll_ctrl holds where no code falls inside the window.

Master DLL at its lock code
---------------------------

.. list-table:: dll_master at tt around the lock code of the code table (make dll-master-check, schematic, first cut's line at commit 42b642b)
   :header-rows: 1

   * - Master code
     - Reading at ck_dll
     - fb behind ref, ps
     - Energy over one ck_dll period, pJ
   * - 412
     - up
     - -3.11
     - 0.461
   * - 415 (lock)
     - window
     - -0.35
     - 0.460
   * - 418
     - down
     - 2.76
     - 0.468

The run took 199 s of CPU with the code table. It was not run at ss or ff, and it was not repeated on
the second cut. The loop is closed around the detector on transistors by the slave bench
(Master lock and slave delay), and lane6 runs dll_master at its trained master code for the energy row.

Planted fault
-------------

tests/faults/pd_window_offset_device_wrong_side.patch puts the early sampler's offset device on the fb
side of its pair. The bench then reads a negative dead zone at every corner (-0.41 codes at tt, -0.84 at
ss and -0.62 at ff, with 2 to 4 readings of both outputs high, on the first cut's line), so the row
pd_window_dead_zone_min fails.
