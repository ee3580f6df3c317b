v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=en0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=en1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=en2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=en3}
C {opin.sym} -300 200 0 0 {name=p6 lab=pad}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {legs 0 to 2 equal, leg 3 smaller} -400 2140 0 0 0.25 0.25 {}
T {a leg with en low has both output gates off} -400 2170 0 0 0.25 0.25 {}
T {the stack nodes of a disabled leg are tied, because a node between two} -400 2200 0 0 0.25 0.25 {}
T {off devices stops the operating point at -40 C} -400 2230 0 0 0.25 0.25 {}
T {predriver} -20 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Npre1p model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4 fins: fanout 4, light load on the mux} 160 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 140 0 0 {name=Npre1n model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} -20 140 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 110 0 1 {name=l6 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 fins: fanout 4, light load on the mux} 160 130 0 0 0.2 0.2 {}
C {pfet.sym} 0 280 0 0 {name=Npre2p model=pmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} -20 280 0 0 {name=l9 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=drive}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {16 fins: about fanout 5 into the leg gates} 160 270 0 0 0.2 0.2 {}
C {nfet.sym} 0 420 0 0 {name=Npre2n model=nmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} -20 420 0 0 {name=l13 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=drive}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {16 fins: about fanout 5 into the leg gates} 160 410 0 0 0.2 0.2 {}
T {leg 0} 660 -120 0 0 0.3 0.3 {}
C {pfet.sym} 680 0 0 0 {name=Nenb0p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 0 0 0 {name=l17 sig_type=std_logic lab=en0}
C {lab_pin.sym} 700 -30 0 1 {name=l18 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 700 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1 fin: static enable} 840 -10 0 0 0.2 0.2 {}
C {nfet.sym} 680 140 0 0 {name=Nenb0n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 140 0 0 {name=l21 sig_type=std_logic lab=en0}
C {lab_pin.sym} 700 110 0 1 {name=l22 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 700 170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 140 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1 fin: static enable} 840 130 0 0 0.2 0.2 {}
C {pfet.sym} 680 280 0 0 {name=Ngp0pa model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 660 280 0 0 {name=l25 sig_type=std_logic lab=drive}
C {lab_pin.sym} 700 250 0 1 {name=l26 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 700 310 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 280 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {8 fins: turns the pull-up off} 840 270 0 0 0.2 0.2 {}
C {pfet.sym} 680 420 0 0 {name=Ngp0pb model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 420 0 0 {name=l29 sig_type=std_logic lab=en0}
C {lab_pin.sym} 700 390 0 1 {name=l30 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 700 450 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {1 fin: holds a disabled leg off} 840 410 0 0 0.2 0.2 {}
C {nfet.sym} 680 560 0 0 {name=Ngp0na model=nmos_rvt l=20n nfin=9 m=1}
C {lab_pin.sym} 660 560 0 0 {name=l33 sig_type=std_logic lab=drive}
C {lab_pin.sym} 700 530 0 1 {name=l34 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 700 590 0 1 {name=l35 sig_type=std_logic lab=gp0_s}
C {lab_pin.sym} 700 560 0 1 {name=l36 sig_type=std_logic lab=vss}
T {9 fins: sized so that pad rise and fall delays match} 840 550 0 0 0.2 0.2 {}
C {nfet.sym} 680 700 0 0 {name=Ngp0nb model=nmos_rvt l=20n nfin=9 m=1}
C {lab_pin.sym} 660 700 0 0 {name=l37 sig_type=std_logic lab=en0}
C {lab_pin.sym} 700 670 0 1 {name=l38 sig_type=std_logic lab=gp0_s}
C {lab_pin.sym} 700 730 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 700 0 1 {name=l40 sig_type=std_logic lab=vss}
T {9 fins: in series, same as above} 840 690 0 0 0.2 0.2 {}
C {pfet.sym} 680 840 0 0 {name=Ngp0ph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 840 0 0 {name=l41 sig_type=std_logic lab=en0}
C {lab_pin.sym} 700 810 0 1 {name=l42 sig_type=std_logic lab=gp0_s}
C {lab_pin.sym} 700 870 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 840 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node of a disabled leg high} 840 830 0 0 0.2 0.2 {}
C {pfet.sym} 680 980 0 0 {name=Ngn0pa model=pmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} 660 980 0 0 {name=l45 sig_type=std_logic lab=drive}
C {lab_pin.sym} 700 950 0 1 {name=l46 sig_type=std_logic lab=gn0_s}
C {lab_pin.sym} 700 1010 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 980 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {16 fins: drives the pull-down gates} 840 970 0 0 0.2 0.2 {}
C {pfet.sym} 680 1120 0 0 {name=Ngn0pb model=pmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} 660 1120 0 0 {name=l49 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 700 1090 0 1 {name=l50 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 700 1150 0 1 {name=l51 sig_type=std_logic lab=gn0_s}
C {lab_pin.sym} 700 1120 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {16 fins: in series, same as above} 840 1110 0 0 0.2 0.2 {}
C {nfet.sym} 680 1260 0 0 {name=Ngn0na model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 660 1260 0 0 {name=l53 sig_type=std_logic lab=drive}
C {lab_pin.sym} 700 1230 0 1 {name=l54 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 700 1290 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1260 0 1 {name=l56 sig_type=std_logic lab=vss}
T {8 fins: turns the pull-down off} 840 1250 0 0 0.2 0.2 {}
C {nfet.sym} 680 1400 0 0 {name=Ngn0nb model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 1400 0 0 {name=l57 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 700 1370 0 1 {name=l58 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 700 1430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: holds a disabled leg off} 840 1390 0 0 0.2 0.2 {}
C {pfet.sym} 680 1540 0 0 {name=Ngn0ph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 660 1540 0 0 {name=l61 sig_type=std_logic lab=en0}
C {lab_pin.sym} 700 1510 0 1 {name=l62 sig_type=std_logic lab=gn0_s}
C {lab_pin.sym} 700 1570 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1540 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node of a disabled leg high} 840 1530 0 0 0.2 0.2 {}
C {pfet.sym} 680 1680 0 0 {name=Nleg0p model=pmos_rvt l=20n nfin=5 m=33}
C {lab_pin.sym} 660 1680 0 0 {name=l65 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 700 1650 0 1 {name=l66 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 700 1710 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1680 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {165 fins: a third of the leg impedance, rest in the resistor} 840 1670 0 0 0.2 0.2 {}
C {nfet.sym} 680 1820 0 0 {name=Nleg0n model=nmos_rvt l=20n nfin=5 m=24}
C {lab_pin.sym} 660 1820 0 0 {name=l69 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 700 1790 0 1 {name=l70 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 700 1850 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1820 0 1 {name=l72 sig_type=std_logic lab=vss}
T {120 fins: matches the pull-up impedance} 840 1810 0 0 0.2 0.2 {}
C {res.sym} 700 1960 0 0 {name=Rleg0 value="'106*res_scale'" m=1}
C {lab_pin.sym} 700 1930 0 1 {name=l73 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 700 1990 0 1 {name=l74 sig_type=std_logic lab=pad}
T {three main legs give about 55 ohm (1.5 mm route)} 840 1950 0 0 0.2 0.2 {}
T {leg 1} 1340 -120 0 0 0.3 0.3 {}
C {pfet.sym} 1360 0 0 0 {name=Nenb1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1340 0 0 0 {name=l75 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1380 -30 0 1 {name=l76 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1380 30 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {1 fin: static enable} 1520 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1360 140 0 0 {name=Nenb1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1340 140 0 0 {name=l79 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1380 110 0 1 {name=l80 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1380 170 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 140 0 1 {name=l82 sig_type=std_logic lab=vss}
T {1 fin: static enable} 1520 130 0 0 0.2 0.2 {}
C {pfet.sym} 1360 280 0 0 {name=Ngp1pa model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1340 280 0 0 {name=l83 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1380 250 0 1 {name=l84 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1380 310 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 280 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {8 fins: turns the pull-up off} 1520 270 0 0 0.2 0.2 {}
C {pfet.sym} 1360 420 0 0 {name=Ngp1pb model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1340 420 0 0 {name=l87 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1380 390 0 1 {name=l88 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1380 450 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 420 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {1 fin: holds a disabled leg off} 1520 410 0 0 0.2 0.2 {}
C {nfet.sym} 1360 560 0 0 {name=Ngp1na model=nmos_rvt l=20n nfin=9 m=1}
C {lab_pin.sym} 1340 560 0 0 {name=l91 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1380 530 0 1 {name=l92 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1380 590 0 1 {name=l93 sig_type=std_logic lab=gp1_s}
C {lab_pin.sym} 1380 560 0 1 {name=l94 sig_type=std_logic lab=vss}
T {9 fins: sized so that pad rise and fall delays match} 1520 550 0 0 0.2 0.2 {}
C {nfet.sym} 1360 700 0 0 {name=Ngp1nb model=nmos_rvt l=20n nfin=9 m=1}
C {lab_pin.sym} 1340 700 0 0 {name=l95 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1380 670 0 1 {name=l96 sig_type=std_logic lab=gp1_s}
C {lab_pin.sym} 1380 730 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 700 0 1 {name=l98 sig_type=std_logic lab=vss}
T {9 fins: in series, same as above} 1520 690 0 0 0.2 0.2 {}
C {pfet.sym} 1360 840 0 0 {name=Ngp1ph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1340 840 0 0 {name=l99 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1380 810 0 1 {name=l100 sig_type=std_logic lab=gp1_s}
C {lab_pin.sym} 1380 870 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 840 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node of a disabled leg high} 1520 830 0 0 0.2 0.2 {}
C {pfet.sym} 1360 980 0 0 {name=Ngn1pa model=pmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1340 980 0 0 {name=l103 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1380 950 0 1 {name=l104 sig_type=std_logic lab=gn1_s}
C {lab_pin.sym} 1380 1010 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 980 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {16 fins: drives the pull-down gates} 1520 970 0 0 0.2 0.2 {}
C {pfet.sym} 1360 1120 0 0 {name=Ngn1pb model=pmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1340 1120 0 0 {name=l107 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1380 1090 0 1 {name=l108 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1380 1150 0 1 {name=l109 sig_type=std_logic lab=gn1_s}
C {lab_pin.sym} 1380 1120 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {16 fins: in series, same as above} 1520 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1360 1260 0 0 {name=Ngn1na model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1340 1260 0 0 {name=l111 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1380 1230 0 1 {name=l112 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1380 1290 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1260 0 1 {name=l114 sig_type=std_logic lab=vss}
T {8 fins: turns the pull-down off} 1520 1250 0 0 0.2 0.2 {}
C {nfet.sym} 1360 1400 0 0 {name=Ngn1nb model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1340 1400 0 0 {name=l115 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1380 1370 0 1 {name=l116 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1380 1430 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1400 0 1 {name=l118 sig_type=std_logic lab=vss}
T {1 fin: holds a disabled leg off} 1520 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1360 1540 0 0 {name=Ngn1ph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1340 1540 0 0 {name=l119 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1380 1510 0 1 {name=l120 sig_type=std_logic lab=gn1_s}
C {lab_pin.sym} 1380 1570 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1540 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node of a disabled leg high} 1520 1530 0 0 0.2 0.2 {}
C {pfet.sym} 1360 1680 0 0 {name=Nleg1p model=pmos_rvt l=20n nfin=5 m=33}
C {lab_pin.sym} 1340 1680 0 0 {name=l123 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1380 1650 0 1 {name=l124 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1380 1710 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1680 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {165 fins: a third of the leg impedance, rest in the resistor} 1520 1670 0 0 0.2 0.2 {}
C {nfet.sym} 1360 1820 0 0 {name=Nleg1n model=nmos_rvt l=20n nfin=5 m=24}
C {lab_pin.sym} 1340 1820 0 0 {name=l127 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1380 1790 0 1 {name=l128 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1380 1850 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1820 0 1 {name=l130 sig_type=std_logic lab=vss}
T {120 fins: matches the pull-up impedance} 1520 1810 0 0 0.2 0.2 {}
C {res.sym} 1380 1960 0 0 {name=Rleg1 value="'106*res_scale'" m=1}
C {lab_pin.sym} 1380 1930 0 1 {name=l131 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1380 1990 0 1 {name=l132 sig_type=std_logic lab=pad}
T {three main legs give about 55 ohm (1.5 mm route)} 1520 1950 0 0 0.2 0.2 {}
T {leg 2} 2020 -120 0 0 0.3 0.3 {}
C {pfet.sym} 2040 0 0 0 {name=Nenb2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2020 0 0 0 {name=l133 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2060 -30 0 1 {name=l134 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2060 30 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 0 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {1 fin: static enable} 2200 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2040 140 0 0 {name=Nenb2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2020 140 0 0 {name=l137 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2060 110 0 1 {name=l138 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2060 170 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 140 0 1 {name=l140 sig_type=std_logic lab=vss}
T {1 fin: static enable} 2200 130 0 0 0.2 0.2 {}
C {pfet.sym} 2040 280 0 0 {name=Ngp2pa model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2020 280 0 0 {name=l141 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2060 250 0 1 {name=l142 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2060 310 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 280 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {8 fins: turns the pull-up off} 2200 270 0 0 0.2 0.2 {}
C {pfet.sym} 2040 420 0 0 {name=Ngp2pb model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2020 420 0 0 {name=l145 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2060 390 0 1 {name=l146 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2060 450 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 420 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {1 fin: holds a disabled leg off} 2200 410 0 0 0.2 0.2 {}
C {nfet.sym} 2040 560 0 0 {name=Ngp2na model=nmos_rvt l=20n nfin=9 m=1}
C {lab_pin.sym} 2020 560 0 0 {name=l149 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2060 530 0 1 {name=l150 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2060 590 0 1 {name=l151 sig_type=std_logic lab=gp2_s}
C {lab_pin.sym} 2060 560 0 1 {name=l152 sig_type=std_logic lab=vss}
T {9 fins: sized so that pad rise and fall delays match} 2200 550 0 0 0.2 0.2 {}
C {nfet.sym} 2040 700 0 0 {name=Ngp2nb model=nmos_rvt l=20n nfin=9 m=1}
C {lab_pin.sym} 2020 700 0 0 {name=l153 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2060 670 0 1 {name=l154 sig_type=std_logic lab=gp2_s}
C {lab_pin.sym} 2060 730 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 700 0 1 {name=l156 sig_type=std_logic lab=vss}
T {9 fins: in series, same as above} 2200 690 0 0 0.2 0.2 {}
C {pfet.sym} 2040 840 0 0 {name=Ngp2ph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2020 840 0 0 {name=l157 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2060 810 0 1 {name=l158 sig_type=std_logic lab=gp2_s}
C {lab_pin.sym} 2060 870 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 840 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node of a disabled leg high} 2200 830 0 0 0.2 0.2 {}
C {pfet.sym} 2040 980 0 0 {name=Ngn2pa model=pmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} 2020 980 0 0 {name=l161 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2060 950 0 1 {name=l162 sig_type=std_logic lab=gn2_s}
C {lab_pin.sym} 2060 1010 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 980 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {16 fins: drives the pull-down gates} 2200 970 0 0 0.2 0.2 {}
C {pfet.sym} 2040 1120 0 0 {name=Ngn2pb model=pmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} 2020 1120 0 0 {name=l165 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2060 1090 0 1 {name=l166 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2060 1150 0 1 {name=l167 sig_type=std_logic lab=gn2_s}
C {lab_pin.sym} 2060 1120 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {16 fins: in series, same as above} 2200 1110 0 0 0.2 0.2 {}
C {nfet.sym} 2040 1260 0 0 {name=Ngn2na model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2020 1260 0 0 {name=l169 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2060 1230 0 1 {name=l170 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2060 1290 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 1260 0 1 {name=l172 sig_type=std_logic lab=vss}
T {8 fins: turns the pull-down off} 2200 1250 0 0 0.2 0.2 {}
C {nfet.sym} 2040 1400 0 0 {name=Ngn2nb model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2020 1400 0 0 {name=l173 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2060 1370 0 1 {name=l174 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2060 1430 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 1400 0 1 {name=l176 sig_type=std_logic lab=vss}
T {1 fin: holds a disabled leg off} 2200 1390 0 0 0.2 0.2 {}
C {pfet.sym} 2040 1540 0 0 {name=Ngn2ph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2020 1540 0 0 {name=l177 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2060 1510 0 1 {name=l178 sig_type=std_logic lab=gn2_s}
C {lab_pin.sym} 2060 1570 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 1540 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node of a disabled leg high} 2200 1530 0 0 0.2 0.2 {}
C {pfet.sym} 2040 1680 0 0 {name=Nleg2p model=pmos_rvt l=20n nfin=5 m=33}
C {lab_pin.sym} 2020 1680 0 0 {name=l181 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2060 1650 0 1 {name=l182 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 2060 1710 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 1680 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {165 fins: a third of the leg impedance, rest in the resistor} 2200 1670 0 0 0.2 0.2 {}
C {nfet.sym} 2040 1820 0 0 {name=Nleg2n model=nmos_rvt l=20n nfin=5 m=24}
C {lab_pin.sym} 2020 1820 0 0 {name=l185 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2060 1790 0 1 {name=l186 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 2060 1850 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 1820 0 1 {name=l188 sig_type=std_logic lab=vss}
T {120 fins: matches the pull-up impedance} 2200 1810 0 0 0.2 0.2 {}
C {res.sym} 2060 1960 0 0 {name=Rleg2 value="'106*res_scale'" m=1}
C {lab_pin.sym} 2060 1930 0 1 {name=l189 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 2060 1990 0 1 {name=l190 sig_type=std_logic lab=pad}
T {three main legs give about 55 ohm (1.5 mm route)} 2200 1950 0 0 0.2 0.2 {}
T {leg 3} 2700 -120 0 0 0.3 0.3 {}
C {pfet.sym} 2720 0 0 0 {name=Nenb3p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2700 0 0 0 {name=l191 sig_type=std_logic lab=en3}
C {lab_pin.sym} 2740 -30 0 1 {name=l192 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 2740 30 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 0 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {1 fin: static enable} 2880 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2720 140 0 0 {name=Nenb3n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2700 140 0 0 {name=l195 sig_type=std_logic lab=en3}
C {lab_pin.sym} 2740 110 0 1 {name=l196 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 2740 170 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 140 0 1 {name=l198 sig_type=std_logic lab=vss}
T {1 fin: static enable} 2880 130 0 0 0.2 0.2 {}
C {pfet.sym} 2720 280 0 0 {name=Ngp3pa model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2700 280 0 0 {name=l199 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2740 250 0 1 {name=l200 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 2740 310 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 280 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {8 fins: turns the pull-up off} 2880 270 0 0 0.2 0.2 {}
C {pfet.sym} 2720 420 0 0 {name=Ngp3pb model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2700 420 0 0 {name=l203 sig_type=std_logic lab=en3}
C {lab_pin.sym} 2740 390 0 1 {name=l204 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 2740 450 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 420 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {1 fin: holds a disabled leg off} 2880 410 0 0 0.2 0.2 {}
C {nfet.sym} 2720 560 0 0 {name=Ngp3na model=nmos_rvt l=20n nfin=9 m=1}
C {lab_pin.sym} 2700 560 0 0 {name=l207 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2740 530 0 1 {name=l208 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 2740 590 0 1 {name=l209 sig_type=std_logic lab=gp3_s}
C {lab_pin.sym} 2740 560 0 1 {name=l210 sig_type=std_logic lab=vss}
T {9 fins: sized so that pad rise and fall delays match} 2880 550 0 0 0.2 0.2 {}
C {nfet.sym} 2720 700 0 0 {name=Ngp3nb model=nmos_rvt l=20n nfin=9 m=1}
C {lab_pin.sym} 2700 700 0 0 {name=l211 sig_type=std_logic lab=en3}
C {lab_pin.sym} 2740 670 0 1 {name=l212 sig_type=std_logic lab=gp3_s}
C {lab_pin.sym} 2740 730 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 700 0 1 {name=l214 sig_type=std_logic lab=vss}
T {9 fins: in series, same as above} 2880 690 0 0 0.2 0.2 {}
C {pfet.sym} 2720 840 0 0 {name=Ngp3ph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2700 840 0 0 {name=l215 sig_type=std_logic lab=en3}
C {lab_pin.sym} 2740 810 0 1 {name=l216 sig_type=std_logic lab=gp3_s}
C {lab_pin.sym} 2740 870 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 840 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node of a disabled leg high} 2880 830 0 0 0.2 0.2 {}
C {pfet.sym} 2720 980 0 0 {name=Ngn3pa model=pmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} 2700 980 0 0 {name=l219 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2740 950 0 1 {name=l220 sig_type=std_logic lab=gn3_s}
C {lab_pin.sym} 2740 1010 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 980 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {16 fins: drives the pull-down gates} 2880 970 0 0 0.2 0.2 {}
C {pfet.sym} 2720 1120 0 0 {name=Ngn3pb model=pmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} 2700 1120 0 0 {name=l223 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 2740 1090 0 1 {name=l224 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 2740 1150 0 1 {name=l225 sig_type=std_logic lab=gn3_s}
C {lab_pin.sym} 2740 1120 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {16 fins: in series, same as above} 2880 1110 0 0 0.2 0.2 {}
C {nfet.sym} 2720 1260 0 0 {name=Ngn3na model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2700 1260 0 0 {name=l227 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2740 1230 0 1 {name=l228 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 2740 1290 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 1260 0 1 {name=l230 sig_type=std_logic lab=vss}
T {8 fins: turns the pull-down off} 2880 1250 0 0 0.2 0.2 {}
C {nfet.sym} 2720 1400 0 0 {name=Ngn3nb model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2700 1400 0 0 {name=l231 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 2740 1370 0 1 {name=l232 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 2740 1430 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 1400 0 1 {name=l234 sig_type=std_logic lab=vss}
T {1 fin: holds a disabled leg off} 2880 1390 0 0 0.2 0.2 {}
C {pfet.sym} 2720 1540 0 0 {name=Ngn3ph model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2700 1540 0 0 {name=l235 sig_type=std_logic lab=en3}
C {lab_pin.sym} 2740 1510 0 1 {name=l236 sig_type=std_logic lab=gn3_s}
C {lab_pin.sym} 2740 1570 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1540 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {1 fin: ties the stack node of a disabled leg high} 2880 1530 0 0 0.2 0.2 {}
C {pfet.sym} 2720 1680 0 0 {name=Nleg3p model=pmos_rvt l=20n nfin=5 m=27}
C {lab_pin.sym} 2700 1680 0 0 {name=l239 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 2740 1650 0 1 {name=l240 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 2740 1710 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1680 0 1 {name=l242 sig_type=std_logic lab=vdd}
T {135 fins: a third of the leg impedance, rest in the resistor} 2880 1670 0 0 0.2 0.2 {}
C {nfet.sym} 2720 1820 0 0 {name=Nleg3n model=nmos_rvt l=20n nfin=5 m=20}
C {lab_pin.sym} 2700 1820 0 0 {name=l243 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 2740 1790 0 1 {name=l244 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 2740 1850 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 1820 0 1 {name=l246 sig_type=std_logic lab=vss}
T {100 fins: matches the pull-up impedance} 2880 1810 0 0 0.2 0.2 {}
C {res.sym} 2740 1960 0 0 {name=Rleg3 value="'137*res_scale'" m=1}
C {lab_pin.sym} 2740 1930 0 1 {name=l247 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 2740 1990 0 1 {name=l248 sig_type=std_logic lab=pad}
T {with the main legs, about 43 ohm (6 mm route)} 2880 1950 0 0 0.2 0.2 {}
