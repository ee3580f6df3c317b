* tx_ser8: 8:1 serialiser, d0 sent first
*
* The rising edge of ck1 captures the word. Measured at the pins, with the word
* switching through 50 ohm in 15 ps, the word must be stable from 50 ps before
* that edge until the edge. Setup was 28 ps at tt, 48 ps at ss and 22 ps at ff,
* and hold was below zero at every corner (the old word was still taken when the
* new one arrived 13 ps before the edge). Word sources switch half a ck1 period
* away from the capturing edge. The first bit of a word leaves out 410 ps (ss)
* to 460 ps (ff) after that edge.

.subckt tx_ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck4 ck4b rstb ck1 out vdd vss

* clock buffers, one pair for the output mux and one for the rest
xbuf_mux_t ck4b ck4_mux vdd vss ck_inv
xbuf_mux_c ck4 ck4b_mux vdd vss ck_inv
xbuf_stage_t ck4b ck4_stage vdd vss ck_inv
xbuf_stage_c ck4 ck4b_stage vdd vss ck_inv

* dividers
xdiv_ck2 ck4_stage rstb ck2 ck2b vdd vss clk_div2
xdiv_ck1 ck2 rstb ck1 ck1b vdd vss clk_div2

* 1 GHz stage
* the a input is latched while ck1 is low and the b input is flopped, so the
* whole word is taken on the rising edge of ck1
xlat_d2 d2 ck1b ck1 w2 vdd vss ser_latch
xmas_d6 d6 ck1b ck1 m6 vdd vss ser_latch
xsla_d6 m6 ck1 ck1b w6 vdd vss ser_latch
xmux_26 w2 w6 ck1 ck1b s26 vdd vss ser_mux2

xlat_d0 d0 ck1b ck1 w0 vdd vss ser_latch
xmas_d4 d4 ck1b ck1 m4 vdd vss ser_latch
xsla_d4 m4 ck1 ck1b w4 vdd vss ser_latch
xmux_04 w0 w4 ck1 ck1b s04 vdd vss ser_mux2

xlat_d3 d3 ck1b ck1 w3 vdd vss ser_latch
xmas_d7 d7 ck1b ck1 m7 vdd vss ser_latch
xsla_d7 m7 ck1 ck1b w7 vdd vss ser_latch
xmux_37 w3 w7 ck1 ck1b s37 vdd vss ser_mux2

xlat_d1 d1 ck1b ck1 w1 vdd vss ser_latch
xmas_d5 d5 ck1b ck1 m5 vdd vss ser_latch
xsla_d5 m5 ck1 ck1b w5 vdd vss ser_latch
xmux_15 w1 w5 ck1 ck1b s15 vdd vss ser_mux2

* 2 GHz stage
xlat_26 s26 ck2b ck2 t26 vdd vss ser_latch
xlat_04 s04 ck2 ck2b t04 vdd vss ser_latch
xmux_even t26 t04 ck2 ck2b u_even vdd vss ser_mux2

xlat_37 s37 ck2b ck2 t37 vdd vss ser_latch
xlat_15 s15 ck2 ck2b t15 vdd vss ser_latch
xmux_odd t37 t15 ck2 ck2b u_odd vdd vss ser_mux2

* 4 GHz stage
* both 2 GHz streams are taken on the rising edge of ck4, a full period after
* ck2 moved them, and the odd one waits half a period in a second latch
xlat_even u_even ck4b_stage ck4_stage v_even vdd vss ser_latch
xmas_odd u_odd ck4b_stage ck4_stage h_odd vdd vss ser_latch
xsla_odd h_odd ck4_stage ck4b_stage v_odd vdd vss ser_latch
xmux_out v_even v_odd ck4_mux ck4b_mux out vdd vss ser_mux2

.ends tx_ser8
