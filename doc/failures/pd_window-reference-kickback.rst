pd_window: kickback on a self-biased reference
==============================================

The first pd_window compared fb in each sampler with vref, the level of a self-biased 1-fin inverter
decoupled by an 8-fin pmos capacitor, and clocked the samplers with ref. The input devices on vref
pulled it from 0.35 V down to 0.24 V as the tails switched on and up to 0.58 V in the precharge. At tt
the early sampler read "fb ahead" at every skew from -6 ps to +0.35 ps, so there was no usable window.

Each sampler now compares fb with ref directly while both rise, and the offset devices set the window.
Both inputs are driven strongly, so the kickback no longer moves the comparison, and the window sits on
equal crossings without a reference level. A dummy load on fb stands for the clock load on ref.
