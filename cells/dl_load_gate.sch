v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 40 0 0 {name=p2 lab=load}
C {ipin.sym} -300 80 0 0 {name=p3 lab=rstb}
C {opin.sym} -300 120 0 0 {name=p4 lab=g}
C {opin.sym} -300 160 0 0 {name=p5 lab=gb}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {pfet.sym} 200 200 0 0 {name=N1a model=pmos_rvt nfin=4}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {4 fins, drives the nor} 160 245 0 0 0.2 0.2 {}
C {nfet.sym} 620 200 0 0 {name=N1b model=nmos_rvt nfin=4}
C {lab_pin.sym} 640 170 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 600 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 640 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 200 0 0 {name=l8 lab=vss}
T {4 fins, drives the nor} 580 245 0 0 0.2 0.2 {}
C {nfet.sym} 1040 200 0 0 {name=N2a model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 170 0 0 {name=l9 lab=load}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 1060 230 0 0 {name=l11 lab=held}
C {lab_pin.sym} 1060 200 0 0 {name=l12 lab=vss}
T {2 fins, writes over the keeper} 1000 245 0 0 0.2 0.2 {}
C {pfet.sym} 1460 200 0 0 {name=N2b model=pmos_rvt nfin=2}
C {lab_pin.sym} 1480 170 0 0 {name=l13 lab=load}
C {lab_pin.sym} 1440 200 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1480 230 0 0 {name=l15 lab=held}
C {lab_pin.sym} 1480 200 0 0 {name=l16 lab=vdd}
T {2 fins, writes over the keeper} 1420 245 0 0 0.2 0.2 {}
C {pfet.sym} 1880 200 0 0 {name=N3a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 170 0 0 {name=l17 lab=heldb}
C {lab_pin.sym} 1860 200 0 0 {name=l18 lab=held}
C {lab_pin.sym} 1900 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l20 lab=vdd}
T {1 fin, static} 1840 245 0 0 0.2 0.2 {}
C {nfet.sym} 2300 200 0 0 {name=N3b model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 170 0 0 {name=l21 lab=heldb}
C {lab_pin.sym} 2280 200 0 0 {name=l22 lab=held}
C {lab_pin.sym} 2320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l24 lab=vss}
T {1 fin, static} 2260 245 0 0 0.2 0.2 {}
C {pfet.sym} 2720 200 0 0 {name=N4a model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 170 0 0 {name=l25 lab=held}
C {lab_pin.sym} 2700 200 0 0 {name=l26 lab=heldb}
C {lab_pin.sym} 2740 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2740 200 0 0 {name=l28 lab=vdd}
T {1 fin, keeper} 2680 245 0 0 0.2 0.2 {}
C {nfet.sym} 3140 200 0 0 {name=N4b model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 170 0 0 {name=l29 lab=held}
C {lab_pin.sym} 3120 200 0 0 {name=l30 lab=heldb}
C {lab_pin.sym} 3160 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3160 200 0 0 {name=l32 lab=vss}
T {1 fin, keeper} 3100 245 0 0 0.2 0.2 {}
C {pfet.sym} 200 460 0 0 {name=N5a model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 430 0 0 {name=l33 lab=rst}
C {lab_pin.sym} 180 460 0 0 {name=l34 lab=rstb}
C {lab_pin.sym} 220 490 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 460 0 0 {name=l36 lab=vdd}
T {2 fins, drives the nor} 160 505 0 0 0.2 0.2 {}
C {nfet.sym} 620 460 0 0 {name=N5b model=nmos_rvt nfin=2}
C {lab_pin.sym} 640 430 0 0 {name=l37 lab=rst}
C {lab_pin.sym} 600 460 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 640 490 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 640 460 0 0 {name=l40 lab=vss}
T {2 fins, drives the nor} 580 505 0 0 0.2 0.2 {}
C {pfet.sym} 1040 460 0 0 {name=N6a model=pmos_rvt nfin=6}
C {lab_pin.sym} 1060 430 0 0 {name=l41 lab=gate_n}
C {lab_pin.sym} 1020 460 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1060 490 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 460 0 0 {name=l44 lab=vdd}
T {6 fins, drives the g buffer} 1000 505 0 0 0.2 0.2 {}
C {pfet.sym} 1460 460 0 0 {name=N6b model=pmos_rvt nfin=6}
C {lab_pin.sym} 1480 430 0 0 {name=l45 lab=gate_n}
C {lab_pin.sym} 1440 460 0 0 {name=l46 lab=held}
C {lab_pin.sym} 1480 490 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1480 460 0 0 {name=l48 lab=vdd}
T {6 fins, drives the g buffer} 1420 505 0 0 0.2 0.2 {}
C {pfet.sym} 1880 460 0 0 {name=N6c model=pmos_rvt nfin=6}
C {lab_pin.sym} 1900 430 0 0 {name=l49 lab=gate_n}
C {lab_pin.sym} 1860 460 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 1900 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1900 460 0 0 {name=l52 lab=vdd}
T {6 fins, closes g in reset} 1840 505 0 0 0.2 0.2 {}
C {nfet.sym} 2300 460 0 0 {name=N6d model=nmos_rvt nfin=8}
C {lab_pin.sym} 2320 430 0 0 {name=l53 lab=gate_n}
C {lab_pin.sym} 2280 460 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 2320 490 0 0 {name=l55 lab=gm1}
C {lab_pin.sym} 2320 460 0 0 {name=l56 lab=vss}
T {8 fins, three in series} 2260 505 0 0 0.2 0.2 {}
C {nfet.sym} 2720 460 0 0 {name=N6e model=nmos_rvt nfin=8}
C {lab_pin.sym} 2740 430 0 0 {name=l57 lab=gm1}
C {lab_pin.sym} 2700 460 0 0 {name=l58 lab=held}
C {lab_pin.sym} 2740 490 0 0 {name=l59 lab=gm2}
C {lab_pin.sym} 2740 460 0 0 {name=l60 lab=vss}
T {8 fins, three in series} 2680 505 0 0 0.2 0.2 {}
C {nfet.sym} 3140 460 0 0 {name=N6f model=nmos_rvt nfin=8}
C {lab_pin.sym} 3160 430 0 0 {name=l61 lab=gm2}
C {lab_pin.sym} 3120 460 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 3160 490 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3160 460 0 0 {name=l64 lab=vss}
T {8 fins, three in series} 3100 505 0 0 0.2 0.2 {}
C {pfet.sym} 200 720 0 0 {name=N7a model=pmos_rvt nfin=16}
C {lab_pin.sym} 220 690 0 0 {name=l65 lab=gate_p}
C {lab_pin.sym} 180 720 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 220 750 0 0 {name=l67 lab=gp1}
C {lab_pin.sym} 220 720 0 0 {name=l68 lab=vdd}
T {16 fins, three in series} 160 765 0 0 0.2 0.2 {}
C {pfet.sym} 620 720 0 0 {name=N7b model=pmos_rvt nfin=16}
C {lab_pin.sym} 640 690 0 0 {name=l69 lab=gp1}
C {lab_pin.sym} 600 720 0 0 {name=l70 lab=heldb}
C {lab_pin.sym} 640 750 0 0 {name=l71 lab=gp2}
C {lab_pin.sym} 640 720 0 0 {name=l72 lab=vdd}
T {16 fins, three in series} 580 765 0 0 0.2 0.2 {}
C {pfet.sym} 1040 720 0 0 {name=N7c model=pmos_rvt nfin=16}
C {lab_pin.sym} 1060 690 0 0 {name=l73 lab=gp2}
C {lab_pin.sym} 1020 720 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 1060 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l76 lab=vdd}
T {16 fins, three in series} 1000 765 0 0 0.2 0.2 {}
C {nfet.sym} 1460 720 0 0 {name=N7d model=nmos_rvt nfin=6}
C {lab_pin.sym} 1480 690 0 0 {name=l77 lab=gate_p}
C {lab_pin.sym} 1440 720 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 1480 750 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1480 720 0 0 {name=l80 lab=vss}
T {6 fins, drives the gb buffer} 1420 765 0 0 0.2 0.2 {}
C {nfet.sym} 1880 720 0 0 {name=N7e model=nmos_rvt nfin=6}
C {lab_pin.sym} 1900 690 0 0 {name=l81 lab=gate_p}
C {lab_pin.sym} 1860 720 0 0 {name=l82 lab=heldb}
C {lab_pin.sym} 1900 750 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1900 720 0 0 {name=l84 lab=vss}
T {6 fins, drives the gb buffer} 1840 765 0 0 0.2 0.2 {}
C {nfet.sym} 2300 720 0 0 {name=N7f model=nmos_rvt nfin=6}
C {lab_pin.sym} 2320 690 0 0 {name=l85 lab=gate_p}
C {lab_pin.sym} 2280 720 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 2320 750 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2320 720 0 0 {name=l88 lab=vss}
T {6 fins, opens gb in reset} 2260 765 0 0 0.2 0.2 {}
C {pfet.sym} 2720 720 0 0 {name=N8a model=pmos_rvt nfin=32}
C {lab_pin.sym} 2740 690 0 0 {name=l89 lab=g}
C {lab_pin.sym} 2700 720 0 0 {name=l90 lab=gate_n}
C {lab_pin.sym} 2740 750 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2740 720 0 0 {name=l92 lab=vdd}
T {32 fins, 50 latches and their wires} 2680 765 0 0 0.2 0.2 {}
C {nfet.sym} 3140 720 0 0 {name=N8b model=nmos_rvt nfin=32}
C {lab_pin.sym} 3160 690 0 0 {name=l93 lab=g}
C {lab_pin.sym} 3120 720 0 0 {name=l94 lab=gate_n}
C {lab_pin.sym} 3160 750 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3160 720 0 0 {name=l96 lab=vss}
T {32 fins, 50 latches and their wires} 3100 765 0 0 0.2 0.2 {}
C {pfet.sym} 200 980 0 0 {name=N9a model=pmos_rvt nfin=32}
C {lab_pin.sym} 220 950 0 0 {name=l97 lab=gb}
C {lab_pin.sym} 180 980 0 0 {name=l98 lab=gate_p}
C {lab_pin.sym} 220 1010 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 980 0 0 {name=l100 lab=vdd}
T {32 fins, 50 latches and their wires} 160 1025 0 0 0.2 0.2 {}
C {nfet.sym} 620 980 0 0 {name=N9b model=nmos_rvt nfin=32}
C {lab_pin.sym} 640 950 0 0 {name=l101 lab=gb}
C {lab_pin.sym} 600 980 0 0 {name=l102 lab=gate_p}
C {lab_pin.sym} 640 1010 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 640 980 0 0 {name=l104 lab=vss}
T {32 fins, 50 latches and their wires} 580 1025 0 0 0.2 0.2 {}
