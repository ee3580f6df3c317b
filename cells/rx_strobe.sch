v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=ck}
C {opin.sym} -400 120 0 0 {name=p4 lab=ckb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {self-biased amplifier a} -20 -100 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Naptail model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ptail_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias_a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {9 fins: pmos tail, sets the slew at ss} 60 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=Napp model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=bias_a}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=ptail_a}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {9 fins: 1.5x the nmos half for equal strength} 60 190 0 0 0.2 0.2 {}
C {pfet.sym} 600 200 0 0 {name=Napm model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=amp_a}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=ptail_a}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=vdd}
T {9 fins: as its partner} 660 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Nanp model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=bias_a}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=ntail_a}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {6 fins: offset sigma near 1 ps of duty error at 0.3 V swing} 60 390 0 0 0.2 0.2 {}
C {nfet.sym} 600 400 0 0 {name=Nanm model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 370 0 0 {name=l17 lab=amp_a}
C {lab_pin.sym} 580 400 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 620 430 0 0 {name=l19 lab=ntail_a}
C {lab_pin.sym} 620 400 0 0 {name=l20 lab=vss}
T {6 fins: as its partner} 660 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Nantail model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=ntail_a}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=bias_a}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
T {6 fins: matches the nmos pair} 60 590 0 0 0.2 0.2 {}
T {self-biased amplifier b, inputs swapped} 1780 -100 0 0 0.3 0.3 {}
C {pfet.sym} 1800 0 0 0 {name=Nbptail model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=ptail_b}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=bias_b}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {same as amplifier a} 1860 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1800 200 0 0 {name=Nbpp model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 1820 170 0 0 {name=l29 lab=bias_b}
C {lab_pin.sym} 1780 200 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 1820 230 0 0 {name=l31 lab=ptail_b}
C {lab_pin.sym} 1820 200 0 0 {name=l32 lab=vdd}
C {pfet.sym} 2400 200 0 0 {name=Nbpm model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 2420 170 0 0 {name=l33 lab=amp_b}
C {lab_pin.sym} 2380 200 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 2420 230 0 0 {name=l35 lab=ptail_b}
C {lab_pin.sym} 2420 200 0 0 {name=l36 lab=vdd}
C {nfet.sym} 1800 400 0 0 {name=Nbnp model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 370 0 0 {name=l37 lab=bias_b}
C {lab_pin.sym} 1780 400 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1820 430 0 0 {name=l39 lab=ntail_b}
C {lab_pin.sym} 1820 400 0 0 {name=l40 lab=vss}
C {nfet.sym} 2400 400 0 0 {name=Nbnm model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2420 370 0 0 {name=l41 lab=amp_b}
C {lab_pin.sym} 2380 400 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 2420 430 0 0 {name=l43 lab=ntail_b}
C {lab_pin.sym} 2420 400 0 0 {name=l44 lab=vss}
C {nfet.sym} 1800 600 0 0 {name=Nbntail model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 570 0 0 {name=l45 lab=ntail_b}
C {lab_pin.sym} 1780 600 0 0 {name=l46 lab=bias_b}
C {lab_pin.sym} 1820 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l48 lab=vss}
T {output inverters, ck follows amp_a} -20 900 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 0 0 {name=Nai1p model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 20 970 0 0 {name=l49 lab=mid_a}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=amp_a}
C {lab_pin.sym} 20 1030 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l52 lab=vdd}
T {5 fins: ratio to the nmos trims the duty error} 60 990 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Nai1n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 1170 0 0 {name=l53 lab=mid_a}
C {lab_pin.sym} -20 1200 0 0 {name=l54 lab=amp_a}
C {lab_pin.sym} 20 1230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l56 lab=vss}
T {4 fins: light load on amp_a} 60 1190 0 0 0.2 0.2 {}
C {pfet.sym} 600 1000 0 0 {name=Nai2p model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 620 970 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 580 1000 0 0 {name=l58 lab=mid_a}
C {lab_pin.sym} 620 1030 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l60 lab=vdd}
T {5 fins: balanced edges, so the load does not move the duty cycle} 660 990 0 0 0.2 0.2 {}
C {nfet.sym} 600 1200 0 0 {name=Nai2n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 1170 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 580 1200 0 0 {name=l62 lab=mid_a}
C {lab_pin.sym} 620 1230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l64 lab=vss}
T {4 fins: drives the strobe fanout} 660 1190 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1000 0 0 {name=Nbi1p model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 1820 970 0 0 {name=l65 lab=mid_b}
C {lab_pin.sym} 1780 1000 0 0 {name=l66 lab=amp_b}
C {lab_pin.sym} 1820 1030 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=l68 lab=vdd}
T {same as the ck side} 1860 990 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1200 0 0 {name=Nbi1n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 1170 0 0 {name=l69 lab=mid_b}
C {lab_pin.sym} 1780 1200 0 0 {name=l70 lab=amp_b}
C {lab_pin.sym} 1820 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l72 lab=vss}
C {pfet.sym} 2400 1000 0 0 {name=Nbi2p model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 2420 970 0 0 {name=l73 lab=ckb}
C {lab_pin.sym} 2380 1000 0 0 {name=l74 lab=mid_b}
C {lab_pin.sym} 2420 1030 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2420 1000 0 0 {name=l76 lab=vdd}
C {nfet.sym} 2400 1200 0 0 {name=Nbi2n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2420 1170 0 0 {name=l77 lab=ckb}
C {lab_pin.sym} 2380 1200 0 0 {name=l78 lab=mid_b}
C {lab_pin.sym} 2420 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l80 lab=vss}
T {phase alignment} -20 1500 0 0 0.3 0.3 {}
C {pfet.sym} 0 1600 0 0 {name=Nkap model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l81 lab=mid_b}
C {lab_pin.sym} -20 1600 0 0 {name=l82 lab=mid_a}
C {lab_pin.sym} 20 1630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l84 lab=vdd}
T {1 fin: weak, pulls the two phases into step} 60 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=Nkan model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l85 lab=mid_b}
C {lab_pin.sym} -20 1800 0 0 {name=l86 lab=mid_a}
C {lab_pin.sym} 20 1830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l88 lab=vss}
T {1 fin: weak} 60 1790 0 0 0.2 0.2 {}
C {pfet.sym} 600 1600 0 0 {name=Nkbp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 1570 0 0 {name=l89 lab=mid_a}
C {lab_pin.sym} 580 1600 0 0 {name=l90 lab=mid_b}
C {lab_pin.sym} 620 1630 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 620 1600 0 0 {name=l92 lab=vdd}
T {1 fin: weak} 660 1590 0 0 0.2 0.2 {}
C {nfet.sym} 600 1800 0 0 {name=Nkbn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 1770 0 0 {name=l93 lab=mid_a}
C {lab_pin.sym} 580 1800 0 0 {name=l94 lab=mid_b}
C {lab_pin.sym} 620 1830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l96 lab=vss}
T {1 fin: weak} 660 1790 0 0 0.2 0.2 {}
