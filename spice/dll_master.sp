* dll_master: master delay line, zero-code replica and phase detector

.subckt dll_master dqs csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 csel16 csel17 csel18 csel19 csel20 csel21 csel22 csel23 csel24 csel25 csel26 csel27 csel28 csel29 csel30 csel31 fsel f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 load upw dnw ck_dll vdd vss

* master line, fb
xmaster dqs fb csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 csel16 csel17 csel18 csel19 csel20 csel21 csel22 csel23 csel24 csel25 csel26 csel27 csel28 csel29 csel30 csel31 fsel f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 load vdd vss delay_line

* replica held at code 0, ref
* its register never loads, so every latch keeps the zero that it settles to at power-up
xreplica dqs ref vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss delay_line

* phase detector
xpd ref fb upw dnw ck_dll vdd vss pd_window

.ends dll_master
