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
C {nfet.sym} 460 200 0 0 {name=N2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 480 170 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 480 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=vss}
T {2 fins, drives four gates} 420 245 0 0 0.2 0.2 {}
C {nfet.sym} 720 200 0 0 {name=N3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 740 170 0 0 {name=l9 lab=d}
C {lab_pin.sym} 700 200 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 740 230 0 0 {name=l11 lab=m}
C {lab_pin.sym} 740 200 0 0 {name=l12 lab=vss}
T {2 fins, writes over the keeper} 680 245 0 0 0.2 0.2 {}
C {pfet.sym} 980 200 0 0 {name=N4 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1000 170 0 0 {name=l13 lab=d}
C {lab_pin.sym} 960 200 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1000 230 0 0 {name=l15 lab=m}
C {lab_pin.sym} 1000 200 0 0 {name=l16 lab=vdd}
T {2 fins, writes over the keeper} 940 245 0 0 0.2 0.2 {}
C {pfet.sym} 1240 200 0 0 {name=N5 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1260 170 0 0 {name=l17 lab=mb}
C {lab_pin.sym} 1220 200 0 0 {name=l18 lab=m}
C {lab_pin.sym} 1260 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 200 0 0 {name=l20 lab=vdd}
T {2 fins, drives the slave gate} 1200 245 0 0 0.2 0.2 {}
C {nfet.sym} 1500 200 0 0 {name=N6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=m}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=vss}
T {2 fins, drives the slave gate} 1460 245 0 0 0.2 0.2 {}
C {pfet.sym} 200 420 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 390 0 0 {name=l25 lab=mf}
C {lab_pin.sym} 180 420 0 0 {name=l26 lab=mb}
C {lab_pin.sym} 220 450 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 420 0 0 {name=l28 lab=vdd}
T {1 fin, weak keeper} 160 465 0 0 0.2 0.2 {}
C {nfet.sym} 460 420 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 480 390 0 0 {name=l29 lab=mf}
C {lab_pin.sym} 440 420 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 480 450 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 480 420 0 0 {name=l32 lab=vss}
T {1 fin, weak keeper} 420 465 0 0 0.2 0.2 {}
C {nfet.sym} 720 420 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 390 0 0 {name=l33 lab=mf}
C {lab_pin.sym} 700 420 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 740 450 0 0 {name=l35 lab=m}
C {lab_pin.sym} 740 420 0 0 {name=l36 lab=vss}
T {1 fin, weak keeper} 680 465 0 0 0.2 0.2 {}
C {pfet.sym} 980 420 0 0 {name=N10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1000 390 0 0 {name=l37 lab=mf}
C {lab_pin.sym} 960 420 0 0 {name=l38 lab=ckn}
C {lab_pin.sym} 1000 450 0 0 {name=l39 lab=m}
C {lab_pin.sym} 1000 420 0 0 {name=l40 lab=vdd}
T {1 fin, weak keeper} 940 465 0 0 0.2 0.2 {}
C {nfet.sym} 1240 420 0 0 {name=N11 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1260 390 0 0 {name=l41 lab=mb}
C {lab_pin.sym} 1220 420 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1260 450 0 0 {name=l43 lab=s}
C {lab_pin.sym} 1260 420 0 0 {name=l44 lab=vss}
T {2 fins, writes over the keeper} 1200 465 0 0 0.2 0.2 {}
C {pfet.sym} 1500 420 0 0 {name=N12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1520 390 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 1480 420 0 0 {name=l46 lab=ckn}
C {lab_pin.sym} 1520 450 0 0 {name=l47 lab=s}
C {lab_pin.sym} 1520 420 0 0 {name=l48 lab=vdd}
T {2 fins, writes over the keeper} 1460 465 0 0 0.2 0.2 {}
C {pfet.sym} 200 640 0 0 {name=N13 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 610 0 0 {name=l49 lab=q}
C {lab_pin.sym} 180 640 0 0 {name=l50 lab=s}
C {lab_pin.sym} 220 670 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 640 0 0 {name=l52 lab=vdd}
T {2 fins, output drive} 160 685 0 0 0.2 0.2 {}
C {nfet.sym} 460 640 0 0 {name=N14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 480 610 0 0 {name=l53 lab=q}
C {lab_pin.sym} 440 640 0 0 {name=l54 lab=s}
C {lab_pin.sym} 480 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 480 640 0 0 {name=l56 lab=vss}
T {2 fins, output drive} 420 685 0 0 0.2 0.2 {}
C {pfet.sym} 720 640 0 0 {name=N15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 610 0 0 {name=l57 lab=sf}
C {lab_pin.sym} 700 640 0 0 {name=l58 lab=q}
C {lab_pin.sym} 740 670 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 740 640 0 0 {name=l60 lab=vdd}
T {1 fin, weak keeper} 680 685 0 0 0.2 0.2 {}
C {nfet.sym} 980 640 0 0 {name=N16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1000 610 0 0 {name=l61 lab=sf}
C {lab_pin.sym} 960 640 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1000 670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1000 640 0 0 {name=l64 lab=vss}
T {1 fin, weak keeper} 940 685 0 0 0.2 0.2 {}
C {nfet.sym} 1240 640 0 0 {name=N17 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1260 610 0 0 {name=l65 lab=sf}
C {lab_pin.sym} 1220 640 0 0 {name=l66 lab=ckn}
C {lab_pin.sym} 1260 670 0 0 {name=l67 lab=s}
C {lab_pin.sym} 1260 640 0 0 {name=l68 lab=vss}
T {1 fin, weak keeper} 1200 685 0 0 0.2 0.2 {}
C {pfet.sym} 1500 640 0 0 {name=N18 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1520 610 0 0 {name=l69 lab=sf}
C {lab_pin.sym} 1480 640 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 1520 670 0 0 {name=l71 lab=s}
C {lab_pin.sym} 1520 640 0 0 {name=l72 lab=vdd}
T {1 fin, weak keeper} 1460 685 0 0 0.2 0.2 {}
