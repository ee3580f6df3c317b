v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 40 0 0 {name=p2 lab=rstb}
C {opin.sym} -300 80 0 0 {name=p3 lab=q}
C {opin.sym} -300 120 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {master-slave toggle, qb fed back as d} -400 1020 0 0 0.25 0.25 {}
T {rstb clears both latches so that a release never makes an edge} -400 1050 0 0 0.25 0.25 {}
T {inverter and pass gate in place of a clocked inverter, so that no node} -400 1080 0 0 0.25 0.25 {}
T {sits between two off devices (the operating point fails at -40 C)} -400 1110 0 0 0.25 0.25 {}
T {clock and reset} -20 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nckinvp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: drives four gates} 160 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 140 0 0 {name=Nckinvn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 140 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 110 0 1 {name=l6 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: drives four gates} 160 130 0 0 0.2 0.2 {}
C {pfet.sym} 0 280 0 0 {name=Nrstinvp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 280 0 0 {name=l9 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1 fin: internal node, minimum} 160 270 0 0 0.2 0.2 {}
C {nfet.sym} 0 420 0 0 {name=Nrstinvn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 420 0 0 {name=l13 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1 fin: internal node, minimum} 160 410 0 0 0.2 0.2 {}
T {master, open while ck low} 660 -120 0 0 0.3 0.3 {}
C {nfet.sym} 680 0 0 0 {name=Ntgmn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 0 0 0 {name=l17 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 700 -30 0 1 {name=l18 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 30 0 1 {name=l19 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1 fin: loads m1 only} 840 -10 0 0 0.2 0.2 {}
C {pfet.sym} 680 140 0 0 {name=Ntgmp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 140 0 0 {name=l21 sig_type=std_logic lab=ck}
C {lab_pin.sym} 700 110 0 1 {name=l22 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 170 0 1 {name=l23 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 140 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1 fin: loads m1 only} 840 130 0 0 0.2 0.2 {}
C {pfet.sym} 680 280 0 0 {name=Nnandmpa model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 660 280 0 0 {name=l25 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 250 0 1 {name=l26 sig_type=std_logic lab=m2}
C {lab_pin.sym} 700 310 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 280 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {2 fins: drives the slave through a pass gate} 840 270 0 0 0.2 0.2 {}
C {pfet.sym} 680 420 0 0 {name=Nnandmpb model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 660 420 0 0 {name=l29 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 700 390 0 1 {name=l30 sig_type=std_logic lab=m2}
C {lab_pin.sym} 700 450 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: drives the slave through a pass gate} 840 410 0 0 0.2 0.2 {}
C {nfet.sym} 680 560 0 0 {name=Nnandmna model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 660 560 0 0 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 530 0 1 {name=l34 sig_type=std_logic lab=m2}
C {lab_pin.sym} 700 590 0 1 {name=l35 sig_type=std_logic lab=nandm_s}
C {lab_pin.sym} 700 560 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: drives the slave through a pass gate} 840 550 0 0 0.2 0.2 {}
C {nfet.sym} 680 700 0 0 {name=Nnandmnb model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 660 700 0 0 {name=l37 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 700 670 0 1 {name=l38 sig_type=std_logic lab=nandm_s}
C {lab_pin.sym} 700 730 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 700 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2 fins: drives the slave through a pass gate} 840 690 0 0 0.2 0.2 {}
C {pfet.sym} 680 840 0 0 {name=Nnandmph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 840 0 0 {name=l41 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 700 810 0 1 {name=l42 sig_type=std_logic lab=nandm_s}
C {lab_pin.sym} 700 870 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 840 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node in reset} 840 830 0 0 0.2 0.2 {}
T {master keeper} 1340 -120 0 0 0.3 0.3 {}
C {pfet.sym} 1360 0 0 0 {name=Nfbmpi model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1340 0 0 0 {name=l45 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1380 -30 0 1 {name=l46 sig_type=std_logic lab=fbm_i}
C {lab_pin.sym} 1380 30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: keeper, minimum} 1520 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1360 140 0 0 {name=Nfbmni model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1340 140 0 0 {name=l49 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1380 110 0 1 {name=l50 sig_type=std_logic lab=fbm_i}
C {lab_pin.sym} 1380 170 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 140 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: keeper, minimum} 1520 130 0 0 0.2 0.2 {}
C {nfet.sym} 1360 280 0 0 {name=Nfbmnt model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1340 280 0 0 {name=l53 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1380 250 0 1 {name=l54 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1380 310 0 1 {name=l55 sig_type=std_logic lab=fbm_i}
C {lab_pin.sym} 1380 280 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: keeper, minimum} 1520 270 0 0 0.2 0.2 {}
C {pfet.sym} 1360 420 0 0 {name=Nfbmpt model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1340 420 0 0 {name=l57 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1380 390 0 1 {name=l58 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1380 450 0 1 {name=l59 sig_type=std_logic lab=fbm_i}
C {lab_pin.sym} 1380 420 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: keeper, minimum} 1520 410 0 0 0.2 0.2 {}
T {slave, open while ck high} 2020 -120 0 0 0.3 0.3 {}
C {nfet.sym} 2040 0 0 0 {name=Ntgsn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2020 0 0 0 {name=l61 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2060 -30 0 1 {name=l62 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2060 30 0 1 {name=l63 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2060 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {2 fins: charges s1 and the q inverter} 2200 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2040 140 0 0 {name=Ntgsp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2020 140 0 0 {name=l65 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2060 110 0 1 {name=l66 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2060 170 0 1 {name=l67 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2060 140 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2 fins: charges s1 and the q inverter} 2200 130 0 0 0.2 0.2 {}
C {pfet.sym} 2040 280 0 0 {name=Nnorspa model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2020 280 0 0 {name=l69 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2060 250 0 1 {name=l70 sig_type=std_logic lab=nors_s}
C {lab_pin.sym} 2060 310 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 280 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {2 fins: keeps qb close behind q} 2200 270 0 0 0.2 0.2 {}
C {pfet.sym} 2040 420 0 0 {name=Nnorspb model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2020 420 0 0 {name=l73 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2060 390 0 1 {name=l74 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2060 450 0 1 {name=l75 sig_type=std_logic lab=nors_s}
C {lab_pin.sym} 2060 420 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2 fins: keeps qb close behind q} 2200 410 0 0 0.2 0.2 {}
C {nfet.sym} 2040 560 0 0 {name=Nnorsna model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2020 560 0 0 {name=l77 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2060 530 0 1 {name=l78 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2060 590 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 560 0 1 {name=l80 sig_type=std_logic lab=vss}
T {2 fins: keeps qb close behind q} 2200 550 0 0 0.2 0.2 {}
C {nfet.sym} 2040 700 0 0 {name=Nnorsnb model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2020 700 0 0 {name=l81 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2060 670 0 1 {name=l82 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2060 730 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 700 0 1 {name=l84 sig_type=std_logic lab=vss}
T {2 fins: keeps qb close behind q} 2200 690 0 0 0.2 0.2 {}
C {pfet.sym} 2040 840 0 0 {name=Nnorsph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2020 840 0 0 {name=l85 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2060 810 0 1 {name=l86 sig_type=std_logic lab=nors_s}
C {lab_pin.sym} 2060 870 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 840 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node in reset} 2200 830 0 0 0.2 0.2 {}
T {slave keeper} 2700 -120 0 0 0.3 0.3 {}
C {pfet.sym} 2720 0 0 0 {name=Nfbspi model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2700 0 0 0 {name=l89 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2740 -30 0 1 {name=l90 sig_type=std_logic lab=fbs_i}
C {lab_pin.sym} 2740 30 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {1 fin: keeper, minimum} 2880 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2720 140 0 0 {name=Nfbsni model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2700 140 0 0 {name=l93 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2740 110 0 1 {name=l94 sig_type=std_logic lab=fbs_i}
C {lab_pin.sym} 2740 170 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 140 0 1 {name=l96 sig_type=std_logic lab=vss}
T {1 fin: keeper, minimum} 2880 130 0 0 0.2 0.2 {}
C {nfet.sym} 2720 280 0 0 {name=Nfbsnt model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2700 280 0 0 {name=l97 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2740 250 0 1 {name=l98 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2740 310 0 1 {name=l99 sig_type=std_logic lab=fbs_i}
C {lab_pin.sym} 2740 280 0 1 {name=l100 sig_type=std_logic lab=vss}
T {1 fin: keeper, minimum} 2880 270 0 0 0.2 0.2 {}
C {pfet.sym} 2720 420 0 0 {name=Nfbspt model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2700 420 0 0 {name=l101 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2740 390 0 1 {name=l102 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2740 450 0 1 {name=l103 sig_type=std_logic lab=fbs_i}
C {lab_pin.sym} 2740 420 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {1 fin: keeper, minimum} 2880 410 0 0 0.2 0.2 {}
T {outputs} 3380 -120 0 0 0.3 0.3 {}
C {pfet.sym} 3400 0 0 0 {name=Nqinvp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3380 0 0 0 {name=l105 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3420 -30 0 1 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 3420 30 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 0 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {4 fins: drives a stage of latches and muxes} 3560 -10 0 0 0.2 0.2 {}
C {nfet.sym} 3400 140 0 0 {name=Nqinvn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3380 140 0 0 {name=l109 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3420 110 0 1 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 3420 170 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 140 0 1 {name=l112 sig_type=std_logic lab=vss}
T {4 fins: drives a stage of latches and muxes} 3560 130 0 0 0.2 0.2 {}
C {pfet.sym} 3400 280 0 0 {name=Nqbinvp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3380 280 0 0 {name=l113 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3420 250 0 1 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3420 310 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 280 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {4 fins: matches q, also feeds back} 3560 270 0 0 0.2 0.2 {}
C {nfet.sym} 3400 420 0 0 {name=Nqbinvn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3380 420 0 0 {name=l117 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3420 390 0 1 {name=l118 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3420 450 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 420 0 1 {name=l120 sig_type=std_logic lab=vss}
T {4 fins: matches q, also feeds back} 3560 410 0 0 0.2 0.2 {}
