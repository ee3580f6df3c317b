.subckt delay_core in out pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 pass15 pass16 pass17 pass18 pass19 pass20 pass21 pass22 pass23 pass24 pass25 pass26 pass27 pass28 pass29 pass30 fsel_q f0_q f1_q f2_q f3_q f4_q f5_q f6_q f7_q f8_q f9_q f10_q f11_q f12_q f13_q f14_q f15_q vdd vss

* coarse ladder
* stage 31 always turns the edge, so csel31 is not connected. a load may move the turn by one
* stage only, because stages opened together pass a false edge to the output.
xstage0 in fwd1 ret1 early pass0 vdd vss dl_coarse_cell
xstage1 fwd1 fwd2 ret2 ret1 pass1 vdd vss dl_coarse_cell
xstage2 fwd2 fwd3 ret3 ret2 pass2 vdd vss dl_coarse_cell
xstage3 fwd3 fwd4 ret4 ret3 pass3 vdd vss dl_coarse_cell
xstage4 fwd4 fwd5 ret5 ret4 pass4 vdd vss dl_coarse_cell
xstage5 fwd5 fwd6 ret6 ret5 pass5 vdd vss dl_coarse_cell
xstage6 fwd6 fwd7 ret7 ret6 pass6 vdd vss dl_coarse_cell
xstage7 fwd7 fwd8 ret8 ret7 pass7 vdd vss dl_coarse_cell
xstage8 fwd8 fwd9 ret9 ret8 pass8 vdd vss dl_coarse_cell
xstage9 fwd9 fwd10 ret10 ret9 pass9 vdd vss dl_coarse_cell
xstage10 fwd10 fwd11 ret11 ret10 pass10 vdd vss dl_coarse_cell
xstage11 fwd11 fwd12 ret12 ret11 pass11 vdd vss dl_coarse_cell
xstage12 fwd12 fwd13 ret13 ret12 pass12 vdd vss dl_coarse_cell
xstage13 fwd13 fwd14 ret14 ret13 pass13 vdd vss dl_coarse_cell
xstage14 fwd14 fwd15 ret15 ret14 pass14 vdd vss dl_coarse_cell
xstage15 fwd15 fwd16 ret16 ret15 pass15 vdd vss dl_coarse_cell
xstage16 fwd16 fwd17 ret17 ret16 pass16 vdd vss dl_coarse_cell
xstage17 fwd17 fwd18 ret18 ret17 pass17 vdd vss dl_coarse_cell
xstage18 fwd18 fwd19 ret19 ret18 pass18 vdd vss dl_coarse_cell
xstage19 fwd19 fwd20 ret20 ret19 pass19 vdd vss dl_coarse_cell
xstage20 fwd20 fwd21 ret21 ret20 pass20 vdd vss dl_coarse_cell
xstage21 fwd21 fwd22 ret22 ret21 pass21 vdd vss dl_coarse_cell
xstage22 fwd22 fwd23 ret23 ret22 pass22 vdd vss dl_coarse_cell
xstage23 fwd23 fwd24 ret24 ret23 pass23 vdd vss dl_coarse_cell
xstage24 fwd24 fwd25 ret25 ret24 pass24 vdd vss dl_coarse_cell
xstage25 fwd25 fwd26 ret26 ret25 pass25 vdd vss dl_coarse_cell
xstage26 fwd26 fwd27 ret27 ret26 pass26 vdd vss dl_coarse_cell
xstage27 fwd27 fwd28 ret28 ret27 pass27 vdd vss dl_coarse_cell
xstage28 fwd28 fwd29 ret29 ret28 pass28 vdd vss dl_coarse_cell
xstage29 fwd29 fwd30 ret30 ret29 pass29 vdd vss dl_coarse_cell
xstage30 fwd30 fwd31 ret31 ret30 pass30 vdd vss dl_coarse_cell
xstage31 fwd31 fwd32 vdd ret31 vss vdd vss dl_coarse_cell

* late phase, one turn and one return gate after early
xstep early step_fwd vdd late vss vdd vss dl_coarse_cell

* interpolator
xmix early late fsel_q f0_q f1_q f2_q f3_q f4_q f5_q f6_q f7_q f8_q f9_q f10_q f11_q f12_q f13_q f14_q f15_q out vdd vss dl_interp
.ends delay_core

.subckt delay_line in out csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 csel16 csel17 csel18 csel19 csel20 csel21 csel22 csel23 csel24 csel25 csel26 csel27 csel28 csel29 csel30 csel31 fsel f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 load vdd vss

* control register
* the latches are open while out is high and load was high at the last low phase of out, so the
* controls change just after a rising output edge. csel, fsel and f must hold still while load is
* high and for one period of out after it falls. every latch settles low from zero, which is code 0.
xgate out load open openb vdd vss dl_load_gate
xpass0 csel0 open openb pass0 vdd vss dl_latch
xpass1 csel1 open openb pass1 vdd vss dl_latch
xpass2 csel2 open openb pass2 vdd vss dl_latch
xpass3 csel3 open openb pass3 vdd vss dl_latch
xpass4 csel4 open openb pass4 vdd vss dl_latch
xpass5 csel5 open openb pass5 vdd vss dl_latch
xpass6 csel6 open openb pass6 vdd vss dl_latch
xpass7 csel7 open openb pass7 vdd vss dl_latch
xpass8 csel8 open openb pass8 vdd vss dl_latch
xpass9 csel9 open openb pass9 vdd vss dl_latch
xpass10 csel10 open openb pass10 vdd vss dl_latch
xpass11 csel11 open openb pass11 vdd vss dl_latch
xpass12 csel12 open openb pass12 vdd vss dl_latch
xpass13 csel13 open openb pass13 vdd vss dl_latch
xpass14 csel14 open openb pass14 vdd vss dl_latch
xpass15 csel15 open openb pass15 vdd vss dl_latch
xpass16 csel16 open openb pass16 vdd vss dl_latch
xpass17 csel17 open openb pass17 vdd vss dl_latch
xpass18 csel18 open openb pass18 vdd vss dl_latch
xpass19 csel19 open openb pass19 vdd vss dl_latch
xpass20 csel20 open openb pass20 vdd vss dl_latch
xpass21 csel21 open openb pass21 vdd vss dl_latch
xpass22 csel22 open openb pass22 vdd vss dl_latch
xpass23 csel23 open openb pass23 vdd vss dl_latch
xpass24 csel24 open openb pass24 vdd vss dl_latch
xpass25 csel25 open openb pass25 vdd vss dl_latch
xpass26 csel26 open openb pass26 vdd vss dl_latch
xpass27 csel27 open openb pass27 vdd vss dl_latch
xpass28 csel28 open openb pass28 vdd vss dl_latch
xpass29 csel29 open openb pass29 vdd vss dl_latch
xpass30 csel30 open openb pass30 vdd vss dl_latch
xfsel fsel open openb fsel_q vdd vss dl_latch
xfine0 f0 open openb f0_q vdd vss dl_latch
xfine1 f1 open openb f1_q vdd vss dl_latch
xfine2 f2 open openb f2_q vdd vss dl_latch
xfine3 f3 open openb f3_q vdd vss dl_latch
xfine4 f4 open openb f4_q vdd vss dl_latch
xfine5 f5 open openb f5_q vdd vss dl_latch
xfine6 f6 open openb f6_q vdd vss dl_latch
xfine7 f7 open openb f7_q vdd vss dl_latch
xfine8 f8 open openb f8_q vdd vss dl_latch
xfine9 f9 open openb f9_q vdd vss dl_latch
xfine10 f10 open openb f10_q vdd vss dl_latch
xfine11 f11 open openb f11_q vdd vss dl_latch
xfine12 f12 open openb f12_q vdd vss dl_latch
xfine13 f13 open openb f13_q vdd vss dl_latch
xfine14 f14 open openb f14_q vdd vss dl_latch
xfine15 f15 open openb f15_q vdd vss dl_latch

* ladder and interpolator
xcore in out pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 pass15 pass16 pass17 pass18 pass19 pass20 pass21 pass22 pass23 pass24 pass25 pass26 pass27 pass28 pass29 pass30 fsel_q f0_q f1_q f2_q f3_q f4_q f5_q f6_q f7_q f8_q f9_q f10_q f11_q f12_q f13_q f14_q f15_q vdd vss delay_core
.ends delay_line
