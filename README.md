tokstrobedeskew
===============

tokstrobedeskew is the controller-side data-bit slice of an HBM-style PHY on the ASAP7 predictive 7 nm
FinFET kit. It carries 8 Gb/s a pin, double data rate on a forwarded 4 GHz strobe, over a 1.5 mm route to a
near DRAM stack and a 6 mm route to a far one, both dense, unterminated and coupled interposer lines. Each
bit's strobe is deskewed by a master-slave digital DLL built from a ladder-shaped NAND coarse line with two return chains, a
partitioned complementary-driving interpolator and a windowed phase detector with a consecutive-decision
filter, after the technique of "An area-efficient and wide-range digital DLL for per-pin deskew
applications" (Chung and Yu, Turkish Journal of Electrical Engineering and Computer Sciences, 2017,
Sections 2 and 3). SystemVerilog logic locks the DLL and trains every bit, and a Python peak-distortion
model closes the logic's loops and judges the margins.

```
 logic (rtl/): gearbox 16:8 / 8:16 at 1 GHz, core at 500 MHz, DLL controller, code decode, training,
               bus inversion, PRBS, registers, for 16 data pins and 2 bus-inversion pins
      | word d[7:0] @ ck1                                                        w[7:0] @ wck ^
      v                                                                                       |
  tx_ser8 --> tx_driver --> bump ==== victim line, 6 mm or 1.5 mm ==== bump --+--> rx_sampler (rise) --+--> 1:8 deserialiser
                                    (both neighbours run their own PRBS)      +--> rx_sampler (fall) --+
  ck4 --> tx_strobe --> 2 x tx_driver --> bumps ==== strobe pair ==== bumps --> rx_strobe --> slave delay_line --> ck_split, ck_buf
                                                                                     |               ^ slave code
                                                                                     +--> dll_master: master delay_line, zero-code replica, pd_window
                                                                                              | upw, dnw, ck_dll                ^ master code
                                                                                              v                                 |
                                                                                       logic: dll_ctrl -> code_dec -------------+
```

Results
-------

Every figure in the first table comes from `signoff run signoff/slice.toml` in the CI script on a clean
clone of commit e2386a7, on the delay line's third interpolator: four phases from one stack design, four
units a leg, and a mixing node that settles more slowly than the chains' step, which took the bow of each
segment from 2.8 ps to 0.69 ps at ss (Delay line, Interpolator). The run of c4cad87, the first on that
line, gave the same figures but for the flow's, since its retraining compare, written as a product,
changed the top's netlist and left the fast hold 5.1 ps short (flow: fast hold missed after the
retraining compare was rewritten, in the failure notes).

Transistor figures come from ngspice on the xschem schematics with estimated wire loads, model figures
from the peak-distortion model on block simulations made in the same bench at the same corner, and logic
figures from the RTL in Icarus. The only layout is the logic's, from the kit's OpenROAD flow in the same
run, whose figures are in the second table.

| Figure | tt | ss | ff | Specification | Bench | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors over 6 mm, both neighbours switching | 0 | 0 | 0 | 0 at every corner | lane6 | transistors |
| PRBS7 bits compared | 144 | 144 | 144 | at least 127 | lane6 | transistors |
| Eye width at the sampler input, 6 mm | 111.7 ps | 91.7 ps | 119.0 ps | at least 62.5 ps at ss | lane6 | transistors |
| Eye height at the sampler input, 6 mm | 544 mV | 353 mV | 619 mV | at least 180 mV at ss | lane6 | transistors |
| Least sampling margin, 6 mm | 55.8 ps | 44.6 ps | 59.0 ps | reported | lane6 | transistors |
| Model against transistors on the sampling margin | 1.2% | 4.8% | 1.5% | at most 20% | lane6 | model and transistors |
| Energy a bit, with a sixteenth of the strobe and of dll_master | 0.214 pJ | 0.172 pJ | 0.257 pJ | under 1.2 pJ at tt | lane6 | transistors |
| Overshoot at the 1.5 mm receiver pad, both neighbours from PWL sources behind 59 ohm (the driver's tt impedance) at every corner | 2.8% | 0.4% | 5.4% | under 15% | lane15 | transistors |
| Errors / bits over 1.5 mm | 0 / 10^6 | 0 / 10^6 | 0 / 10^6 | 0 in at least 10^6 | model | model |
| Timing margin after the budget, 6 mm | 0.620 UI | 0.456 UI | 0.681 UI | at least 0 | model | model |
| Voltage margin after the budget, 6 mm | 342 mV | 149 mV | 424 mV | at least 0 | model | model |
| Timing margin, every wire load doubled | 0.594 UI | 0.396 UI | 0.659 UI | at least 0 | model | model |
| Voltage margin, every wire load doubled | 341 mV | 148 mV | 424 mV | at least 0 | model | model |
| Timing margin with bus inversion off (stretch) | 0.620 UI | 0.456 UI | 0.681 UI | at least 0.35 (stretch) | model | model |
| Training error, worst of 18 pins, skews within 40 ps | 1.42 ps | 2.15 ps | 1.08 ps | at most 6 ps | model | logic on the model |
| Training time, word clocks (the lock takes about 120 more) | 1179 clocks | 832 clocks | 1606 clocks | at most 5,000 | model | logic on the model |
| Delay line: largest fine step, worse edge | 0.72 ps | 1.13 ps | 0.47 ps | at most 4 ps at ss | delay_line | transistors |
| Delay line: reversals, either edge | 0 | 0 | 0 | 0 at every corner | delay_line | transistors |
| Delay line: range above code 0, shorter edge | 583 ps | 897 ps | 388 ps | at least 250 ps at ff | delay_line | transistors |
| Delay line: bow, largest departure from each swept segment's chord, worse edge | **0.63 ps** | **0.69 ps** | 0.45 ps | at most 0.5 ps (own row) | delay_line | transistors |
| Delay line: periods to full swing after reset from chains 7 stages apart, bad edges | 1, 0 | 1, 0 | 0, 0 | at most 3, 0 (own rows) | line_reset | transistors |
| Phase detector dead zone, fine codes | 1.98 | 2.43 | 1.76 | 1 to 3 (own rows) | pd_window | transistors |
| Slave above its zero-code delay, worst distance from 62.5 ps on either edge, master locked on transistors | 3.27 ps | 4.70 ps | 1.89 ps | at most 6 ps | slave | transistors |
| Mismatch seeds, failed locks | 10, 0 | 10, 0 | 10, 0 | at least 10 seeds | slave | transistors |
| Code change across a coarse boundary (16 loads) and a half boundary (8 loads), bad sampler clock edges | 0 | 0 | 0 | 0 (own row) | code_change | transistors |
| Logic bench: failures / cases | 0 / 16 |  |  | 0 failures, at least 7 cases | logic | RTL in Icarus |
| Logic bench: calibration failures reported | 2 |  |  | at least 1 | logic | RTL in Icarus |
| Logic bench: failed DLL controller, master load and load-order cases | 0, 0, 0 |  |  | 0 (own rows) | logic | RTL in Icarus |
| Logic bench: failed round-trip cases (register read, checker moved, late lane failure) | 0 |  |  | 0 (own row) | logic | RTL in Icarus |
| Reset test: unknown output bits | 0 |  |  | 0 | reset | RTL in Icarus |
| Reset test: output bits checked | 1406 |  |  | at least 64 | reset | RTL in Icarus |
| tx_ser8 reset cases in the wrong phase (of 5) | 0 | 0 | 0 | 0 (own row) | tx_reset | transistors |

The logic's layout comes from the kit's stock OpenROAD flow, run by bench flow on four threads:
pin_lane is hardened once as a block and placed above each of the 18 analog slices on their 40 um pitch,
in a top that is a 720 um strip along them (flow/config.mk and flow/pin_lane/config.mk). Each slack is
the smaller of the lane's and the top's.

| Figure | Slow Liberty | Fast Liberty | Specification | Run | Source |
|---|---|---|---|---|---|
| Worst setup slack, lane and top | +13.8 ps | +163.9 ps | at least 0 | flow, 6_corner_slack | layout of the logic |
| Worst hold slack, lane and top | +17.6 ps | +3.4 ps | at least 0 | flow, 6_corner_slack | layout of the logic |
| Derate, early and late, cells and nets | 5% | 5% | at least 5% | flow, 6_final SDC | layout of the logic |
| Violations after detailed routing, lane and top | 0 |  | 0 | flow, 5_2_route log | layout of the logic |
| Cells after synthesis (LVT): one lane; the top without its lanes | 3,431; 5,999 |  | reported | flow, synth_stat | layout of the logic |
| Routed wire: one lane; the top without its lanes | 12.75 mm; 130.85 mm |  | reported | flow, 5_2_route log | layout of the logic |
| Ports off the pin plan | 0 |  | 0 (own check) | flow, 6_final DEF | layout of the logic |
| Layout fault caught (pin plan counted from the right) | yes, 1,206 pins off the plan |  | caught | signoff run, faults | pin placement step |
| CPU of the flow | 90.3 core-minutes (lane 13.5, top 76.1, 69.4 of it in detailed routing) |  | 45 core-minutes (plan) | flow | CPU |

The lane compares 144 bits of PRBS7 at each corner, a count that proves no low error rate. ngspice adds
no device noise in transient, so the transistor eye carries no random jitter, and a bit error rate from
the model is an estimate under the noise and jitter that doc/model.rst states. Each lane6 run samples at
the master code and the slave code that the logic found when it trained all 18 pins on the model at the
same corner.

`signoff run signoff/slice.toml --release` was tried on a clean clone of commit 1bc4dc7 and ended in
SIGNOFF FAIL (exit 1): 30 of the 39 rows met and faults 4 of 4 caught, as in CI, and at a release no
pending row may stand, so the nine open rows failed it. It has not been run since. The bow row and the
rows of signoff/pending that are not yet built would fail it today.

CPU in the CI script's run on a clean clone of e2386a7, as scripts/bench_times.py prints it: 230.6
core-minutes of bench CPU over 41 runs (signoff run 13,493 s of user time and 49.9 minutes of wall time
on the host's 8 virtual cores), against the 210 that the plan allots with the flow. By bench: flow 90.3
(lane 13.5, top 76.1, of which 69.4 in the top's detailed routing), lane6 37.0, slave 32.2, model 17.3
and 9.3 for its fault's three runs, delay_line 15.3, code_change 13.6, tx_reset 3.7, logic 3.0 and 3.0
for its fault, lane15 2.6, pd_window 1.4 and 1.2 for its fault, line_reset 0.8, reset under a second.
The layout fault's own check prints no CPU figure. The run of c4cad87 on the same host took 213.2
core-minutes, with the flow at 78.0 and the slave at 30.5. The line's benches came back within their
allotments (delay_line 21, slave 32, code_change 20) but for the slave, 0.2 over in this run, because
their fine codes run on the interpolator alone, the slave's detector runs stop after their last reading
and code_change runs the loads of a boundary in one deck. On a two-core machine the run would take
about 120 minutes, at CI's limit (review_DR25 and review_DR19 in the pending list). The transistor lane
deck cost 2.73 CPU seconds a lane bit at tt (lane6.cpu_s_per_lane_bit).

Open items are listed in signoff/pending, which CI prints. The third interpolator took the slave at ss
within 6 ps (4.70 ps) on CI's ten seeds, while 2 of the 100 seeds of `make slave-seeds` at ss miss it
on the falling edge (seed 83, 7.41 ps). It lets the logic bench's drift case hold on the swept tables
of every corner at the threshold of 1/32, but its bow misses the 0.5 ps row at tt and ss (0.63 and 0.69 ps, first attempt),
because the first codes of each segment still sag about 0.5 ps where the early chain holds most of the
weight. The slave's spread under mismatch is 2.39 ps rising and 2.31 ps falling over 100 seeds at ss
against 1.2 ps, and it lies in the first stages of the ladder, whose wider gates are not yet built
(Design review, DR28 and DR29). The flow meets its six rows in CI but costs more than twice its
allotment, because the top routes about 131 mm of wire against about 60 mm planned (review_DR19 and
review_DR30). The strobe distribution, the repairs of the corner review and the recorded runs on the
final line and tree (the slave at ss with doubled wire loads and the crossed corners) are not yet built
or made, and CI's CPU exceeds the plan (review_DR25). The layout fault, a pin plan that counts the
analog slices from the right, is caught by the flow's pin placement step alone (`make flow-pins`). The datasheet is doc/datasheet.rst, with the model in
doc/model.rst, the logic in doc/logic.rst, the delay line in doc/delay_line.rst and its sweeps in doc/delay_line_sweep.rst, the phase
detector and master in doc/pd_window.rst, the master lock and slaves in doc/slave.rst, the code-change
run in doc/code_change.rst and the crossed corners in doc/crossed_corners.rst. The design review is
doc/design_review.rst, and notes on design failures are in doc/failures/. Plots: the eyes at tt and ss
(doc/plots/eye_6mm_tt.png and eye_6mm_ss.png), the model's eye height against sampling phase at ss
(margin_scan_6mm_ss.png), the training of all 18 pins at tt (training_tt.png), the channel loss
(channel_loss.png) and the routed logic (layout_logic.png).

Set-up and use
--------------

The project needs the tools of its machine: ngspice 45 with OSDI, xschem 3.4, Icarus Verilog 13,
Verilator 5, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (platform
asap7) and KLayout, the ASAP7 kit under `PDK_ROOT`, Python 3 with the packages in
requirements.txt (numpy, pytest, cocotb, matplotlib, pillow), and the sign-off command `signoff`. `signoff` is the
project's sign-off: only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

Run the lane over the 6 mm route at the typical corner, with its block simulations, model and training
(builds the netlists and channels first):

    make lane

Run the tests (builds first):

    make test

`make rtl` lints every module of the logic in Verilator and reads the top into Yosys, and `make sweep`
measures all 1024 codes of the delay line at each corner (hours of CPU). The longer runs on transistors
are make targets whose results the docs record: `make slave-full` (the master locked from reset, the
replica offsets of design review R4 and 100 mismatch seeds a corner), `make code-change-all` (every
coarse boundary in use at 16 phases and every half boundary at 8), `make wire2` (lane6 and the slave bench with every wire load
doubled), `make -k crossed` (each block's shortest bench at the crossed corners) and `make pd-mismatch`.
`make flow` takes the logic through the kit's stock OpenROAD flow on four threads, the lane as a block
and then the top with its 18 lanes, and prints the slack, derate, routing violations and pin-plan
figures of both (about 120 core-minutes, most of it in the top's detailed routing), and `make flow-pins`
runs the flow's pin placement step alone and checks it against the pin plan (seconds).
`make plots` reruns lane6 at ss and the model bench at tt and redraws the ss eye, the margin scan and
the training trace in doc/plots/ (about 20 CPU minutes). CI runs `.ci/run`, which
installs the packages, builds everything from source, lints the RTL, runs `make test`, then `signoff run
signoff/slice.toml`, prints each bench's CPU and wall time, their total and the pending list, and fails
unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics, one cell a file |
| sym/ | FinFET symbols for the ASAP7 BSIM-CMG models |
| spice/ | hand-written SPICE levels above the leaves |
| rtl/ | SystemVerilog logic, one module a file |
| flow/ | the logic's OpenROAD flow: the script, its configuration and constraints, the pin plan, the post-tree repair and the corner report |
| tb/ | logic testbenches: the reset test, the cocotb bench and the scenario runner, the table converter, and the dll_ctrl harness that the slave bench closes around the transistor detector |
| model/ | Python peak-distortion model |
| benches/ | command benches run by `signoff` (lane6, lane15, tx_reset, model, delay_line, line_reset, pd_window, slave, code_change, logic, reset), the block simulations, and flow.py, which runs the OpenROAD flow and reads its reports |
| measure/ | measurement code of the benches (PRBS, bit comparison, eye, overshoot, energy, clock edges) and the layout's pin-plan check |
| scripts/ | leaf netlister with wire loads, channel generator, code map, plot scripts, CPU summary |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests; tests/cases/ holds inputs written here (a measured code table, with its generator named inside), tests/fixtures/ those taken from elsewhere; tests/faults/ the planted faults |
| doc/ | datasheet, model, logic and delay-line references, design review table, notes on design failures, plots |
