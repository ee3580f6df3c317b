v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=fwd_in}
C {opin.sym} -300 40 0 0 {name=p2 lab=fwd_out}
C {ipin.sym} -300 80 0 0 {name=p3 lab=reta_in}
C {opin.sym} -300 120 0 0 {name=p4 lab=reta_out}
C {ipin.sym} -300 160 0 0 {name=p5 lab=retb_in}
C {opin.sym} -300 200 0 0 {name=p6 lab=retb_out}
C {ipin.sym} -300 240 0 0 {name=p7 lab=enter}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {pfet.sym} 200 200 0 0 {name=N1a model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=fwd_out}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=fwd_in}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {2 fins, twice a return gate for the next forward and turn gates} 160 245 0 0 0.2 0.2 {}
C {pfet.sym} 620 200 0 0 {name=N1b model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 170 0 0 {name=l5 lab=fwd_out}
C {lab_pin.sym} 600 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 640 230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 640 200 0 0 {name=l8 lab=vdd}
T {2 fins, tied off, output load of the gate on} 580 245 0 0 0.2 0.2 {}
C {nfet.sym} 1040 200 0 0 {name=N1c model=nmos_rvt nfin=4}
C {lab_pin.sym} 1060 170 0 0 {name=l9 lab=fwd_out}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=fwd_in}
C {lab_pin.sym} 1060 230 0 0 {name=l11 lab=fm}
C {lab_pin.sym} 1060 200 0 0 {name=l12 lab=vss}
T {4 fins, input at the output, fast fall as in a passing return gate} 1000 245 0 0 0.2 0.2 {}
C {nfet.sym} 1460 200 0 0 {name=N1d model=nmos_rvt nfin=4}
C {lab_pin.sym} 1480 170 0 0 {name=l13 lab=fm}
C {lab_pin.sym} 1440 200 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1480 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l16 lab=vss}
T {4 fins, tied on, stack of a return gate} 1420 245 0 0 0.2 0.2 {}
C {pfet.sym} 1880 200 0 0 {name=N2a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 170 0 0 {name=l17 lab=turn}
C {lab_pin.sym} 1860 200 0 0 {name=l18 lab=enter}
C {lab_pin.sym} 1900 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l20 lab=vdd}
T {1 fin, rises as fast as the 2-fin stack falls} 1840 245 0 0 0.2 0.2 {}
C {pfet.sym} 2300 200 0 0 {name=N2b model=pmos_rvt nfin=1}
C {lab_pin.sym} 2320 170 0 0 {name=l21 lab=turn}
C {lab_pin.sym} 2280 200 0 0 {name=l22 lab=fwd_in}
C {lab_pin.sym} 2320 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2320 200 0 0 {name=l24 lab=vdd}
T {1 fin, rises as fast as the 2-fin stack falls} 2260 245 0 0 0.2 0.2 {}
C {nfet.sym} 2720 200 0 0 {name=N2c model=nmos_rvt nfin=2}
C {lab_pin.sym} 2740 170 0 0 {name=l25 lab=turn}
C {lab_pin.sym} 2700 200 0 0 {name=l26 lab=enter}
C {lab_pin.sym} 2740 230 0 0 {name=l27 lab=tm}
C {lab_pin.sym} 2740 200 0 0 {name=l28 lab=vss}
T {2 fins, enter at the output} 2680 245 0 0 0.2 0.2 {}
C {nfet.sym} 3140 200 0 0 {name=N2d model=nmos_rvt nfin=2}
C {lab_pin.sym} 3160 170 0 0 {name=l29 lab=tm}
C {lab_pin.sym} 3120 200 0 0 {name=l30 lab=fwd_in}
C {lab_pin.sym} 3160 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3160 200 0 0 {name=l32 lab=vss}
T {2 fins, edge at the rail, slow fall as the turning return gate} 3100 245 0 0 0.2 0.2 {}
C {pfet.sym} 200 460 0 0 {name=N3a model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 430 0 0 {name=l33 lab=reta_out}
C {lab_pin.sym} 180 460 0 0 {name=l34 lab=reta_in}
C {lab_pin.sym} 220 490 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 460 0 0 {name=l36 lab=vdd}
T {1 fin, rises as fast as the 2-fin stack falls} 160 505 0 0 0.2 0.2 {}
C {pfet.sym} 620 460 0 0 {name=N3b model=pmos_rvt nfin=1}
C {lab_pin.sym} 640 430 0 0 {name=l37 lab=reta_out}
C {lab_pin.sym} 600 460 0 0 {name=l38 lab=turn}
C {lab_pin.sym} 640 490 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 640 460 0 0 {name=l40 lab=vdd}
T {1 fin, rises as fast as the 2-fin stack falls} 580 505 0 0 0.2 0.2 {}
C {nfet.sym} 1040 460 0 0 {name=N3c model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 430 0 0 {name=l41 lab=reta_out}
C {lab_pin.sym} 1020 460 0 0 {name=l42 lab=reta_in}
C {lab_pin.sym} 1060 490 0 0 {name=l43 lab=am}
C {lab_pin.sym} 1060 460 0 0 {name=l44 lab=vss}
T {2 fins, passing edge at the output} 1000 505 0 0 0.2 0.2 {}
C {nfet.sym} 1460 460 0 0 {name=N3d model=nmos_rvt nfin=2}
C {lab_pin.sym} 1480 430 0 0 {name=l45 lab=am}
C {lab_pin.sym} 1440 460 0 0 {name=l46 lab=turn}
C {lab_pin.sym} 1480 490 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1480 460 0 0 {name=l48 lab=vss}
T {2 fins, turning edge at the rail} 1420 505 0 0 0.2 0.2 {}
C {pfet.sym} 1880 460 0 0 {name=N4a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 430 0 0 {name=l49 lab=retb_out}
C {lab_pin.sym} 1860 460 0 0 {name=l50 lab=retb_in}
C {lab_pin.sym} 1900 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1900 460 0 0 {name=l52 lab=vdd}
T {1 fin, rises as fast as the 2-fin stack falls} 1840 505 0 0 0.2 0.2 {}
C {pfet.sym} 2300 460 0 0 {name=N4b model=pmos_rvt nfin=1}
C {lab_pin.sym} 2320 430 0 0 {name=l53 lab=retb_out}
C {lab_pin.sym} 2280 460 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 2320 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2320 460 0 0 {name=l56 lab=vdd}
T {1 fin, tied off, same load as chain A} 2260 505 0 0 0.2 0.2 {}
C {nfet.sym} 2720 460 0 0 {name=N4c model=nmos_rvt nfin=2}
C {lab_pin.sym} 2740 430 0 0 {name=l57 lab=retb_out}
C {lab_pin.sym} 2700 460 0 0 {name=l58 lab=retb_in}
C {lab_pin.sym} 2740 490 0 0 {name=l59 lab=bm}
C {lab_pin.sym} 2740 460 0 0 {name=l60 lab=vss}
T {2 fins, passing edge at the output as in chain A} 2680 505 0 0 0.2 0.2 {}
C {nfet.sym} 3140 460 0 0 {name=N4d model=nmos_rvt nfin=2}
C {lab_pin.sym} 3160 430 0 0 {name=l61 lab=bm}
C {lab_pin.sym} 3120 460 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 3160 490 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3160 460 0 0 {name=l64 lab=vss}
T {2 fins, tied on, stack of chain A} 3100 505 0 0 0.2 0.2 {}
