* dll_master: master delay line, zero-code replica and phase detector

.subckt dll_master dqs rstb turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 turn15 turn16 turn17 turn18 turn19 turn20 turn21 turn22 turn23 turn24 turn25 turn26 turn27 turn28 turn29 turn30 turn31 turn32 fsel f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 load upw dnw ck_dll vdd vss

* master line, fb
xmaster dqs fb rstb turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 turn15 turn16 turn17 turn18 turn19 turn20 turn21 turn22 turn23 turn24 turn25 turn26 turn27 turn28 turn29 turn30 turn31 turn32 fsel f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 load vdd vss delay_line

* replica held at code 0, ref
* its register never loads, so it keeps the code 0 that rstb sets, and its inputs carry code 0 as well
xreplica dqs ref rstb vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss delay_line

* phase detector
xpd ref fb upw dnw ck_dll vdd vss pd_window

.ends dll_master
