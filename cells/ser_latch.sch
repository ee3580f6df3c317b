v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ckb}
C {opin.sym} -300 120 0 0 {name=p4 lab=q}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {inverter and pass gate in place of a clocked inverter, so that no node} -400 600 0 0 0.25 0.25 {}
T {sits between two off devices (the operating point fails at -40 C)} -400 630 0 0 0.25 0.25 {}
T {input, open while ck high} -20 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Ninpi model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=in_i}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: light load on the previous stage} 160 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 140 0 0 {name=Ninni model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 140 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 110 0 1 {name=l6 sig_type=std_logic lab=in_i}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: light load on the previous stage} 160 130 0 0 0.2 0.2 {}
C {nfet.sym} 0 280 0 0 {name=Ninnt model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 280 0 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=in_i}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: drives x only} 160 270 0 0 0.2 0.2 {}
C {pfet.sym} 0 420 0 0 {name=Ninpt model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 420 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=in_i}
C {lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: drives x only} 160 410 0 0 0.2 0.2 {}
T {keeper, closed while ck low} 660 -120 0 0 0.3 0.3 {}
C {pfet.sym} 680 0 0 0 {name=Nfbpi model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 0 0 0 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 -30 0 1 {name=l18 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 700 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1 fin: keeper, minimum} 840 -10 0 0 0.2 0.2 {}
C {nfet.sym} 680 140 0 0 {name=Nfbni model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 140 0 0 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 110 0 1 {name=l22 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 700 170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 140 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1 fin: keeper, minimum} 840 130 0 0 0.2 0.2 {}
C {nfet.sym} 680 280 0 0 {name=Nfbnt model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 280 0 0 {name=l25 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 700 250 0 1 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 310 0 1 {name=l27 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 700 280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1 fin: keeper, minimum} 840 270 0 0 0.2 0.2 {}
C {pfet.sym} 680 420 0 0 {name=Nfbpt model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 420 0 0 {name=l29 sig_type=std_logic lab=ck}
C {lab_pin.sym} 700 390 0 1 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 450 0 1 {name=l31 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 700 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {1 fin: keeper, minimum} 840 410 0 0 0.2 0.2 {}
T {output} 1340 -120 0 0 0.3 0.3 {}
C {pfet.sym} 1360 0 0 0 {name=Noutp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1340 0 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 -30 0 1 {name=l34 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2 fins: drives a mux input and a wire} 1520 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1360 140 0 0 {name=Noutn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1340 140 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 110 0 1 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 140 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2 fins: drives a mux input and a wire} 1520 130 0 0 0.2 0.2 {}
