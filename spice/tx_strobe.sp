* tx_strobe: forwarded strobe pair
*
* Each side is the last stage of tx_ser8 with its inputs tied (clock buffer
* pair, ser_mux2 and tx_driver), so the strobe edges carry the same delay as
* the data edges.

.subckt tx_strobe ck4 ck4b en0 en1 en2 en3 pad_t pad_c vdd vss

* true side, mux(1, 0)
xbuf_t_t ck4b ck4_t vdd vss ck_inv
xbuf_t_c ck4 ck4b_t vdd vss ck_inv
xmux_t vdd vss ck4_t ck4b_t out_t vdd vss ser_mux2
xdrv_t out_t en0 en1 en2 en3 pad_t vdd vss tx_driver

* complement side, mux(0, 1)
xbuf_c_t ck4b ck4_c vdd vss ck_inv
xbuf_c_c ck4 ck4b_c vdd vss ck_inv
xmux_c vss vdd ck4_c ck4b_c out_c vdd vss ser_mux2
xdrv_c out_c en0 en1 en2 en3 pad_c vdd vss tx_driver

.ends tx_strobe
