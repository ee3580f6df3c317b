v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {ipin.sym} -300 40 0 0 {name=p2 lab=b}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ck}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ckb}
C {opin.sym} -300 160 0 0 {name=p5 lab=y}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {inverter and pass gate in place of a clocked inverter, so that no node} -400 600 0 0 0.25 0.25 {}
T {sits between two off devices (the operating point fails at -40 C)} -400 630 0 0 0.25 0.25 {}
T {a while ck high} -20 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nsapi model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=sa_i}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: sets the 4 GHz edge} 160 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 140 0 0 {name=Nsani model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 140 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 110 0 1 {name=l6 sig_type=std_logic lab=sa_i}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: sets the 4 GHz edge} 160 130 0 0 0.2 0.2 {}
C {nfet.sym} 0 280 0 0 {name=Nsant model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 280 0 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=sa_i}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: sets the 4 GHz edge} 160 270 0 0 0.2 0.2 {}
C {pfet.sym} 0 420 0 0 {name=Nsapt model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 420 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=sa_i}
C {lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {2 fins: sets the 4 GHz edge} 160 410 0 0 0.2 0.2 {}
T {b while ck low} 660 -120 0 0 0.3 0.3 {}
C {pfet.sym} 680 0 0 0 {name=Nsbpi model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 660 0 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 700 -30 0 1 {name=l18 sig_type=std_logic lab=sb_i}
C {lab_pin.sym} 700 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2 fins: matches the a branch} 840 -10 0 0 0.2 0.2 {}
C {nfet.sym} 680 140 0 0 {name=Nsbni model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 660 140 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 700 110 0 1 {name=l22 sig_type=std_logic lab=sb_i}
C {lab_pin.sym} 700 170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 140 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: matches the a branch} 840 130 0 0 0.2 0.2 {}
C {nfet.sym} 680 280 0 0 {name=Nsbnt model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 660 280 0 0 {name=l25 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 700 250 0 1 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 310 0 1 {name=l27 sig_type=std_logic lab=sb_i}
C {lab_pin.sym} 700 280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {2 fins: matches the a branch} 840 270 0 0 0.2 0.2 {}
C {pfet.sym} 680 420 0 0 {name=Nsbpt model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 660 420 0 0 {name=l29 sig_type=std_logic lab=ck}
C {lab_pin.sym} 700 390 0 1 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 450 0 1 {name=l31 sig_type=std_logic lab=sb_i}
C {lab_pin.sym} 700 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: matches the a branch} 840 410 0 0 0.2 0.2 {}
T {output} 1340 -120 0 0 0.3 0.3 {}
C {pfet.sym} 1360 0 0 0 {name=Noutp model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1340 0 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 -30 0 1 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 1380 30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {3 fins: drives the driver input or a latch} 1520 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1360 140 0 0 {name=Noutn model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1340 140 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 110 0 1 {name=l38 sig_type=std_logic lab=y}
C {lab_pin.sym} 1380 170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 140 0 1 {name=l40 sig_type=std_logic lab=vss}
T {3 fins: drives the driver input or a latch} 1520 130 0 0 0.2 0.2 {}
