Peak-distortion model
=====================

The model (Python package model/) predicts the eye of the data bit from pulse responses and
subtracts the timing and voltage budgets of the slice. Its parameters come from block simulations on
transistors at the corner being judged (benches/blocks.py), and the bench model (benches/model.py) runs
both at every corner, once with the estimated wire loads and once with every wire load doubled.

Pulse responses
---------------

A pulse response is the voltage at the receiver pad, which is the sampler input, for one bit of 1 on a
line that otherwise sends 0, less the level before the bit. The victim's bit is timed from the
mid-swing crossing at its transmit pad, and a neighbour's bit from the mid-point of its source's edge.
The neighbours' bits are launched on the victim's bit boundaries, as in the lane. Every response is kept
on a 1 ps grid from one UI before the launch to 8 UI after it on the 6 mm route and 5 UI after it on the
1.5 mm route. A run fails if a response has not settled to 1% of its peak in its last UI.

With b\ :sub:`n` the victim's bit launched n UI after bit 0, a\ :sub:`j,n` the bits of neighbour j,
p the victim's response, q\ :sub:`j` the neighbours' responses and v\ :sub:`low` the victim's low
level, the sampler input is taken as the superposition

    v(t) = v\ :sub:`low` + Σ\ :sub:`n` b\ :sub:`n` p(t − nT) + Σ\ :sub:`j` Σ\ :sub:`n` a\ :sub:`j,n` q\ :sub:`j`\ (t − nT)

with T = 125 ps. The driver is not linear, so this is exact only for the pulse that was simulated. The
lane's sampling margin checks the superposition against the transistors.

Peak-distortion eye
-------------------

For a sample taken τ after the launch of bit 0, every other bit on every line is set where it hurts.
The worst 1 and the worst 0 are

    v\ :sub:`1`\ (τ) = v\ :sub:`low` + p(τ) + Σ\ :sub:`n≠0` min(0, p(τ − nT)) + Σ\ :sub:`j,n` min(0, q\ :sub:`j`\ (τ − nT))

    v\ :sub:`0`\ (τ) = v\ :sub:`low` + Σ\ :sub:`n≠0` max(0, p(τ − nT)) + Σ\ :sub:`j,n` max(0, q\ :sub:`j`\ (τ − nT))

and the eye is open where v\ :sub:`1` lies above the reference (vdd/2) and v\ :sub:`0` below it. The
eye width is the longest run of open τ, with its ends placed where the opening crosses zero, and the
sampling point is its middle, where training centres the strobe. The eye height is v\ :sub:`1` − v\ :sub:`0`
there. The voltage margin is taken from twice the smaller of v\ :sub:`1` − vref and vref − v\ :sub:`0`,
because the reference is fixed and an eye that is not centred on it loses the difference.

Byte-wise bus inversion sends a byte or its complement, whichever toggles fewer of the nine lines
(eight data lines and the inversion line) against the previous UI, so at most four of them toggle in a
UI. The other six lines of the byte can always hold still, so every pattern of the three modelled lines
remains possible and the worst case is the same with inversion on and off. The bench therefore prints
the same timing margin for both, and model.dbi.encode is used only in pattern mode.

Budgets
-------

The timing margin is the eye width less the items below, in UI. The voltage margin is the eye height
about the reference less the items below. Each item is the width or height that it takes from the eye.

.. list-table:: Timing budget
   :header-rows: 1

   * - Item
     - Source
     - Value
   * - Sampler aperture
     - sampler run: spread of the decision instant over rising and falling steps of 20 and 150 mV
     - measured
   * - Duty-cycle error
     - strobe-path run: falling-clock delay less rising-clock delay, plus the strobe high time at the
       receiver pads less one UI (6 mm run)
     - measured
   * - Training residual
     - assumed
     - 12 ps
   * - Drift after training
     - assumed
     - 3 ps
   * - Supply jitter
     - strobe-path run: rising-clock delay at the corner's supply −15 mV less that at +15 mV
     - measured
   * - Random jitter
     - assumed 0.5 ps rms, 14 times
     - 7 ps

.. list-table:: Voltage budget
   :header-rows: 1

   * - Item
     - Source
     - Value
   * - Sampler offset
     - sampler run: 2(\|mean\| + 3σ) of the offsets of eight mismatch copies
     - measured
   * - Sensitivity
     - sampler run: twice the smallest alternating input about vref that the nominal sampler resolves
       from there up
     - measured
   * - Reference error
     - assumed
     - 14 mV
   * - Supply noise
     - assumed, because the supplies are ideal in simulation
     - 30 mV
   * - Random noise
     - assumed 1 mV rms, 14 times
     - 14 mV

The bit error rate is printed as an estimate (ber_estimate_log10). It gives the random jitter and noise
back to the margins, takes half of each margin as the distance from the sampling point to the budgeted
eye's edge, and adds the Gaussian tails of 0.5 ps rms jitter and 1 mV rms noise at those distances.

Pattern mode
------------

model.error_count superposes the pulse responses for given bit streams and samples every bit. Even bits
go to the rising-edge sampler and odd bits to the falling-edge one, which samples later by the duty-cycle
error. Each sample is moved by Gaussian jitter of 0.5 ps rms (taken to first order through the waveform's
slope) and given Gaussian noise of 1 mV rms, from a fixed seed, and is compared with vref plus the
sampler's offset. The bench runs 10\ :sup:`6` bits on the 1.5 mm route: PRBS7 on the victim, PRBS9 (seed
0x1A5) and PRBS15 (seed 0x3C3C) on the neighbours, sampled at the centre of that route's
peak-distortion eye, with the rising-edge sampler's threshold at vref + (\|mean\| + 3σ) and the
falling-edge sampler's at vref − (\|mean\| + 3σ).

model.sampling_margin is the margin that the model and the transistors are compared on. It builds the
sampler input from the very bits of a run and returns the least time from a sampler clock edge to the
nearer crossing of the reference, through measure.eye.sampling_margin, as the lane measures it.

Block simulations
-----------------

Every deck includes the corner's header and cells, so the corner's models, supply, temperature and
res_scale, cap_scale and wire_scale reach every leaf.

.. list-table:: Block simulations (benches/blocks.py)
   :header-rows: 1

   * - Deck
     - Contents
     - Gives
   * - far
     - tx_ser8 and tx_driver sending one bit of 1 in word 1, tx_strobe and its pair, the 6 mm ladders,
       both samplers on the pad
     - 6 mm victim pulse, ck1 phase, first bit time at the transmit pad, flight time, data minus strobe,
       strobe high time at the receiver pads
   * - crosstalk
     - both routes: each neighbour's pulse from a source behind the route's impedance with 30 ps edges,
       victim drivers holding their lines low, both samplers on each pad; on the 1.5 mm route the driver
       is first fed one bit by a source with a 20 ps edge behind 200 ohm
     - neighbour pulses of both routes, 1.5 mm victim pulse
   * - sampler
     - thirteen rx_samplers clocked at 4 GHz by a source behind 25 ohm with the sampler clock's edge from
       the strobe-path run; inputs behind 43 ohm, reference behind 200 ohm and 200 fF
     - offsets of eight copies with delvtrand on every device (15 mV over sqrt(nfin·m), seed 7001), the
       nominal sampler's sensitivity, decision instants for the aperture
   * - strobe
     - rx_strobe, the slave line's code-0 path (coarse stages 0 and 1, the step stage, the interpolator
       and the register's clock gate), ck_split, both ck_buf with the samplers, flip-flops and divider of
       rx_bit as loads, at the corner's supply and 15 mV either side
     - untracked delay to the rising and falling sampler clocks, duty-cycle error, supply jitter
   * - table
     - benches/line_sweep.py code_table
     - rising-edge delay of every code above code 0, lock code, untracked path in codes
   * - detector
     - benches/pd_window.py dead_zone: pd_window driven by two ck_buf with the skew of fb stepped from -4
       to +4 fine codes, and the line's timing run for the fine step
     - the detector's window and its centre, which the logic's training takes as dead_zone_ps and as a
       replica offset (replica_mismatch_ps)

At code 0 the edge turns back in coarse stage 0, stage 1 only holds its return output high and the
other stages stay idle, so the strobe-path deck leaves them out. The sampler's outputs carry only their
wire loads, because the decision is made before the set-reset latch.

Functions for the lane
----------------------

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - benches.model.run(corner, folder)
     - (figures, context). context holds far and near (model.Pulses), timing (first_ck1, ck1_period,
       first_bit_tx, flight, data_minus_strobe), table, measured, untracked, duty_error, offsets
   * - model.sampling_margin(pulses, victim_bits, neighbour_bits, launch, clock_edges, reference)
     - least sampling margin in seconds; launch is the first bit's time at the transmit pad
       (timing["first_bit_tx"]), neighbour_bits the two neighbour streams, clock_edges the rising
       crossings of both sampler clocks
   * - model.waveform(pulses, victim_bits, neighbour_bits, launch)
     - (t, v) of the superposed sampler input

The bench also writes model_6mm.json into its run folder, with the 6 mm pulse record (victim,
neighbour_a, neighbour_b, low, step, start), the flight time, vdd, the reference, the UI and the items of
both budgets, so that model.Pulses.from_block rebuilds the pulses without a simulation.
scripts/plot_margin_scan.py reads it.

Results
-------

The figures below come from the model on pulse responses, sampler, strobe-path and code-table runs of
the transistor schematics in the sign-off run named in the README (bench model, at every corner with
the estimated wire loads and with every wire load doubled). Sampling instants are resolved to 1 ps, so
the aperture is the spread plus 1 ps, and the sensitivity figure is the smallest level tried (0.125 mV).

.. list-table:: Model bench (signoff run, bench model; model on block simulations of the schematics)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, wires doubled
     - ss, wires doubled
     - ff, wires doubled
   * - Timing margin (inversion on or off)
     - 0.625 UI
     - 0.459 UI
     - 0.673 UI
     - 0.612 UI
     - 0.428 UI
     - 0.662 UI
   * - Voltage margin
     - 342 mV
     - 149 mV
     - 424 mV
     - 341 mV
     - 148 mV
     - 424 mV
   * - Errors / bits, 1.5 mm route
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bit error rate estimate, log10
     - -1576
     - -901
     - -1806
     - -1516
     - -797
     - -1750
   * - Victim pulse peak at the receiver pad
     - 704 mV
     - 582 mV
     - 814 mV
     - 704 mV
     - 581 mV
     - 814 mV
   * - Peak-distortion eye width
     - 111.1 ps
     - 93.4 ps
     - 115.6 ps
     - 111.0 ps
     - 93.4 ps
     - 115.5 ps
   * - Eye height about vref
     - 456 mV
     - 262 mV
     - 536 mV
     - 454 mV
     - 263 mV
     - 535 mV
   * - 1.5 mm eye width
     - 120.6 ps
     - 113.4 ps
     - 122.8 ps
     - 120.6 ps
     - 113.5 ps
     - 122.7 ps
   * - Sampler aperture
     - 2 ps
     - 2 ps
     - 2 ps
     - 1 ps
     - 3 ps
     - 2 ps
   * - Sampler offset sigma
     - 7.2 mV
     - 7.1 mV
     - 6.8 mV
     - 6.9 mV
     - 7.3 mV
     - 6.8 mV
   * - Sampler offset mean
     - -6.5 mV
     - -6.2 mV
     - -6.0 mV
     - -6.2 mV
     - -6.2 mV
     - -6.0 mV
   * - Untracked strobe path
     - 115.1 ps
     - 164.3 ps
     - 83.9 ps
     - 138.7 ps
     - 205.6 ps
     - 96.5 ps
   * - Duty-cycle error
     - 1.7 ps
     - -1.5 ps
     - 2.9 ps
     - 2.4 ps
     - -1.2 ps
     - 3.2 ps
   * - Supply jitter, 15 mV either side
     - 7.2 ps
     - 10.5 ps
     - 4.5 ps
     - 9.1 ps
     - 13.6 ps
     - 5.6 ps
   * - Lock code
     - 415
     - 273
     - 623
     - 291
     - 186
     - 464
   * - Untracked path in codes (u)
     - 191
     - 180
     - 208
     - 161
     - 153
     - 178
   * - Training: worst centre error
     - 1.55 ps
     - 3.11 ps
     - 0.97 ps
     - 0.87 ps
     - 1.86 ps
     - 1.63 ps
   * - Training: word clocks
     - 1880
     - 983
     - 2018
     - 1146
     - 814
     - 1609
   * - Training: failed pins
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU of the bench
     - 129 s
     - 105 s
     - 174 s
     - 111 s
     - 94 s
     - 171 s
   * - CPU of the code table
     - 31 s
     - 24 s
     - 41 s
     - 24 s
     - 18 s
     - 33 s

The peak-distortion eye should be no wider than any eye of a real pattern. At ss the model's eye is
about 1.7 ps wider than lane6's PRBS7 eye on transistors, an error of superposing a single pulse through
a driver that is not linear. The offset mean of the eight copies comes from their draws (its standard
error is 2.5 mV), because the nominal sampler resolves 0.125 mV. The supply jitter at ss exceeds the
8 ps allotted, and the margin holds because the eye closes by about 32 ps rather than 45.

An earlier run with doubled wires left one of the 18 pins 40 to 48 ps from its centre at tt and ff. The
cause was the logic's edge search near code 0, which is fixed
(doc/failures/logic-left-edge-near-code-zero.rst), and the table above comes from the fixed logic.

Planted fault
-------------

tests/faults/model_ck_split_complement_gate.patch feeds the complement output inverter of ck_split from
true_mid instead of comp_mid. The falling-edge sampler clock then rises with the rising-edge one, half a
strobe period from its place, and the strobe-path run carries that into the duty-cycle error. The
figures below come from `signoff sim signoff/slice.toml model --corner C --at wire_scale=1.0` in a
patched copy of the project.

.. list-table:: Model bench with the fault planted
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Duty-cycle error
     - 125.2 ps
     - -124.9 ps
     - 124.9 ps
   * - Timing margin
     - -0.364 UI
     - -0.530 UI
     - -0.304 UI
