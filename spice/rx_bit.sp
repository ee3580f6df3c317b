* rx_bit: slave line, samplers and 1:8 deserialiser of one data bit

.subckt rx_bit pad vref dqs rstb turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 turn15 turn16 turn17 turn18 turn19 turn20 turn21 turn22 turn23 turn24 turn25 turn26 turn27 turn28 turn29 turn30 turn31 turn32 fsel f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 load w0 w1 w2 w3 w4 w5 w6 w7 wck vdd vss

* slave line and sampler clocks
xline dqs strobe_delayed rstb turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 turn15 turn16 turn17 turn18 turn19 turn20 turn21 turn22 turn23 turn24 turn25 turn26 turn27 turn28 turn29 turn30 turn31 turn32 fsel f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 load vdd vss delay_line
xsplit strobe_delayed split_rise split_fall vdd vss ck_split
xbuf_rise split_rise ck_rise vdd vss ck_buf
xbuf_fall split_fall ck_fall vdd vss ck_buf

* samplers
xsample_rise ck_rise pad vref rise0 rise0_b vdd vss rx_sampler
xsample_fall ck_fall pad vref fall0 fall0_b vdd vss rx_sampler

* shift registers
xrise1 rise0 ck_rise rise1 vdd vss des_dff
xrise2 rise1 ck_rise rise2 vdd vss des_dff
xrise3 rise2 ck_rise rise3 vdd vss des_dff
xfall1 fall0 ck_fall fall1 vdd vss des_dff
xfall2 fall1 ck_fall fall2 vdd vss des_dff
xfall3 fall2 ck_fall fall3 vdd vss des_dff

* word clock
* wck is the complement of ck1. Every bit of a word is stable from 370 ps before to 510 ps after the
* rising edge of wck at tt, ss and ff, so the word is taken on that edge.
xdiv_ck2 ck_rise rstb ck2 ck2_b vdd vss clk_div2
xdiv_ck1 ck2 rstb ck1 wck vdd vss clk_div2
xretime ck1 ck_fall ck1_late vdd vss des_dff

* word registers
* The falling-edge taps change just after ck_fall rises, so they are taken on ck1, which follows ck_rise.
* The rising-edge taps are taken half a strobe period later on ck1_late, clear of their own changes.
* The earliest bit of a word (w0) is therefore a falling-edge sample.
xword0 fall3 ck1 w0 vdd vss des_dff
xword1 rise3 ck1_late w1 vdd vss des_dff
xword2 fall2 ck1 w2 vdd vss des_dff
xword3 rise2 ck1_late w3 vdd vss des_dff
xword4 fall1 ck1 w4 vdd vss des_dff
xword5 rise1 ck1_late w5 vdd vss des_dff
xword6 fall0 ck1 w6 vdd vss des_dff
xword7 rise0 ck1_late w7 vdd vss des_dff

.ends rx_bit
