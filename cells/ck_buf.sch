v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: light load on the strobe path} 60 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {2 fins: as the pmos} 60 190 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {6 fins: taper near 3, drives a sampler and four flip-flops} 660 -10 0 0 0.2 0.2 {}
C {nfet.sym} 600 200 0 0 {name=N4 model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 620 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}
T {5 fins: balanced against the pmos} 660 190 0 0 0.2 0.2 {}
