tokstrobedeskew
===============

tokstrobedeskew is the controller-side data-bit slice of an HBM-style PHY on the ASAP7 predictive 7 nm
FinFET kit. It carries 8 Gb/s a pin, double data rate on a forwarded 4 GHz strobe, over a 1.5 mm route to a
near DRAM stack and a 6 mm route to a far one, both dense, unterminated and coupled interposer lines. Each
bit's strobe is deskewed by a master-slave digital DLL built from a ladder-shaped NAND coarse line, a
partitioned complementary-driving interpolator and a windowed phase detector with a consecutive-decision
filter, after the technique of "An area-efficient and wide-range digital DLL for per-pin deskew
applications" (Chung and Yu, Turkish Journal of Electrical Engineering and Computer Sciences, 2017,
Sections 2 and 3).

```
 word d[7:0] @ ck1                                                         w[7:0] @ wck
      |                                                                          ^
      v                                                                          |
  tx_ser8 --> tx_driver --> bump ==== victim line, 6 mm or 1.5 mm ==== bump --+--> rx_sampler (rise) --+--> 1:8 deserialiser
                                    (both neighbours run their own PRBS)      +--> rx_sampler (fall) --+
  ck4 --> tx_strobe --> 2 x tx_driver --> bumps ==== strobe pair ==== bumps --> rx_strobe --> slave delay_line --> ck_buf
                                                                                     |
                                                                                     +--> dll_master (not built yet)
```

Results
-------

All figures below come from `signoff run signoff/slice.toml` (benches lane6, lane15 and tx_reset) on the
transistor schematics of every block, with estimated wire loads and no layout.

| Figure | tt | ss | ff | Specification | Run |
|---|---|---|---|---|---|
| PRBS7 errors, 6 mm route, both neighbours switching | 0 | 0 | 0 | 0 | lane6 |
| PRBS7 bits compared | 144 | 144 | 144 | at least 127 | lane6 |
| Eye width at the sampler input, 6 mm | 111.7 ps | 91.7 ps | 119.1 ps | at least 62.5 ps at ss | lane6 |
| Eye height at the sampler input, 6 mm (best phase) | 544 mV | 353 mV | 616 mV | at least 180 mV at ss | lane6 |
| Eye height at the sampling phase | 489 mV | 340 mV | 554 mV | reported | lane6 |
| Least sampling margin to a data crossing | 53.9 ps | 37.0 ps | 58.2 ps | reported | lane6 |
| Energy a bit without the master DLL's sixteenth | 0.197 pJ | 0.161 pJ | 0.239 pJ | under 1.2 pJ at tt with it | lane6 |
| Overshoot at the 1.5 mm receiver pad, all three lines rising | 2.9% | 0.4% | 5.5% | under 15% | lane15 |
| tx_ser8 reset cases in the wrong phase (of 5) | 0 | 0 | 0 | 0 | tx_reset |

The slave code in lane6 is set from the delay line's transfer measured in the same run (code 127 at tt,
179 at ss, 256 at ff), because the training logic is not built yet. The energy row of the specification
stays open until the master DLL exists. Each lane6 run compares 144 bits of PRBS7, a count that proves
no low error rate. ngspice adds no device noise in transient, so the eye carries no random jitter.

The master DLL, the SystemVerilog logic, the peak-distortion model, the delay-line, slave, logic and flow
benches and the planted faults are not built yet. Every row and part that is open is listed in
signoff/pending, which CI prints. The eye at tt is plotted in doc/plots/eye_6mm_tt.png (scripts/plot_eye.py
on the lane6 run folder) and the channel loss in doc/plots/channel_loss.png (scripts/plot_channel.py). The
datasheet is doc/datasheet.rst, the design review doc/design_review.rst, and the notes on design failures
are in doc/failures/.

Set-up and use
--------------

The project needs the tools of its machine: ngspice 45 with OSDI, xschem 3.4, the ASAP7 kit under
`PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff` is the project's
sign-off: only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

Run the lane over the 6 mm route at the typical corner (builds the netlists and channels first):

    make lane

Run the tests (builds first):

    make test

CI runs `.ci/run`, which installs the packages, builds everything from source, runs `make test`, then
`signoff run signoff/slice.toml`, prints each bench's CPU and wall time and the pending list, and fails
unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics, one cell a file |
| sym/ | FinFET symbols for the ASAP7 BSIM-CMG models |
| spice/ | hand-written SPICE levels above the leaves |
| scripts/ | leaf netlister with wire loads, channel generator, plot scripts |
| benches/ | command benches run by `signoff` (lane6, lane15, tx_reset) |
| measure/ | measurement code of the benches (PRBS, bit comparison, eye, overshoot, energy) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests; tests/cases/ holds inputs written here, tests/fixtures/ those taken from elsewhere |
| doc/ | datasheet, design review table, notes on design failures, plots |
