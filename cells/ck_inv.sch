v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {clock inverter} -20 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nckp model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {3 fins: one 4 GHz stage of latches, mux or divider} 160 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 140 0 0 {name=Nckn model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} -20 140 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 110 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {3 fins: one 4 GHz stage of latches, mux or divider} 160 130 0 0 0.2 0.2 {}
