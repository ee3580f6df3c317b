pd_window: offset device at full gate drive
===========================================

An offset device with its gate on vdd, in parallel with one input device, was tried in place of a wider
device on the input. At tt a 1-fin device kept both samplers from ever deciding within -2.5 to +2.4 ps,
and a 2-fin device asserted "fb ahead" below -0.7 ps but gave no "fb behind" in the same range, so the
window did not grow with the device.

The offset device now takes the same gate as the input device beside it (9 fins next to 16), so the
offset is a ratio of two currents that rise together. The window then grew steadily with the device,
0.6 ps at 4 fins, 1.0 ps at 8 and 1.4 ps at 12 (tt, 16 fins on the pair).
