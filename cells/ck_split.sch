v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=ck}
C {opin.sym} -400 80 0 0 {name=p3 lab=ckb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {true phase} -20 -100 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Na1p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=true_mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: light load on the line output} 60 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Na1n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=true_mid}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {2 fins: as the pmos} 60 190 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=Na2p model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=true_mid}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {3 fins: drives one ck_buf} 660 -10 0 0 0.2 0.2 {}
C {nfet.sym} 600 200 0 0 {name=Na2n model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=true_mid}
C {lab_pin.sym} 620 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}
T {3 fins: as the pmos} 660 190 0 0 0.2 0.2 {}
T {complement phase, a pass gate held on stands in for the first inverter} -20 500 0 0 0.3 0.3 {}
C {nfet.sym} 0 600 0 0 {name=Ntgn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l17 lab=in}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l19 lab=comp_mid}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=vss}
T {2 fins: always on, one inverter delay} 60 590 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Ntgp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=in}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=comp_mid}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vdd}
T {2 fins: as the nmos} 60 790 0 0 0.2 0.2 {}
C {pfet.sym} 600 600 0 0 {name=Nb1p model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 620 570 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 580 600 0 0 {name=l26 lab=comp_mid}
C {lab_pin.sym} 620 630 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l28 lab=vdd}
T {3 fins: matches the true output} 660 590 0 0 0.2 0.2 {}
C {nfet.sym} 600 800 0 0 {name=Nb1n model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 620 770 0 0 {name=l29 lab=ckb}
C {lab_pin.sym} 580 800 0 0 {name=l30 lab=comp_mid}
C {lab_pin.sym} 620 830 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l32 lab=vss}
T {3 fins: matches the true output} 660 790 0 0 0.2 0.2 {}
T {cross-coupled pair pulls the outputs into antiphase} 1780 -100 0 0 0.3 0.3 {}
C {pfet.sym} 1800 0 0 0 {name=Nkcp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 1820 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=vdd}
T {1 fin: weak, trims the skew left between the paths} 1860 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1800 200 0 0 {name=Nkcn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 170 0 0 {name=l37 lab=ckb}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1820 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l40 lab=vss}
T {1 fin: weak} 1860 190 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=Nktp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 2420 30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l44 lab=vdd}
T {1 fin: weak} 2460 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2400 200 0 0 {name=Nktn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 170 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 2380 200 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 2420 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l48 lab=vss}
T {1 fin: weak} 2460 190 0 0 0.2 0.2 {}
