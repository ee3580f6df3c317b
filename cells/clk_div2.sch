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
T {master-slave toggle, qb fed back as d} -400 280 0 0 0.25 0.25 {}
T {rstb clears both latches so that a release never makes an edge} -400 310 0 0 0.25 0.25 {}
T {inverter and pass gate in place of a clocked inverter, so that no node} -400 340 0 0 0.25 0.25 {}
T {sits between two off devices (the operating point fails at -40 C)} -400 370 0 0 0.25 0.25 {}
T {clock and reset} -20 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nckinvp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: drives four gates} 110 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 140 0 0 {name=Nckinvn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 140 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 110 0 1 {name=l6 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: drives four gates} 110 130 0 0 0.2 0.2 {}
C {pfet.sym} 0 280 0 0 {name=Nrstinvp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 280 0 0 {name=l9 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1 fin: internal node, minimum} 110 270 0 0 0.2 0.2 {}
C {nfet.sym} 0 420 0 0 {name=Nrstinvn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 420 0 0 {name=l13 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1 fin: internal node, minimum} 110 410 0 0 0.2 0.2 {}
T {master, open while ck low} 500 -120 0 0 0.3 0.3 {}
C {nfet.sym} 520 0 0 0 {name=Ntgmn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 500 0 0 0 {name=l17 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 540 -30 0 1 {name=l18 sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 30 0 1 {name=l19 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1 fin: loads m1 only} 630 -10 0 0 0.2 0.2 {}
C {pfet.sym} 520 140 0 0 {name=Ntgmp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 500 140 0 0 {name=l21 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 110 0 1 {name=l22 sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 170 0 1 {name=l23 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 140 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1 fin: loads m1 only} 630 130 0 0 0.2 0.2 {}
C {pfet.sym} 520 280 0 0 {name=Nnandmpa model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 500 280 0 0 {name=l25 sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 250 0 1 {name=l26 sig_type=std_logic lab=m2}
C {lab_pin.sym} 540 310 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 280 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {2 fins: drives the slave through a pass gate} 630 270 0 0 0.2 0.2 {}
C {pfet.sym} 520 420 0 0 {name=Nnandmpb model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 500 420 0 0 {name=l29 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 540 390 0 1 {name=l30 sig_type=std_logic lab=m2}
C {lab_pin.sym} 540 450 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: drives the slave through a pass gate} 630 410 0 0 0.2 0.2 {}
C {nfet.sym} 520 560 0 0 {name=Nnandmna model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 500 560 0 0 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 530 0 1 {name=l34 sig_type=std_logic lab=m2}
C {lab_pin.sym} 540 590 0 1 {name=l35 sig_type=std_logic lab=nandm_s}
C {lab_pin.sym} 540 560 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: drives the slave through a pass gate} 630 550 0 0 0.2 0.2 {}
C {nfet.sym} 520 700 0 0 {name=Nnandmnb model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 500 700 0 0 {name=l37 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 540 670 0 1 {name=l38 sig_type=std_logic lab=nandm_s}
C {lab_pin.sym} 540 730 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 700 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2 fins: drives the slave through a pass gate} 630 690 0 0 0.2 0.2 {}
C {pfet.sym} 520 840 0 0 {name=Nnandmph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 500 840 0 0 {name=l41 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 540 810 0 1 {name=l42 sig_type=std_logic lab=nandm_s}
C {lab_pin.sym} 540 870 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 840 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node in reset} 630 830 0 0 0.2 0.2 {}
T {master keeper} 1020 -120 0 0 0.3 0.3 {}
C {pfet.sym} 1040 0 0 0 {name=Nfbmpi model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1020 0 0 0 {name=l45 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1060 -30 0 1 {name=l46 sig_type=std_logic lab=fbm_i}
C {lab_pin.sym} 1060 30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: keeper, minimum} 1150 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1040 140 0 0 {name=Nfbmni model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1020 140 0 0 {name=l49 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1060 110 0 1 {name=l50 sig_type=std_logic lab=fbm_i}
C {lab_pin.sym} 1060 170 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 140 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: keeper, minimum} 1150 130 0 0 0.2 0.2 {}
C {nfet.sym} 1040 280 0 0 {name=Nfbmnt model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1020 280 0 0 {name=l53 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 250 0 1 {name=l54 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 310 0 1 {name=l55 sig_type=std_logic lab=fbm_i}
C {lab_pin.sym} 1060 280 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: keeper, minimum} 1150 270 0 0 0.2 0.2 {}
C {pfet.sym} 1040 420 0 0 {name=Nfbmpt model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1020 420 0 0 {name=l57 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1060 390 0 1 {name=l58 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 450 0 1 {name=l59 sig_type=std_logic lab=fbm_i}
C {lab_pin.sym} 1060 420 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: keeper, minimum} 1150 410 0 0 0.2 0.2 {}
T {slave, open while ck high} 1540 -120 0 0 0.3 0.3 {}
C {nfet.sym} 1560 0 0 0 {name=Ntgsn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1540 0 0 0 {name=l61 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1580 -30 0 1 {name=l62 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1580 30 0 1 {name=l63 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1580 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {2 fins: charges s1 and the q inverter} 1670 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1560 140 0 0 {name=Ntgsp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1540 140 0 0 {name=l65 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1580 110 0 1 {name=l66 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1580 170 0 1 {name=l67 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1580 140 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2 fins: charges s1 and the q inverter} 1670 130 0 0 0.2 0.2 {}
C {pfet.sym} 1560 280 0 0 {name=Nnorspa model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1540 280 0 0 {name=l69 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1580 250 0 1 {name=l70 sig_type=std_logic lab=nors_s}
C {lab_pin.sym} 1580 310 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 280 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {2 fins: keeps qb close behind q} 1670 270 0 0 0.2 0.2 {}
C {pfet.sym} 1560 420 0 0 {name=Nnorspb model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1540 420 0 0 {name=l73 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1580 390 0 1 {name=l74 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 450 0 1 {name=l75 sig_type=std_logic lab=nors_s}
C {lab_pin.sym} 1580 420 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2 fins: keeps qb close behind q} 1670 410 0 0 0.2 0.2 {}
C {nfet.sym} 1560 560 0 0 {name=Nnorsna model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1540 560 0 0 {name=l77 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1580 530 0 1 {name=l78 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 590 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 560 0 1 {name=l80 sig_type=std_logic lab=vss}
T {2 fins: keeps qb close behind q} 1670 550 0 0 0.2 0.2 {}
C {nfet.sym} 1560 700 0 0 {name=Nnorsnb model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1540 700 0 0 {name=l81 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1580 670 0 1 {name=l82 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 730 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 700 0 1 {name=l84 sig_type=std_logic lab=vss}
T {2 fins: keeps qb close behind q} 1670 690 0 0 0.2 0.2 {}
C {pfet.sym} 1560 840 0 0 {name=Nnorsph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1540 840 0 0 {name=l85 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1580 810 0 1 {name=l86 sig_type=std_logic lab=nors_s}
C {lab_pin.sym} 1580 870 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 840 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node in reset} 1670 830 0 0 0.2 0.2 {}
T {slave keeper} 2060 -120 0 0 0.3 0.3 {}
C {pfet.sym} 2080 0 0 0 {name=Nfbspi model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2060 0 0 0 {name=l89 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2100 -30 0 1 {name=l90 sig_type=std_logic lab=fbs_i}
C {lab_pin.sym} 2100 30 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {1 fin: keeper, minimum} 2190 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2080 140 0 0 {name=Nfbsni model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2060 140 0 0 {name=l93 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2100 110 0 1 {name=l94 sig_type=std_logic lab=fbs_i}
C {lab_pin.sym} 2100 170 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 140 0 1 {name=l96 sig_type=std_logic lab=vss}
T {1 fin: keeper, minimum} 2190 130 0 0 0.2 0.2 {}
C {nfet.sym} 2080 280 0 0 {name=Nfbsnt model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2060 280 0 0 {name=l97 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2100 250 0 1 {name=l98 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2100 310 0 1 {name=l99 sig_type=std_logic lab=fbs_i}
C {lab_pin.sym} 2100 280 0 1 {name=l100 sig_type=std_logic lab=vss}
T {1 fin: keeper, minimum} 2190 270 0 0 0.2 0.2 {}
C {pfet.sym} 2080 420 0 0 {name=Nfbspt model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2060 420 0 0 {name=l101 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2100 390 0 1 {name=l102 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2100 450 0 1 {name=l103 sig_type=std_logic lab=fbs_i}
C {lab_pin.sym} 2100 420 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {1 fin: keeper, minimum} 2190 410 0 0 0.2 0.2 {}
T {outputs} 2580 -120 0 0 0.3 0.3 {}
C {pfet.sym} 2600 0 0 0 {name=Nqinvp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2580 0 0 0 {name=l105 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2620 -30 0 1 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 2620 30 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {4 fins: drives a stage of latches and muxes} 2710 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2600 140 0 0 {name=Nqinvn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2580 140 0 0 {name=l109 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2620 110 0 1 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 2620 170 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 140 0 1 {name=l112 sig_type=std_logic lab=vss}
T {4 fins: drives a stage of latches and muxes} 2710 130 0 0 0.2 0.2 {}
C {pfet.sym} 2600 280 0 0 {name=Nqbinvp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2580 280 0 0 {name=l113 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2620 250 0 1 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2620 310 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 280 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {4 fins: matches q, also feeds back} 2710 270 0 0 0.2 0.2 {}
C {nfet.sym} 2600 420 0 0 {name=Nqbinvn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2580 420 0 0 {name=l117 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2620 390 0 1 {name=l118 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2620 450 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 420 0 1 {name=l120 sig_type=std_logic lab=vss}
T {4 fins: matches q, also feeds back} 2710 410 0 0 0.2 0.2 {}
