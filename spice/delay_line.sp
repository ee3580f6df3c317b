.subckt delay_core in out turn0_q turn1_q turn2_q turn3_q turn4_q turn5_q turn6_q turn7_q turn8_q turn9_q turn10_q turn11_q turn12_q turn13_q turn14_q turn15_q turn16_q turn17_q turn18_q turn19_q turn20_q turn21_q turn22_q turn23_q turn24_q turn25_q turn26_q turn27_q turn28_q turn29_q turn30_q turn31_q turn32_q fsel_q f0_q f1_q f2_q f3_q f4_q f5_q f6_q f7_q f8_q f9_q f10_q f11_q f12_q f13_q f14_q f15_q vdd vss

* forward chain and return chains
* odd stages take chain A on their B ports, so each stage turns into the chain of its own parity.
* beyond a turn each return chain holds the level that lets its turning stage pass the edge, which
* takes chain A's far end high and chain B's low, since the chains differ by one inversion there.
xstage0 in fwd1 reta1 reta0 retb1 retb0 turn0_q vdd vss dl_coarse_cell
xstage1 fwd1 fwd2 retb2 retb1 reta2 reta1 turn1_q vdd vss dl_coarse_cell
xstage2 fwd2 fwd3 reta3 reta2 retb3 retb2 turn2_q vdd vss dl_coarse_cell
xstage3 fwd3 fwd4 retb4 retb3 reta4 reta3 turn3_q vdd vss dl_coarse_cell
xstage4 fwd4 fwd5 reta5 reta4 retb5 retb4 turn4_q vdd vss dl_coarse_cell
xstage5 fwd5 fwd6 retb6 retb5 reta6 reta5 turn5_q vdd vss dl_coarse_cell
xstage6 fwd6 fwd7 reta7 reta6 retb7 retb6 turn6_q vdd vss dl_coarse_cell
xstage7 fwd7 fwd8 retb8 retb7 reta8 reta7 turn7_q vdd vss dl_coarse_cell
xstage8 fwd8 fwd9 reta9 reta8 retb9 retb8 turn8_q vdd vss dl_coarse_cell
xstage9 fwd9 fwd10 retb10 retb9 reta10 reta9 turn9_q vdd vss dl_coarse_cell
xstage10 fwd10 fwd11 reta11 reta10 retb11 retb10 turn10_q vdd vss dl_coarse_cell
xstage11 fwd11 fwd12 retb12 retb11 reta12 reta11 turn11_q vdd vss dl_coarse_cell
xstage12 fwd12 fwd13 reta13 reta12 retb13 retb12 turn12_q vdd vss dl_coarse_cell
xstage13 fwd13 fwd14 retb14 retb13 reta14 reta13 turn13_q vdd vss dl_coarse_cell
xstage14 fwd14 fwd15 reta15 reta14 retb15 retb14 turn14_q vdd vss dl_coarse_cell
xstage15 fwd15 fwd16 retb16 retb15 reta16 reta15 turn15_q vdd vss dl_coarse_cell
xstage16 fwd16 fwd17 reta17 reta16 retb17 retb16 turn16_q vdd vss dl_coarse_cell
xstage17 fwd17 fwd18 retb18 retb17 reta18 reta17 turn17_q vdd vss dl_coarse_cell
xstage18 fwd18 fwd19 reta19 reta18 retb19 retb18 turn18_q vdd vss dl_coarse_cell
xstage19 fwd19 fwd20 retb20 retb19 reta20 reta19 turn19_q vdd vss dl_coarse_cell
xstage20 fwd20 fwd21 reta21 reta20 retb21 retb20 turn20_q vdd vss dl_coarse_cell
xstage21 fwd21 fwd22 retb22 retb21 reta22 reta21 turn21_q vdd vss dl_coarse_cell
xstage22 fwd22 fwd23 reta23 reta22 retb23 retb22 turn22_q vdd vss dl_coarse_cell
xstage23 fwd23 fwd24 retb24 retb23 reta24 reta23 turn23_q vdd vss dl_coarse_cell
xstage24 fwd24 fwd25 reta25 reta24 retb25 retb24 turn24_q vdd vss dl_coarse_cell
xstage25 fwd25 fwd26 retb26 retb25 reta26 reta25 turn25_q vdd vss dl_coarse_cell
xstage26 fwd26 fwd27 reta27 reta26 retb27 retb26 turn26_q vdd vss dl_coarse_cell
xstage27 fwd27 fwd28 retb28 retb27 reta28 reta27 turn27_q vdd vss dl_coarse_cell
xstage28 fwd28 fwd29 reta29 reta28 retb29 retb28 turn28_q vdd vss dl_coarse_cell
xstage29 fwd29 fwd30 retb30 retb29 reta30 reta29 turn29_q vdd vss dl_coarse_cell
xstage30 fwd30 fwd31 reta31 reta30 retb31 retb30 turn30_q vdd vss dl_coarse_cell
xstage31 fwd31 fwd32 retb32 retb31 reta32 reta31 turn31_q vdd vss dl_coarse_cell
xstage32 fwd32 fwd33 vdd reta32 vss retb32 turn32_q vdd vss dl_coarse_cell

* interpolator
xmix reta0 retb0 fsel_q f0_q f1_q f2_q f3_q f4_q f5_q f6_q f7_q f8_q f9_q f10_q f11_q f12_q f13_q f14_q f15_q out vdd vss dl_interp
.ends delay_core

.subckt delay_line in out rstb turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 turn15 turn16 turn17 turn18 turn19 turn20 turn21 turn22 turn23 turn24 turn25 turn26 turn27 turn28 turn29 turn30 turn31 turn32 fsel f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 load vdd vss

* control register
* the latches are open while out is high and load was high at the last low phase of out, so the
* controls change just after a rising output edge. rstb low closes them and clears them to code 0,
* which turns chain A at stage 0 and chain B at stage 1 with every leg on chain A.
* the load gate is clocked from a buffer of out, because its own devices switch only on the edges
* that open and close the register and would move exactly those output edges.
xtap out out_tap vdd vss ck_buf
xgate out_tap load rstb open openb vdd vss dl_load_gate
xturn0 turn0 open openb rstb turn0_q vdd vss dl_latch_set
xturn1 turn1 open openb rstb turn1_q vdd vss dl_latch_set
xturn2 turn2 open openb rstb turn2_q vdd vss dl_latch
xturn3 turn3 open openb rstb turn3_q vdd vss dl_latch
xturn4 turn4 open openb rstb turn4_q vdd vss dl_latch
xturn5 turn5 open openb rstb turn5_q vdd vss dl_latch
xturn6 turn6 open openb rstb turn6_q vdd vss dl_latch
xturn7 turn7 open openb rstb turn7_q vdd vss dl_latch
xturn8 turn8 open openb rstb turn8_q vdd vss dl_latch
xturn9 turn9 open openb rstb turn9_q vdd vss dl_latch
xturn10 turn10 open openb rstb turn10_q vdd vss dl_latch
xturn11 turn11 open openb rstb turn11_q vdd vss dl_latch
xturn12 turn12 open openb rstb turn12_q vdd vss dl_latch
xturn13 turn13 open openb rstb turn13_q vdd vss dl_latch
xturn14 turn14 open openb rstb turn14_q vdd vss dl_latch
xturn15 turn15 open openb rstb turn15_q vdd vss dl_latch
xturn16 turn16 open openb rstb turn16_q vdd vss dl_latch
xturn17 turn17 open openb rstb turn17_q vdd vss dl_latch
xturn18 turn18 open openb rstb turn18_q vdd vss dl_latch
xturn19 turn19 open openb rstb turn19_q vdd vss dl_latch
xturn20 turn20 open openb rstb turn20_q vdd vss dl_latch
xturn21 turn21 open openb rstb turn21_q vdd vss dl_latch
xturn22 turn22 open openb rstb turn22_q vdd vss dl_latch
xturn23 turn23 open openb rstb turn23_q vdd vss dl_latch
xturn24 turn24 open openb rstb turn24_q vdd vss dl_latch
xturn25 turn25 open openb rstb turn25_q vdd vss dl_latch
xturn26 turn26 open openb rstb turn26_q vdd vss dl_latch
xturn27 turn27 open openb rstb turn27_q vdd vss dl_latch
xturn28 turn28 open openb rstb turn28_q vdd vss dl_latch
xturn29 turn29 open openb rstb turn29_q vdd vss dl_latch
xturn30 turn30 open openb rstb turn30_q vdd vss dl_latch
xturn31 turn31 open openb rstb turn31_q vdd vss dl_latch
xturn32 turn32 open openb rstb turn32_q vdd vss dl_latch
xfsel fsel open openb rstb fsel_q vdd vss dl_latch
xfine0 f0 open openb rstb f0_q vdd vss dl_latch
xfine1 f1 open openb rstb f1_q vdd vss dl_latch
xfine2 f2 open openb rstb f2_q vdd vss dl_latch
xfine3 f3 open openb rstb f3_q vdd vss dl_latch
xfine4 f4 open openb rstb f4_q vdd vss dl_latch
xfine5 f5 open openb rstb f5_q vdd vss dl_latch
xfine6 f6 open openb rstb f6_q vdd vss dl_latch
xfine7 f7 open openb rstb f7_q vdd vss dl_latch
xfine8 f8 open openb rstb f8_q vdd vss dl_latch
xfine9 f9 open openb rstb f9_q vdd vss dl_latch
xfine10 f10 open openb rstb f10_q vdd vss dl_latch
xfine11 f11 open openb rstb f11_q vdd vss dl_latch
xfine12 f12 open openb rstb f12_q vdd vss dl_latch
xfine13 f13 open openb rstb f13_q vdd vss dl_latch
xfine14 f14 open openb rstb f14_q vdd vss dl_latch
xfine15 f15 open openb rstb f15_q vdd vss dl_latch

* ladder and interpolator
xcore in out turn0_q turn1_q turn2_q turn3_q turn4_q turn5_q turn6_q turn7_q turn8_q turn9_q turn10_q turn11_q turn12_q turn13_q turn14_q turn15_q turn16_q turn17_q turn18_q turn19_q turn20_q turn21_q turn22_q turn23_q turn24_q turn25_q turn26_q turn27_q turn28_q turn29_q turn30_q turn31_q turn32_q fsel_q f0_q f1_q f2_q f3_q f4_q f5_q f6_q f7_q f8_q f9_q f10_q f11_q f12_q f13_q f14_q f15_q vdd vss delay_core
.ends delay_line
