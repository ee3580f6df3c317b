v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=fwd_in}
C {opin.sym} -300 40 0 0 {name=p2 lab=fwd_out}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ret_in}
C {opin.sym} -300 120 0 0 {name=p4 lab=ret_out}
C {ipin.sym} -300 160 0 0 {name=p5 lab=enter}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {pfet.sym} 200 200 0 0 {name=N1a model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=fwd_out}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=fwd_in}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {forward gate, 2 fins, even steps on both edges} 160 245 0 0 0.2 0.2 {}
C {pfet.sym} 620 200 0 0 {name=N1b model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 170 0 0 {name=l5 lab=fwd_out}
C {lab_pin.sym} 600 200 0 0 {name=l6 lab=enter}
C {lab_pin.sym} 640 230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 640 200 0 0 {name=l8 lab=vdd}
T {forward gate, 2 fins} 580 245 0 0 0.2 0.2 {}
C {nfet.sym} 1040 200 0 0 {name=N1c model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 170 0 0 {name=l9 lab=fwd_out}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=fwd_in}
C {lab_pin.sym} 1060 230 0 0 {name=l11 lab=fm}
C {lab_pin.sym} 1060 200 0 0 {name=l12 lab=vss}
T {forward gate, 2 fins, switching input on top} 1000 245 0 0 0.2 0.2 {}
C {nfet.sym} 1460 200 0 0 {name=N1d model=nmos_rvt nfin=2}
C {lab_pin.sym} 1480 170 0 0 {name=l13 lab=fm}
C {lab_pin.sym} 1440 200 0 0 {name=l14 lab=enter}
C {lab_pin.sym} 1480 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l16 lab=vss}
T {forward gate, 2 fins} 1420 245 0 0 0.2 0.2 {}
C {pfet.sym} 1880 200 0 0 {name=N5 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1900 170 0 0 {name=l17 lab=turn_en}
C {lab_pin.sym} 1860 200 0 0 {name=l18 lab=enter}
C {lab_pin.sym} 1900 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l20 lab=vdd}
T {2 fins, turn_en rises at once} 1840 245 0 0 0.2 0.2 {}
C {nfet.sym} 2300 200 0 0 {name=N6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 170 0 0 {name=l21 lab=turn_en}
C {lab_pin.sym} 2280 200 0 0 {name=l22 lab=enter}
C {lab_pin.sym} 2320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l24 lab=vss}
T {1 fin, turn_en falls slowly} 2260 245 0 0 0.2 0.2 {}
C {capa.sym} 200 460 0 0 {name=C1 m=1 value="'1f*cap_scale'"}
C {lab_pin.sym} 200 430 0 0 {name=l25 lab=turn_en}
C {lab_pin.sym} 200 490 0 0 {name=l26 lab=vss}
T {1 fF, holds the turn gate open} 160 505 0 0 0.2 0.2 {}
C {capa.sym} 620 460 0 0 {name=C2 m=1 value="'0.07f*cap_scale'"}
C {lab_pin.sym} 620 430 0 0 {name=l27 lab=fwd_out}
C {lab_pin.sym} 620 490 0 0 {name=l28 lab=vss}
T {0.07 fF, keeps the step longer than the late phase} 580 505 0 0 0.2 0.2 {}
C {pfet.sym} 1040 460 0 0 {name=N7a model=pmos_rvt nfin=2}
C {lab_pin.sym} 1060 430 0 0 {name=l29 lab=turn}
C {lab_pin.sym} 1020 460 0 0 {name=l30 lab=fwd_in}
C {lab_pin.sym} 1060 490 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 460 0 0 {name=l32 lab=vdd}
T {turn gate, 2 fins, even steps on both edges} 1000 505 0 0 0.2 0.2 {}
C {pfet.sym} 1460 460 0 0 {name=N7b model=pmos_rvt nfin=2}
C {lab_pin.sym} 1480 430 0 0 {name=l33 lab=turn}
C {lab_pin.sym} 1440 460 0 0 {name=l34 lab=turn_en}
C {lab_pin.sym} 1480 490 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1480 460 0 0 {name=l36 lab=vdd}
T {turn gate, 2 fins} 1420 505 0 0 0.2 0.2 {}
C {nfet.sym} 1880 460 0 0 {name=N7c model=nmos_rvt nfin=2}
C {lab_pin.sym} 1900 430 0 0 {name=l37 lab=turn}
C {lab_pin.sym} 1860 460 0 0 {name=l38 lab=fwd_in}
C {lab_pin.sym} 1900 490 0 0 {name=l39 lab=tm}
C {lab_pin.sym} 1900 460 0 0 {name=l40 lab=vss}
T {turn gate, 2 fins, switching input on top} 1840 505 0 0 0.2 0.2 {}
C {nfet.sym} 2300 460 0 0 {name=N7d model=nmos_rvt nfin=2}
C {lab_pin.sym} 2320 430 0 0 {name=l41 lab=tm}
C {lab_pin.sym} 2280 460 0 0 {name=l42 lab=turn_en}
C {lab_pin.sym} 2320 490 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2320 460 0 0 {name=l44 lab=vss}
T {turn gate, 2 fins} 2260 505 0 0 0.2 0.2 {}
C {pfet.sym} 200 720 0 0 {name=N11a model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 690 0 0 {name=l45 lab=ret_out}
C {lab_pin.sym} 180 720 0 0 {name=l46 lab=ret_in}
C {lab_pin.sym} 220 750 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l48 lab=vdd}
T {return gate, 2 fins, even steps on both edges} 160 765 0 0 0.2 0.2 {}
C {pfet.sym} 620 720 0 0 {name=N11b model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 690 0 0 {name=l49 lab=ret_out}
C {lab_pin.sym} 600 720 0 0 {name=l50 lab=turn}
C {lab_pin.sym} 640 750 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 640 720 0 0 {name=l52 lab=vdd}
T {return gate, 2 fins} 580 765 0 0 0.2 0.2 {}
C {nfet.sym} 1040 720 0 0 {name=N11c model=nmos_rvt nfin=2}
C {lab_pin.sym} 1060 690 0 0 {name=l53 lab=ret_out}
C {lab_pin.sym} 1020 720 0 0 {name=l54 lab=ret_in}
C {lab_pin.sym} 1060 750 0 0 {name=l55 lab=rm}
C {lab_pin.sym} 1060 720 0 0 {name=l56 lab=vss}
T {return gate, 2 fins, switching input on top} 1000 765 0 0 0.2 0.2 {}
C {nfet.sym} 1460 720 0 0 {name=N11d model=nmos_rvt nfin=2}
C {lab_pin.sym} 1480 690 0 0 {name=l57 lab=rm}
C {lab_pin.sym} 1440 720 0 0 {name=l58 lab=turn}
C {lab_pin.sym} 1480 750 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1480 720 0 0 {name=l60 lab=vss}
T {return gate, 2 fins} 1420 765 0 0 0.2 0.2 {}
T {enter high passes the edge on to the next stage, enter low turns it back into the return path} 200 1040 0 0 0.3 0.3 {}
T {turn_en falls slowly, so on a step up the forward gate opens before the turn gate closes} 200 1070 0 0 0.3 0.3 {}
T {and the return input has settled before the turn gate lets go of it} 200 1100 0 0 0.3 0.3 {}
T {a stage beyond the turn holds fwd_in high, turn low and ret_out high} 200 1130 0 0 0.3 0.3 {}
