v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ck}
C {opin.sym} -300 80 0 0 {name=p3 lab=q}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 200 200 0 0 {name=N1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=ckn}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {2 fins, drives four gates} 160 245 0 0 0.2 0.2 {}
C {nfet.sym} 620 200 0 0 {name=N2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 640 170 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 600 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 640 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 200 0 0 {name=l8 lab=vss}
T {2 fins, drives four gates} 580 245 0 0 0.2 0.2 {}
C {nfet.sym} 1040 200 0 0 {name=N3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 170 0 0 {name=l9 lab=d}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 1060 230 0 0 {name=l11 lab=m}
C {lab_pin.sym} 1060 200 0 0 {name=l12 lab=vss}
T {2 fins, writes over the keeper} 1000 245 0 0 0.2 0.2 {}
C {pfet.sym} 1460 200 0 0 {name=N4 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1480 170 0 0 {name=l13 lab=d}
C {lab_pin.sym} 1440 200 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1480 230 0 0 {name=l15 lab=m}
C {lab_pin.sym} 1480 200 0 0 {name=l16 lab=vdd}
T {2 fins, writes over the keeper} 1420 245 0 0 0.2 0.2 {}
C {pfet.sym} 1880 200 0 0 {name=N5 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1900 170 0 0 {name=l17 lab=mb}
C {lab_pin.sym} 1860 200 0 0 {name=l18 lab=m}
C {lab_pin.sym} 1900 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l20 lab=vdd}
T {2 fins, drives the slave gate} 1840 245 0 0 0.2 0.2 {}
C {nfet.sym} 2300 200 0 0 {name=N6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2320 170 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 2280 200 0 0 {name=l22 lab=m}
C {lab_pin.sym} 2320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l24 lab=vss}
T {2 fins, drives the slave gate} 2260 245 0 0 0.2 0.2 {}
C {pfet.sym} 200 460 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 430 0 0 {name=l25 lab=mf}
C {lab_pin.sym} 180 460 0 0 {name=l26 lab=mb}
C {lab_pin.sym} 220 490 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 460 0 0 {name=l28 lab=vdd}
T {1 fin, weak keeper} 160 505 0 0 0.2 0.2 {}
C {nfet.sym} 620 460 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 430 0 0 {name=l29 lab=mf}
C {lab_pin.sym} 600 460 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 640 490 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 640 460 0 0 {name=l32 lab=vss}
T {1 fin, weak keeper} 580 505 0 0 0.2 0.2 {}
C {nfet.sym} 1040 460 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1060 430 0 0 {name=l33 lab=mf}
C {lab_pin.sym} 1020 460 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 1060 490 0 0 {name=l35 lab=m}
C {lab_pin.sym} 1060 460 0 0 {name=l36 lab=vss}
T {1 fin, weak keeper} 1000 505 0 0 0.2 0.2 {}
C {pfet.sym} 1460 460 0 0 {name=N10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1480 430 0 0 {name=l37 lab=mf}
C {lab_pin.sym} 1440 460 0 0 {name=l38 lab=ckn}
C {lab_pin.sym} 1480 490 0 0 {name=l39 lab=m}
C {lab_pin.sym} 1480 460 0 0 {name=l40 lab=vdd}
T {1 fin, weak keeper} 1420 505 0 0 0.2 0.2 {}
C {nfet.sym} 1880 460 0 0 {name=N11 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1900 430 0 0 {name=l41 lab=mb}
C {lab_pin.sym} 1860 460 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1900 490 0 0 {name=l43 lab=s}
C {lab_pin.sym} 1900 460 0 0 {name=l44 lab=vss}
T {2 fins, writes over the keeper} 1840 505 0 0 0.2 0.2 {}
C {pfet.sym} 2300 460 0 0 {name=N12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2320 430 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 2280 460 0 0 {name=l46 lab=ckn}
C {lab_pin.sym} 2320 490 0 0 {name=l47 lab=s}
C {lab_pin.sym} 2320 460 0 0 {name=l48 lab=vdd}
T {2 fins, writes over the keeper} 2260 505 0 0 0.2 0.2 {}
C {pfet.sym} 200 720 0 0 {name=N13 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 690 0 0 {name=l49 lab=q}
C {lab_pin.sym} 180 720 0 0 {name=l50 lab=s}
C {lab_pin.sym} 220 750 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l52 lab=vdd}
T {2 fins, output drive} 160 765 0 0 0.2 0.2 {}
C {nfet.sym} 620 720 0 0 {name=N14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 640 690 0 0 {name=l53 lab=q}
C {lab_pin.sym} 600 720 0 0 {name=l54 lab=s}
C {lab_pin.sym} 640 750 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 640 720 0 0 {name=l56 lab=vss}
T {2 fins, output drive} 580 765 0 0 0.2 0.2 {}
C {pfet.sym} 1040 720 0 0 {name=N15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 690 0 0 {name=l57 lab=sf}
C {lab_pin.sym} 1020 720 0 0 {name=l58 lab=q}
C {lab_pin.sym} 1060 750 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l60 lab=vdd}
T {1 fin, weak keeper} 1000 765 0 0 0.2 0.2 {}
C {nfet.sym} 1460 720 0 0 {name=N16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 690 0 0 {name=l61 lab=sf}
C {lab_pin.sym} 1440 720 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1480 750 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1480 720 0 0 {name=l64 lab=vss}
T {1 fin, weak keeper} 1420 765 0 0 0.2 0.2 {}
C {nfet.sym} 1880 720 0 0 {name=N17 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1900 690 0 0 {name=l65 lab=sf}
C {lab_pin.sym} 1860 720 0 0 {name=l66 lab=ckn}
C {lab_pin.sym} 1900 750 0 0 {name=l67 lab=s}
C {lab_pin.sym} 1900 720 0 0 {name=l68 lab=vss}
T {1 fin, weak keeper} 1840 765 0 0 0.2 0.2 {}
C {pfet.sym} 2300 720 0 0 {name=N18 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2320 690 0 0 {name=l69 lab=sf}
C {lab_pin.sym} 2280 720 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 2320 750 0 0 {name=l71 lab=s}
C {lab_pin.sym} 2320 720 0 0 {name=l72 lab=vdd}
T {1 fin, weak keeper} 2260 765 0 0 0.2 0.2 {}
