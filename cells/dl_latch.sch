v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 40 0 0 {name=p2 lab=g}
C {ipin.sym} -300 80 0 0 {name=p3 lab=gb}
C {ipin.sym} -300 120 0 0 {name=p4 lab=rstb}
C {opin.sym} -300 160 0 0 {name=p5 lab=q}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {nfet.sym} 200 200 0 0 {name=N1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=d}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=g}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=q}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {2 fins, writes over the keeper} 160 245 0 0 0.2 0.2 {}
C {pfet.sym} 620 200 0 0 {name=N2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 170 0 0 {name=l5 lab=d}
C {lab_pin.sym} 600 200 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 640 230 0 0 {name=l7 lab=q}
C {lab_pin.sym} 640 200 0 0 {name=l8 lab=vdd}
T {2 fins, writes over the keeper} 580 245 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=N3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=q}
C {lab_pin.sym} 1060 230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l12 lab=vdd}
T {1 fin, senses q} 1000 245 0 0 0.2 0.2 {}
C {pfet.sym} 1460 200 0 0 {name=N4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1480 170 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 1440 200 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 1480 230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l16 lab=vdd}
T {1 fin, reset raises qb} 1420 245 0 0 0.2 0.2 {}
C {nfet.sym} 1880 200 0 0 {name=N5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1900 170 0 0 {name=l17 lab=qb}
C {lab_pin.sym} 1860 200 0 0 {name=l18 lab=q}
C {lab_pin.sym} 1900 230 0 0 {name=l19 lab=qm}
C {lab_pin.sym} 1900 200 0 0 {name=l20 lab=vss}
T {2 fins, two in series} 1840 245 0 0 0.2 0.2 {}
C {nfet.sym} 2300 200 0 0 {name=N6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2320 170 0 0 {name=l21 lab=qm}
C {lab_pin.sym} 2280 200 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 2320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l24 lab=vss}
T {2 fins, reset opens the pull-down} 2260 245 0 0 0.2 0.2 {}
C {pfet.sym} 2720 200 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 170 0 0 {name=l25 lab=q}
C {lab_pin.sym} 2700 200 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 2740 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2740 200 0 0 {name=l28 lab=vdd}
T {1 fin keeper} 2680 245 0 0 0.2 0.2 {}
C {nfet.sym} 3140 200 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 170 0 0 {name=l29 lab=q}
C {lab_pin.sym} 3120 200 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 3160 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3160 200 0 0 {name=l32 lab=vss}
T {1 fin keeper, holds q low in reset} 3100 245 0 0 0.2 0.2 {}
