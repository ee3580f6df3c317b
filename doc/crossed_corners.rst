Crossed corners
===============

The locked corners pair slow transistors with the hot end, the low supply and passives 20% high, and fast
transistors with the cold end, the high supply and passives 20% low. The specification's ranges also allow
the crossings of those pairs. Each block's shortest bench is run at four of them, outside CI, by
``make -k crossed`` (``-k`` so that a crossing that misses a row does not stop the others). The runs use
``signoff sim`` with ``--at`` on a locked corner, so the models, the seed and the netlists are those of CI.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Crossing
     - Based on
     - Changed
   * - slow_cold
     - ss
     - temperature -40 °C
   * - fast_hot_low
     - ff
     - temperature 125 °C, supply 0.665 V
   * - slow_passives_low
     - ss
     - res_scale and cap_scale 0.8
   * - fast_passives_high
     - ff
     - res_scale and cap_scale 1.2

Benches run: tx_reset (tx_ser8), lane15 (driver, near route and sampler on transistors), delay_line (one
line at every coarse step and three segments of fine steps) and model (every block run of the model, the
margins at wire_scale 1 and 2, training on the model), and later pd_window (the master DLL's detector)
by ``make -k crossed CROSSED_BENCHES=pd_window`` on commit 679043a, and code_change (rx_bit's slave line
stepped across a coarse boundary under a running strobe) on commit 679043a at the fast crossings and
after the change of its timing run below at the slow ones. The slave bench was not run at the crossings.

Results
-------

Schematic (transistors) for lane15, tx_reset and delay_line, model for the margins and training. Runs of
``make -k crossed`` on commit 035b216, whose model still used a detector window of 1.5 fine codes.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - tx_reset cases in the wrong phase
     - 0 of 5
     - 0 of 5
     - 0 of 5
     - 0 of 5
   * - lane15 overshoot
     - 0.86%
     - 4.82%
     - 3.19%
     - 1.34%
   * - delay line largest fine step
     - **4.37 ps**
     - 1.22 ps
     - 1.75 ps
     - 1.86 ps
   * - delay line reversals (smallest step)
     - 0 (0.21 ps)
     - **1 (-0.47 ps)**
     - 0 (0.12 ps)
     - 0 (0.11 ps)
   * - delay line range
     - 838 ps
     - 539 ps
     - 772 ps
     - 487 ps
   * - timing margin, model
     - 0.486 UI
     - 0.653 UI
     - 0.555 UI
     - 0.658 UI
   * - timing margin at doubled wires, model
     - 0.438 UI
     - 0.636 UI
     - 0.541 UI
     - 0.640 UI (rerun)
   * - voltage margin, model
     - 221 mV
     - 348 mV
     - 251 mV
     - 363 mV
   * - near-route errors in 10\ :sup:`6` bits, model
     - 0
     - 0
     - 0
     - 0
   * - training error, model (doubled wires)
     - 1.72 ps (5.34 ps)
     - 1.76 ps (1.11 ps)
     - 1.59 ps (1.83 ps)
     - 1.47 ps (1.91 ps)
   * - pd_window dead zone, fine codes (ps)
     - 1.51 (1.25)
     - 2.24 (1.19)
     - 2.26 (1.71)
     - 1.71 (0.82)
   * - code_change findings in 16 loads (boundary)
     - 80 (288)
     - 39 (96)
     - 84 (320)
     - 33 (192)

What failed
-----------

Slow and cold, fine step.
   The largest fine step is 4.37 ps against the 4 ps that the specification sets at the slow corner. It
   sits on the rising edge at the coarse boundaries 31 to 32 (4.37 ps) and 95 to 96 (4.29 ps), where the
   interpolator's late phase at fine code 31 falls short of the next stage's early phase. It is the same
   boundary mismatch between the interpolator's late path and the ladder's coarse step that reverses the
   first boundary at ff (delay-line sweep record, Failures). It is not mended, for the reason given there:
   a fix that acts on the boundary needs a change in dl_coarse_cell, which every stage shares. It stands in
   signoff/pending as crossed_slow_cold_fine_step.

Fast, hot and at the low supply, monotonicity.
   One reversal of -0.47 ps at the first coarse boundary, against -0.11 ps at the locked ff corner. The
   row monotonic is pending after three attempts, and this crossing stands beside it as
   crossed_fast_hot_low_monotonic.

Fast with passives 20% high at doubled wires, model bench.
   The far-route block run stopped on a time step too small at 2.04 ns, so the bench gave no margin. The
   block runs now fall back to the trapezoidal rule after such a stop, as the lane does
   (Failures, lane time-step stops). The rerun (``signoff sim signoff/slice.toml model --corner ff --at
   res_scale=1.2 --at cap_scale=1.2 --at wire_scale=2``, commit 36edb15) ran on the second setting and gave
   0.640 UI and 362 mV, with the detector window now taken from pd_window.

Slow crossings, code-change bench.
   The bench's timing run stopped before the register had taken its second load, so the bench gave no
   figure at slow_cold and slow_passives_low. The register takes a load at the first rising output edge
   after a whole low phase under load, up to a strobe period after load rises, and the run ended 1.2
   periods after it. The timing run now lasts one period longer (commit f139871, ``signoff sim
   ... code_change --corner ss --at temp=-40`` and ``--at res_scale=0.8 --at cap_scale=0.8``), and the
   figures above come from those reruns. The tt figures did not change. Every crossing shows the same
   failure as the locked corners: a boundary step gives an edge in flight a mixed code (Code change
   under a running strobe).

Slow and cold at doubled wires, training.
   Training on the model met its row with 5.34 ps of error against 6 ps, the least headroom of every run.
   The untracked strobe path grows to 185 ps there.
