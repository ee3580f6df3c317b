v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ina}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inb}
C {ipin.sym} -300 80 0 0 {name=p3 lab=fsel}
C {ipin.sym} -300 120 0 0 {name=p4 lab=f0}
C {ipin.sym} -300 160 0 0 {name=p5 lab=f1}
C {ipin.sym} -300 200 0 0 {name=p6 lab=f2}
C {ipin.sym} -300 240 0 0 {name=p7 lab=f3}
C {ipin.sym} -300 280 0 0 {name=p8 lab=f4}
C {ipin.sym} -300 320 0 0 {name=p9 lab=f5}
C {ipin.sym} -300 360 0 0 {name=p10 lab=f6}
C {ipin.sym} -300 400 0 0 {name=p11 lab=f7}
C {ipin.sym} -300 440 0 0 {name=p12 lab=f8}
C {ipin.sym} -300 480 0 0 {name=p13 lab=f9}
C {ipin.sym} -300 520 0 0 {name=p14 lab=f10}
C {ipin.sym} -300 560 0 0 {name=p15 lab=f11}
C {ipin.sym} -300 600 0 0 {name=p16 lab=f12}
C {ipin.sym} -300 640 0 0 {name=p17 lab=f13}
C {ipin.sym} -300 680 0 0 {name=p18 lab=f14}
C {ipin.sym} -300 720 0 0 {name=p19 lab=f15}
C {opin.sym} -300 760 0 0 {name=p20 lab=out}
C {iopin.sym} -300 800 0 0 {name=p21 lab=vdd}
C {iopin.sym} -300 840 0 0 {name=p22 lab=vss}
C {pfet.sym} 200 200 0 0 {name=N1a model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=ina_b}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ina}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {load of a return input} 160 245 0 0 0.2 0.2 {}
C {nfet.sym} 620 200 0 0 {name=N1b model=nmos_rvt nfin=2}
C {lab_pin.sym} 640 170 0 0 {name=l5 lab=ina_b}
C {lab_pin.sym} 600 200 0 0 {name=l6 lab=ina}
C {lab_pin.sym} 640 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 200 0 0 {name=l8 lab=vss}
T {load of a return input} 580 245 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=N2a model=pmos_rvt nfin=2}
C {lab_pin.sym} 1060 170 0 0 {name=l9 lab=inb_b}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 1060 230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l12 lab=vdd}
T {load of a return input} 1000 245 0 0 0.2 0.2 {}
C {nfet.sym} 1460 200 0 0 {name=N2b model=nmos_rvt nfin=2}
C {lab_pin.sym} 1480 170 0 0 {name=l13 lab=inb_b}
C {lab_pin.sym} 1440 200 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1480 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l16 lab=vss}
T {load of a return input} 1420 245 0 0 0.2 0.2 {}
C {pfet.sym} 1880 200 0 0 {name=N3a model=pmos_rvt nfin=2}
C {lab_pin.sym} 1900 170 0 0 {name=l17 lab=pa}
C {lab_pin.sym} 1860 200 0 0 {name=l18 lab=ina_b}
C {lab_pin.sym} 1900 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l20 lab=vdd}
T {slow edge on 48 fins} 1840 245 0 0 0.2 0.2 {}
C {nfet.sym} 2300 200 0 0 {name=N3b model=nmos_rvt nfin=2}
C {lab_pin.sym} 2320 170 0 0 {name=l21 lab=pa}
C {lab_pin.sym} 2280 200 0 0 {name=l22 lab=ina_b}
C {lab_pin.sym} 2320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l24 lab=vss}
T {slow edge on 48 fins} 2260 245 0 0 0.2 0.2 {}
C {pfet.sym} 2720 200 0 0 {name=N4a model=pmos_rvt nfin=2}
C {lab_pin.sym} 2740 170 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 2700 200 0 0 {name=l26 lab=inb_b}
C {lab_pin.sym} 2740 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2740 200 0 0 {name=l28 lab=vdd}
T {slow edge on 48 fins} 2680 245 0 0 0.2 0.2 {}
C {nfet.sym} 3140 200 0 0 {name=N4b model=nmos_rvt nfin=2}
C {lab_pin.sym} 3160 170 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 3120 200 0 0 {name=l30 lab=inb_b}
C {lab_pin.sym} 3160 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3160 200 0 0 {name=l32 lab=vss}
T {slow edge on 48 fins} 3100 245 0 0 0.2 0.2 {}
C {pfet.sym} 200 460 0 0 {name=N5a model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 430 0 0 {name=l33 lab=middle}
C {lab_pin.sym} 180 460 0 0 {name=l34 lab=ina_b}
C {lab_pin.sym} 220 490 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 460 0 0 {name=l36 lab=vdd}
T {half of the middle phase} 160 505 0 0 0.2 0.2 {}
C {nfet.sym} 620 460 0 0 {name=N5b model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 430 0 0 {name=l37 lab=middle}
C {lab_pin.sym} 600 460 0 0 {name=l38 lab=ina_b}
C {lab_pin.sym} 640 490 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 640 460 0 0 {name=l40 lab=vss}
T {half of the middle phase} 580 505 0 0 0.2 0.2 {}
C {pfet.sym} 1040 460 0 0 {name=N6a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 430 0 0 {name=l41 lab=middle}
C {lab_pin.sym} 1020 460 0 0 {name=l42 lab=inb_b}
C {lab_pin.sym} 1060 490 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 460 0 0 {name=l44 lab=vdd}
T {half of the middle phase} 1000 505 0 0 0.2 0.2 {}
C {nfet.sym} 1460 460 0 0 {name=N6b model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 430 0 0 {name=l45 lab=middle}
C {lab_pin.sym} 1440 460 0 0 {name=l46 lab=inb_b}
C {lab_pin.sym} 1480 490 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1480 460 0 0 {name=l48 lab=vss}
T {half of the middle phase} 1420 505 0 0 0.2 0.2 {}
C {pfet.sym} 1880 460 0 0 {name=N7a model=pmos_rvt nfin=4}
C {lab_pin.sym} 1900 430 0 0 {name=l49 lab=fselb}
C {lab_pin.sym} 1860 460 0 0 {name=l50 lab=fsel}
C {lab_pin.sym} 1900 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1900 460 0 0 {name=l52 lab=vdd}
T {drives 48 fins} 1840 505 0 0 0.2 0.2 {}
C {nfet.sym} 2300 460 0 0 {name=N7b model=nmos_rvt nfin=4}
C {lab_pin.sym} 2320 430 0 0 {name=l53 lab=fselb}
C {lab_pin.sym} 2280 460 0 0 {name=l54 lab=fsel}
C {lab_pin.sym} 2320 490 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2320 460 0 0 {name=l56 lab=vss}
T {drives 48 fins} 2260 505 0 0 0.2 0.2 {}
C {pfet.sym} 2720 460 0 0 {name=N8a model=pmos_rvt nfin=4}
C {lab_pin.sym} 2740 430 0 0 {name=l57 lab=fselp}
C {lab_pin.sym} 2700 460 0 0 {name=l58 lab=fselb}
C {lab_pin.sym} 2740 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2740 460 0 0 {name=l60 lab=vdd}
T {drives 48 fins} 2680 505 0 0 0.2 0.2 {}
C {nfet.sym} 3140 460 0 0 {name=N8b model=nmos_rvt nfin=4}
C {lab_pin.sym} 3160 430 0 0 {name=l61 lab=fselp}
C {lab_pin.sym} 3120 460 0 0 {name=l62 lab=fselb}
C {lab_pin.sym} 3160 490 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3160 460 0 0 {name=l64 lab=vss}
T {drives 48 fins} 3100 505 0 0 0.2 0.2 {}
C {pfet.sym} 200 720 0 0 {name=N9a model=pmos_rvt nfin=24}
C {lab_pin.sym} 220 690 0 0 {name=l65 lab=xpa}
C {lab_pin.sym} 180 720 0 0 {name=l66 lab=pa}
C {lab_pin.sym} 220 750 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l68 lab=vdd}
T {outer input, chain A} 160 765 0 0 0.2 0.2 {}
C {pfet.sym} 620 720 0 0 {name=N9b model=pmos_rvt nfin=24}
C {lab_pin.sym} 640 690 0 0 {name=l69 lab=x_u}
C {lab_pin.sym} 600 720 0 0 {name=l70 lab=fselp}
C {lab_pin.sym} 640 750 0 0 {name=l71 lab=xpa}
C {lab_pin.sym} 640 720 0 0 {name=l72 lab=vdd}
T {selects chain A} 580 765 0 0 0.2 0.2 {}
C {pfet.sym} 1040 720 0 0 {name=N9c model=pmos_rvt nfin=24}
C {lab_pin.sym} 1060 690 0 0 {name=l73 lab=xpb}
C {lab_pin.sym} 1020 720 0 0 {name=l74 lab=pb}
C {lab_pin.sym} 1060 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l76 lab=vdd}
T {outer input, chain B} 1000 765 0 0 0.2 0.2 {}
C {pfet.sym} 1460 720 0 0 {name=N9d model=pmos_rvt nfin=24}
C {lab_pin.sym} 1480 690 0 0 {name=l77 lab=x_u}
C {lab_pin.sym} 1440 720 0 0 {name=l78 lab=fselb}
C {lab_pin.sym} 1480 750 0 0 {name=l79 lab=xpb}
C {lab_pin.sym} 1480 720 0 0 {name=l80 lab=vdd}
T {selects chain B} 1420 765 0 0 0.2 0.2 {}
C {nfet.sym} 1880 720 0 0 {name=N10a model=nmos_rvt nfin=24}
C {lab_pin.sym} 1900 690 0 0 {name=l81 lab=xna}
C {lab_pin.sym} 1860 720 0 0 {name=l82 lab=pa}
C {lab_pin.sym} 1900 750 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1900 720 0 0 {name=l84 lab=vss}
T {outer input, chain A} 1840 765 0 0 0.2 0.2 {}
C {nfet.sym} 2300 720 0 0 {name=N10b model=nmos_rvt nfin=24}
C {lab_pin.sym} 2320 690 0 0 {name=l85 lab=x_d}
C {lab_pin.sym} 2280 720 0 0 {name=l86 lab=fselb}
C {lab_pin.sym} 2320 750 0 0 {name=l87 lab=xna}
C {lab_pin.sym} 2320 720 0 0 {name=l88 lab=vss}
T {selects chain A} 2260 765 0 0 0.2 0.2 {}
C {nfet.sym} 2720 720 0 0 {name=N10c model=nmos_rvt nfin=24}
C {lab_pin.sym} 2740 690 0 0 {name=l89 lab=xnb}
C {lab_pin.sym} 2700 720 0 0 {name=l90 lab=pb}
C {lab_pin.sym} 2740 750 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2740 720 0 0 {name=l92 lab=vss}
T {outer input, chain B} 2680 765 0 0 0.2 0.2 {}
C {nfet.sym} 3140 720 0 0 {name=N10d model=nmos_rvt nfin=24}
C {lab_pin.sym} 3160 690 0 0 {name=l93 lab=x_d}
C {lab_pin.sym} 3120 720 0 0 {name=l94 lab=fselp}
C {lab_pin.sym} 3160 750 0 0 {name=l95 lab=xnb}
C {lab_pin.sym} 3160 720 0 0 {name=l96 lab=vss}
T {selects chain B} 3100 765 0 0 0.2 0.2 {}
C {pfet.sym} 200 980 0 0 {name=N11a model=pmos_rvt nfin=24}
C {lab_pin.sym} 220 950 0 0 {name=l97 lab=mpm}
C {lab_pin.sym} 180 980 0 0 {name=l98 lab=middle}
C {lab_pin.sym} 220 1010 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 980 0 0 {name=l100 lab=vdd}
T {middle phase} 160 1025 0 0 0.2 0.2 {}
C {pfet.sym} 620 980 0 0 {name=N11b model=pmos_rvt nfin=24}
C {lab_pin.sym} 640 950 0 0 {name=l101 lab=m_u}
C {lab_pin.sym} 600 980 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 640 1010 0 0 {name=l103 lab=mpm}
C {lab_pin.sym} 640 980 0 0 {name=l104 lab=vdd}
T {always on, as the select device} 580 1025 0 0 0.2 0.2 {}
C {nfet.sym} 1040 980 0 0 {name=N12a model=nmos_rvt nfin=24}
C {lab_pin.sym} 1060 950 0 0 {name=l105 lab=mnm}
C {lab_pin.sym} 1020 980 0 0 {name=l106 lab=middle}
C {lab_pin.sym} 1060 1010 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1060 980 0 0 {name=l108 lab=vss}
T {middle phase} 1000 1025 0 0 0.2 0.2 {}
C {nfet.sym} 1460 980 0 0 {name=N12b model=nmos_rvt nfin=24}
C {lab_pin.sym} 1480 950 0 0 {name=l109 lab=m_d}
C {lab_pin.sym} 1440 980 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1480 1010 0 0 {name=l111 lab=mnm}
C {lab_pin.sym} 1480 980 0 0 {name=l112 lab=vss}
T {always on, as the select device} 1420 1025 0 0 0.2 0.2 {}
C {pfet.sym} 1880 980 0 0 {name=N13a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 950 0 0 {name=l113 lab=fb0}
C {lab_pin.sym} 1860 980 0 0 {name=l114 lab=f0}
C {lab_pin.sym} 1900 1010 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1900 980 0 0 {name=l116 lab=vdd}
T {1 fin, static select} 1840 1025 0 0 0.2 0.2 {}
C {nfet.sym} 2300 980 0 0 {name=N13b model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 950 0 0 {name=l117 lab=fb0}
C {lab_pin.sym} 2280 980 0 0 {name=l118 lab=f0}
C {lab_pin.sym} 2320 1010 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2320 980 0 0 {name=l120 lab=vss}
T {1 fin, static select} 2260 1025 0 0 0.2 0.2 {}
C {pfet.sym} 2720 980 0 0 {name=N13c model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 950 0 0 {name=l121 lab=mix}
C {lab_pin.sym} 2700 980 0 0 {name=l122 lab=f0}
C {lab_pin.sym} 2740 1010 0 0 {name=l123 lab=x_u}
C {lab_pin.sym} 2740 980 0 0 {name=l124 lab=vdd}
T {leg 0 on the outer input} 2680 1025 0 0 0.2 0.2 {}
C {nfet.sym} 3140 980 0 0 {name=N13d model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 950 0 0 {name=l125 lab=mix}
C {lab_pin.sym} 3120 980 0 0 {name=l126 lab=fb0}
C {lab_pin.sym} 3160 1010 0 0 {name=l127 lab=x_d}
C {lab_pin.sym} 3160 980 0 0 {name=l128 lab=vss}
T {leg 0 on the outer input} 3100 1025 0 0 0.2 0.2 {}
C {pfet.sym} 200 1240 0 0 {name=N13e model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 1210 0 0 {name=l129 lab=mix}
C {lab_pin.sym} 180 1240 0 0 {name=l130 lab=fb0}
C {lab_pin.sym} 220 1270 0 0 {name=l131 lab=m_u}
C {lab_pin.sym} 220 1240 0 0 {name=l132 lab=vdd}
T {leg 0 on the middle phase} 160 1285 0 0 0.2 0.2 {}
C {nfet.sym} 620 1240 0 0 {name=N13f model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 1210 0 0 {name=l133 lab=mix}
C {lab_pin.sym} 600 1240 0 0 {name=l134 lab=f0}
C {lab_pin.sym} 640 1270 0 0 {name=l135 lab=m_d}
C {lab_pin.sym} 640 1240 0 0 {name=l136 lab=vss}
T {leg 0 on the middle phase} 580 1285 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1240 0 0 {name=N14a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 1210 0 0 {name=l137 lab=fb1}
C {lab_pin.sym} 1020 1240 0 0 {name=l138 lab=f1}
C {lab_pin.sym} 1060 1270 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1060 1240 0 0 {name=l140 lab=vdd}
T {1 fin, static select} 1000 1285 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1240 0 0 {name=N14b model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 1210 0 0 {name=l141 lab=fb1}
C {lab_pin.sym} 1440 1240 0 0 {name=l142 lab=f1}
C {lab_pin.sym} 1480 1270 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1480 1240 0 0 {name=l144 lab=vss}
T {1 fin, static select} 1420 1285 0 0 0.2 0.2 {}
C {pfet.sym} 1880 1240 0 0 {name=N14c model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 1210 0 0 {name=l145 lab=mix}
C {lab_pin.sym} 1860 1240 0 0 {name=l146 lab=f1}
C {lab_pin.sym} 1900 1270 0 0 {name=l147 lab=x_u}
C {lab_pin.sym} 1900 1240 0 0 {name=l148 lab=vdd}
T {leg 1 on the outer input} 1840 1285 0 0 0.2 0.2 {}
C {nfet.sym} 2300 1240 0 0 {name=N14d model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 1210 0 0 {name=l149 lab=mix}
C {lab_pin.sym} 2280 1240 0 0 {name=l150 lab=fb1}
C {lab_pin.sym} 2320 1270 0 0 {name=l151 lab=x_d}
C {lab_pin.sym} 2320 1240 0 0 {name=l152 lab=vss}
T {leg 1 on the outer input} 2260 1285 0 0 0.2 0.2 {}
C {pfet.sym} 2720 1240 0 0 {name=N14e model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 1210 0 0 {name=l153 lab=mix}
C {lab_pin.sym} 2700 1240 0 0 {name=l154 lab=fb1}
C {lab_pin.sym} 2740 1270 0 0 {name=l155 lab=m_u}
C {lab_pin.sym} 2740 1240 0 0 {name=l156 lab=vdd}
T {leg 1 on the middle phase} 2680 1285 0 0 0.2 0.2 {}
C {nfet.sym} 3140 1240 0 0 {name=N14f model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 1210 0 0 {name=l157 lab=mix}
C {lab_pin.sym} 3120 1240 0 0 {name=l158 lab=f1}
C {lab_pin.sym} 3160 1270 0 0 {name=l159 lab=m_d}
C {lab_pin.sym} 3160 1240 0 0 {name=l160 lab=vss}
T {leg 1 on the middle phase} 3100 1285 0 0 0.2 0.2 {}
C {pfet.sym} 200 1500 0 0 {name=N15a model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 1470 0 0 {name=l161 lab=fb2}
C {lab_pin.sym} 180 1500 0 0 {name=l162 lab=f2}
C {lab_pin.sym} 220 1530 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l164 lab=vdd}
T {1 fin, static select} 160 1545 0 0 0.2 0.2 {}
C {nfet.sym} 620 1500 0 0 {name=N15b model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 1470 0 0 {name=l165 lab=fb2}
C {lab_pin.sym} 600 1500 0 0 {name=l166 lab=f2}
C {lab_pin.sym} 640 1530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 640 1500 0 0 {name=l168 lab=vss}
T {1 fin, static select} 580 1545 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1500 0 0 {name=N15c model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 1470 0 0 {name=l169 lab=mix}
C {lab_pin.sym} 1020 1500 0 0 {name=l170 lab=f2}
C {lab_pin.sym} 1060 1530 0 0 {name=l171 lab=x_u}
C {lab_pin.sym} 1060 1500 0 0 {name=l172 lab=vdd}
T {leg 2 on the outer input} 1000 1545 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1500 0 0 {name=N15d model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 1470 0 0 {name=l173 lab=mix}
C {lab_pin.sym} 1440 1500 0 0 {name=l174 lab=fb2}
C {lab_pin.sym} 1480 1530 0 0 {name=l175 lab=x_d}
C {lab_pin.sym} 1480 1500 0 0 {name=l176 lab=vss}
T {leg 2 on the outer input} 1420 1545 0 0 0.2 0.2 {}
C {pfet.sym} 1880 1500 0 0 {name=N15e model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 1470 0 0 {name=l177 lab=mix}
C {lab_pin.sym} 1860 1500 0 0 {name=l178 lab=fb2}
C {lab_pin.sym} 1900 1530 0 0 {name=l179 lab=m_u}
C {lab_pin.sym} 1900 1500 0 0 {name=l180 lab=vdd}
T {leg 2 on the middle phase} 1840 1545 0 0 0.2 0.2 {}
C {nfet.sym} 2300 1500 0 0 {name=N15f model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 1470 0 0 {name=l181 lab=mix}
C {lab_pin.sym} 2280 1500 0 0 {name=l182 lab=f2}
C {lab_pin.sym} 2320 1530 0 0 {name=l183 lab=m_d}
C {lab_pin.sym} 2320 1500 0 0 {name=l184 lab=vss}
T {leg 2 on the middle phase} 2260 1545 0 0 0.2 0.2 {}
C {pfet.sym} 2720 1500 0 0 {name=N16a model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 1470 0 0 {name=l185 lab=fb3}
C {lab_pin.sym} 2700 1500 0 0 {name=l186 lab=f3}
C {lab_pin.sym} 2740 1530 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2740 1500 0 0 {name=l188 lab=vdd}
T {1 fin, static select} 2680 1545 0 0 0.2 0.2 {}
C {nfet.sym} 3140 1500 0 0 {name=N16b model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 1470 0 0 {name=l189 lab=fb3}
C {lab_pin.sym} 3120 1500 0 0 {name=l190 lab=f3}
C {lab_pin.sym} 3160 1530 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 3160 1500 0 0 {name=l192 lab=vss}
T {1 fin, static select} 3100 1545 0 0 0.2 0.2 {}
C {pfet.sym} 200 1760 0 0 {name=N16c model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 1730 0 0 {name=l193 lab=mix}
C {lab_pin.sym} 180 1760 0 0 {name=l194 lab=f3}
C {lab_pin.sym} 220 1790 0 0 {name=l195 lab=x_u}
C {lab_pin.sym} 220 1760 0 0 {name=l196 lab=vdd}
T {leg 3 on the outer input} 160 1805 0 0 0.2 0.2 {}
C {nfet.sym} 620 1760 0 0 {name=N16d model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 1730 0 0 {name=l197 lab=mix}
C {lab_pin.sym} 600 1760 0 0 {name=l198 lab=fb3}
C {lab_pin.sym} 640 1790 0 0 {name=l199 lab=x_d}
C {lab_pin.sym} 640 1760 0 0 {name=l200 lab=vss}
T {leg 3 on the outer input} 580 1805 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1760 0 0 {name=N16e model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 1730 0 0 {name=l201 lab=mix}
C {lab_pin.sym} 1020 1760 0 0 {name=l202 lab=fb3}
C {lab_pin.sym} 1060 1790 0 0 {name=l203 lab=m_u}
C {lab_pin.sym} 1060 1760 0 0 {name=l204 lab=vdd}
T {leg 3 on the middle phase} 1000 1805 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1760 0 0 {name=N16f model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 1730 0 0 {name=l205 lab=mix}
C {lab_pin.sym} 1440 1760 0 0 {name=l206 lab=f3}
C {lab_pin.sym} 1480 1790 0 0 {name=l207 lab=m_d}
C {lab_pin.sym} 1480 1760 0 0 {name=l208 lab=vss}
T {leg 3 on the middle phase} 1420 1805 0 0 0.2 0.2 {}
C {pfet.sym} 1880 1760 0 0 {name=N17a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 1730 0 0 {name=l209 lab=fb4}
C {lab_pin.sym} 1860 1760 0 0 {name=l210 lab=f4}
C {lab_pin.sym} 1900 1790 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1900 1760 0 0 {name=l212 lab=vdd}
T {1 fin, static select} 1840 1805 0 0 0.2 0.2 {}
C {nfet.sym} 2300 1760 0 0 {name=N17b model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 1730 0 0 {name=l213 lab=fb4}
C {lab_pin.sym} 2280 1760 0 0 {name=l214 lab=f4}
C {lab_pin.sym} 2320 1790 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2320 1760 0 0 {name=l216 lab=vss}
T {1 fin, static select} 2260 1805 0 0 0.2 0.2 {}
C {pfet.sym} 2720 1760 0 0 {name=N17c model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 1730 0 0 {name=l217 lab=mix}
C {lab_pin.sym} 2700 1760 0 0 {name=l218 lab=f4}
C {lab_pin.sym} 2740 1790 0 0 {name=l219 lab=x_u}
C {lab_pin.sym} 2740 1760 0 0 {name=l220 lab=vdd}
T {leg 4 on the outer input} 2680 1805 0 0 0.2 0.2 {}
C {nfet.sym} 3140 1760 0 0 {name=N17d model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 1730 0 0 {name=l221 lab=mix}
C {lab_pin.sym} 3120 1760 0 0 {name=l222 lab=fb4}
C {lab_pin.sym} 3160 1790 0 0 {name=l223 lab=x_d}
C {lab_pin.sym} 3160 1760 0 0 {name=l224 lab=vss}
T {leg 4 on the outer input} 3100 1805 0 0 0.2 0.2 {}
C {pfet.sym} 200 2020 0 0 {name=N17e model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 1990 0 0 {name=l225 lab=mix}
C {lab_pin.sym} 180 2020 0 0 {name=l226 lab=fb4}
C {lab_pin.sym} 220 2050 0 0 {name=l227 lab=m_u}
C {lab_pin.sym} 220 2020 0 0 {name=l228 lab=vdd}
T {leg 4 on the middle phase} 160 2065 0 0 0.2 0.2 {}
C {nfet.sym} 620 2020 0 0 {name=N17f model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 1990 0 0 {name=l229 lab=mix}
C {lab_pin.sym} 600 2020 0 0 {name=l230 lab=f4}
C {lab_pin.sym} 640 2050 0 0 {name=l231 lab=m_d}
C {lab_pin.sym} 640 2020 0 0 {name=l232 lab=vss}
T {leg 4 on the middle phase} 580 2065 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2020 0 0 {name=N18a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 1990 0 0 {name=l233 lab=fb5}
C {lab_pin.sym} 1020 2020 0 0 {name=l234 lab=f5}
C {lab_pin.sym} 1060 2050 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1060 2020 0 0 {name=l236 lab=vdd}
T {1 fin, static select} 1000 2065 0 0 0.2 0.2 {}
C {nfet.sym} 1460 2020 0 0 {name=N18b model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 1990 0 0 {name=l237 lab=fb5}
C {lab_pin.sym} 1440 2020 0 0 {name=l238 lab=f5}
C {lab_pin.sym} 1480 2050 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1480 2020 0 0 {name=l240 lab=vss}
T {1 fin, static select} 1420 2065 0 0 0.2 0.2 {}
C {pfet.sym} 1880 2020 0 0 {name=N18c model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 1990 0 0 {name=l241 lab=mix}
C {lab_pin.sym} 1860 2020 0 0 {name=l242 lab=f5}
C {lab_pin.sym} 1900 2050 0 0 {name=l243 lab=x_u}
C {lab_pin.sym} 1900 2020 0 0 {name=l244 lab=vdd}
T {leg 5 on the outer input} 1840 2065 0 0 0.2 0.2 {}
C {nfet.sym} 2300 2020 0 0 {name=N18d model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 1990 0 0 {name=l245 lab=mix}
C {lab_pin.sym} 2280 2020 0 0 {name=l246 lab=fb5}
C {lab_pin.sym} 2320 2050 0 0 {name=l247 lab=x_d}
C {lab_pin.sym} 2320 2020 0 0 {name=l248 lab=vss}
T {leg 5 on the outer input} 2260 2065 0 0 0.2 0.2 {}
C {pfet.sym} 2720 2020 0 0 {name=N18e model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 1990 0 0 {name=l249 lab=mix}
C {lab_pin.sym} 2700 2020 0 0 {name=l250 lab=fb5}
C {lab_pin.sym} 2740 2050 0 0 {name=l251 lab=m_u}
C {lab_pin.sym} 2740 2020 0 0 {name=l252 lab=vdd}
T {leg 5 on the middle phase} 2680 2065 0 0 0.2 0.2 {}
C {nfet.sym} 3140 2020 0 0 {name=N18f model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 1990 0 0 {name=l253 lab=mix}
C {lab_pin.sym} 3120 2020 0 0 {name=l254 lab=f5}
C {lab_pin.sym} 3160 2050 0 0 {name=l255 lab=m_d}
C {lab_pin.sym} 3160 2020 0 0 {name=l256 lab=vss}
T {leg 5 on the middle phase} 3100 2065 0 0 0.2 0.2 {}
C {pfet.sym} 200 2280 0 0 {name=N19a model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 2250 0 0 {name=l257 lab=fb6}
C {lab_pin.sym} 180 2280 0 0 {name=l258 lab=f6}
C {lab_pin.sym} 220 2310 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 220 2280 0 0 {name=l260 lab=vdd}
T {1 fin, static select} 160 2325 0 0 0.2 0.2 {}
C {nfet.sym} 620 2280 0 0 {name=N19b model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 2250 0 0 {name=l261 lab=fb6}
C {lab_pin.sym} 600 2280 0 0 {name=l262 lab=f6}
C {lab_pin.sym} 640 2310 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 640 2280 0 0 {name=l264 lab=vss}
T {1 fin, static select} 580 2325 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2280 0 0 {name=N19c model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 2250 0 0 {name=l265 lab=mix}
C {lab_pin.sym} 1020 2280 0 0 {name=l266 lab=f6}
C {lab_pin.sym} 1060 2310 0 0 {name=l267 lab=x_u}
C {lab_pin.sym} 1060 2280 0 0 {name=l268 lab=vdd}
T {leg 6 on the outer input} 1000 2325 0 0 0.2 0.2 {}
C {nfet.sym} 1460 2280 0 0 {name=N19d model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 2250 0 0 {name=l269 lab=mix}
C {lab_pin.sym} 1440 2280 0 0 {name=l270 lab=fb6}
C {lab_pin.sym} 1480 2310 0 0 {name=l271 lab=x_d}
C {lab_pin.sym} 1480 2280 0 0 {name=l272 lab=vss}
T {leg 6 on the outer input} 1420 2325 0 0 0.2 0.2 {}
C {pfet.sym} 1880 2280 0 0 {name=N19e model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 2250 0 0 {name=l273 lab=mix}
C {lab_pin.sym} 1860 2280 0 0 {name=l274 lab=fb6}
C {lab_pin.sym} 1900 2310 0 0 {name=l275 lab=m_u}
C {lab_pin.sym} 1900 2280 0 0 {name=l276 lab=vdd}
T {leg 6 on the middle phase} 1840 2325 0 0 0.2 0.2 {}
C {nfet.sym} 2300 2280 0 0 {name=N19f model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 2250 0 0 {name=l277 lab=mix}
C {lab_pin.sym} 2280 2280 0 0 {name=l278 lab=f6}
C {lab_pin.sym} 2320 2310 0 0 {name=l279 lab=m_d}
C {lab_pin.sym} 2320 2280 0 0 {name=l280 lab=vss}
T {leg 6 on the middle phase} 2260 2325 0 0 0.2 0.2 {}
C {pfet.sym} 2720 2280 0 0 {name=N20a model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 2250 0 0 {name=l281 lab=fb7}
C {lab_pin.sym} 2700 2280 0 0 {name=l282 lab=f7}
C {lab_pin.sym} 2740 2310 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 2740 2280 0 0 {name=l284 lab=vdd}
T {1 fin, static select} 2680 2325 0 0 0.2 0.2 {}
C {nfet.sym} 3140 2280 0 0 {name=N20b model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 2250 0 0 {name=l285 lab=fb7}
C {lab_pin.sym} 3120 2280 0 0 {name=l286 lab=f7}
C {lab_pin.sym} 3160 2310 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 3160 2280 0 0 {name=l288 lab=vss}
T {1 fin, static select} 3100 2325 0 0 0.2 0.2 {}
C {pfet.sym} 200 2540 0 0 {name=N20c model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 2510 0 0 {name=l289 lab=mix}
C {lab_pin.sym} 180 2540 0 0 {name=l290 lab=f7}
C {lab_pin.sym} 220 2570 0 0 {name=l291 lab=x_u}
C {lab_pin.sym} 220 2540 0 0 {name=l292 lab=vdd}
T {leg 7 on the outer input} 160 2585 0 0 0.2 0.2 {}
C {nfet.sym} 620 2540 0 0 {name=N20d model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 2510 0 0 {name=l293 lab=mix}
C {lab_pin.sym} 600 2540 0 0 {name=l294 lab=fb7}
C {lab_pin.sym} 640 2570 0 0 {name=l295 lab=x_d}
C {lab_pin.sym} 640 2540 0 0 {name=l296 lab=vss}
T {leg 7 on the outer input} 580 2585 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2540 0 0 {name=N20e model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 2510 0 0 {name=l297 lab=mix}
C {lab_pin.sym} 1020 2540 0 0 {name=l298 lab=fb7}
C {lab_pin.sym} 1060 2570 0 0 {name=l299 lab=m_u}
C {lab_pin.sym} 1060 2540 0 0 {name=l300 lab=vdd}
T {leg 7 on the middle phase} 1000 2585 0 0 0.2 0.2 {}
C {nfet.sym} 1460 2540 0 0 {name=N20f model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 2510 0 0 {name=l301 lab=mix}
C {lab_pin.sym} 1440 2540 0 0 {name=l302 lab=f7}
C {lab_pin.sym} 1480 2570 0 0 {name=l303 lab=m_d}
C {lab_pin.sym} 1480 2540 0 0 {name=l304 lab=vss}
T {leg 7 on the middle phase} 1420 2585 0 0 0.2 0.2 {}
C {pfet.sym} 1880 2540 0 0 {name=N21a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 2510 0 0 {name=l305 lab=fb8}
C {lab_pin.sym} 1860 2540 0 0 {name=l306 lab=f8}
C {lab_pin.sym} 1900 2570 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1900 2540 0 0 {name=l308 lab=vdd}
T {1 fin, static select} 1840 2585 0 0 0.2 0.2 {}
C {nfet.sym} 2300 2540 0 0 {name=N21b model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 2510 0 0 {name=l309 lab=fb8}
C {lab_pin.sym} 2280 2540 0 0 {name=l310 lab=f8}
C {lab_pin.sym} 2320 2570 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2320 2540 0 0 {name=l312 lab=vss}
T {1 fin, static select} 2260 2585 0 0 0.2 0.2 {}
C {pfet.sym} 2720 2540 0 0 {name=N21c model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 2510 0 0 {name=l313 lab=mix}
C {lab_pin.sym} 2700 2540 0 0 {name=l314 lab=f8}
C {lab_pin.sym} 2740 2570 0 0 {name=l315 lab=x_u}
C {lab_pin.sym} 2740 2540 0 0 {name=l316 lab=vdd}
T {leg 8 on the outer input} 2680 2585 0 0 0.2 0.2 {}
C {nfet.sym} 3140 2540 0 0 {name=N21d model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 2510 0 0 {name=l317 lab=mix}
C {lab_pin.sym} 3120 2540 0 0 {name=l318 lab=fb8}
C {lab_pin.sym} 3160 2570 0 0 {name=l319 lab=x_d}
C {lab_pin.sym} 3160 2540 0 0 {name=l320 lab=vss}
T {leg 8 on the outer input} 3100 2585 0 0 0.2 0.2 {}
C {pfet.sym} 200 2800 0 0 {name=N21e model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 2770 0 0 {name=l321 lab=mix}
C {lab_pin.sym} 180 2800 0 0 {name=l322 lab=fb8}
C {lab_pin.sym} 220 2830 0 0 {name=l323 lab=m_u}
C {lab_pin.sym} 220 2800 0 0 {name=l324 lab=vdd}
T {leg 8 on the middle phase} 160 2845 0 0 0.2 0.2 {}
C {nfet.sym} 620 2800 0 0 {name=N21f model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 2770 0 0 {name=l325 lab=mix}
C {lab_pin.sym} 600 2800 0 0 {name=l326 lab=f8}
C {lab_pin.sym} 640 2830 0 0 {name=l327 lab=m_d}
C {lab_pin.sym} 640 2800 0 0 {name=l328 lab=vss}
T {leg 8 on the middle phase} 580 2845 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2800 0 0 {name=N22a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 2770 0 0 {name=l329 lab=fb9}
C {lab_pin.sym} 1020 2800 0 0 {name=l330 lab=f9}
C {lab_pin.sym} 1060 2830 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 1060 2800 0 0 {name=l332 lab=vdd}
T {1 fin, static select} 1000 2845 0 0 0.2 0.2 {}
C {nfet.sym} 1460 2800 0 0 {name=N22b model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 2770 0 0 {name=l333 lab=fb9}
C {lab_pin.sym} 1440 2800 0 0 {name=l334 lab=f9}
C {lab_pin.sym} 1480 2830 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1480 2800 0 0 {name=l336 lab=vss}
T {1 fin, static select} 1420 2845 0 0 0.2 0.2 {}
C {pfet.sym} 1880 2800 0 0 {name=N22c model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 2770 0 0 {name=l337 lab=mix}
C {lab_pin.sym} 1860 2800 0 0 {name=l338 lab=f9}
C {lab_pin.sym} 1900 2830 0 0 {name=l339 lab=x_u}
C {lab_pin.sym} 1900 2800 0 0 {name=l340 lab=vdd}
T {leg 9 on the outer input} 1840 2845 0 0 0.2 0.2 {}
C {nfet.sym} 2300 2800 0 0 {name=N22d model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 2770 0 0 {name=l341 lab=mix}
C {lab_pin.sym} 2280 2800 0 0 {name=l342 lab=fb9}
C {lab_pin.sym} 2320 2830 0 0 {name=l343 lab=x_d}
C {lab_pin.sym} 2320 2800 0 0 {name=l344 lab=vss}
T {leg 9 on the outer input} 2260 2845 0 0 0.2 0.2 {}
C {pfet.sym} 2720 2800 0 0 {name=N22e model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 2770 0 0 {name=l345 lab=mix}
C {lab_pin.sym} 2700 2800 0 0 {name=l346 lab=fb9}
C {lab_pin.sym} 2740 2830 0 0 {name=l347 lab=m_u}
C {lab_pin.sym} 2740 2800 0 0 {name=l348 lab=vdd}
T {leg 9 on the middle phase} 2680 2845 0 0 0.2 0.2 {}
C {nfet.sym} 3140 2800 0 0 {name=N22f model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 2770 0 0 {name=l349 lab=mix}
C {lab_pin.sym} 3120 2800 0 0 {name=l350 lab=f9}
C {lab_pin.sym} 3160 2830 0 0 {name=l351 lab=m_d}
C {lab_pin.sym} 3160 2800 0 0 {name=l352 lab=vss}
T {leg 9 on the middle phase} 3100 2845 0 0 0.2 0.2 {}
C {pfet.sym} 200 3060 0 0 {name=N23a model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 3030 0 0 {name=l353 lab=fb10}
C {lab_pin.sym} 180 3060 0 0 {name=l354 lab=f10}
C {lab_pin.sym} 220 3090 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 220 3060 0 0 {name=l356 lab=vdd}
T {1 fin, static select} 160 3105 0 0 0.2 0.2 {}
C {nfet.sym} 620 3060 0 0 {name=N23b model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 3030 0 0 {name=l357 lab=fb10}
C {lab_pin.sym} 600 3060 0 0 {name=l358 lab=f10}
C {lab_pin.sym} 640 3090 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 640 3060 0 0 {name=l360 lab=vss}
T {1 fin, static select} 580 3105 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3060 0 0 {name=N23c model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 3030 0 0 {name=l361 lab=mix}
C {lab_pin.sym} 1020 3060 0 0 {name=l362 lab=f10}
C {lab_pin.sym} 1060 3090 0 0 {name=l363 lab=x_u}
C {lab_pin.sym} 1060 3060 0 0 {name=l364 lab=vdd}
T {leg 10 on the outer input} 1000 3105 0 0 0.2 0.2 {}
C {nfet.sym} 1460 3060 0 0 {name=N23d model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 3030 0 0 {name=l365 lab=mix}
C {lab_pin.sym} 1440 3060 0 0 {name=l366 lab=fb10}
C {lab_pin.sym} 1480 3090 0 0 {name=l367 lab=x_d}
C {lab_pin.sym} 1480 3060 0 0 {name=l368 lab=vss}
T {leg 10 on the outer input} 1420 3105 0 0 0.2 0.2 {}
C {pfet.sym} 1880 3060 0 0 {name=N23e model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 3030 0 0 {name=l369 lab=mix}
C {lab_pin.sym} 1860 3060 0 0 {name=l370 lab=fb10}
C {lab_pin.sym} 1900 3090 0 0 {name=l371 lab=m_u}
C {lab_pin.sym} 1900 3060 0 0 {name=l372 lab=vdd}
T {leg 10 on the middle phase} 1840 3105 0 0 0.2 0.2 {}
C {nfet.sym} 2300 3060 0 0 {name=N23f model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 3030 0 0 {name=l373 lab=mix}
C {lab_pin.sym} 2280 3060 0 0 {name=l374 lab=f10}
C {lab_pin.sym} 2320 3090 0 0 {name=l375 lab=m_d}
C {lab_pin.sym} 2320 3060 0 0 {name=l376 lab=vss}
T {leg 10 on the middle phase} 2260 3105 0 0 0.2 0.2 {}
C {pfet.sym} 2720 3060 0 0 {name=N24a model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 3030 0 0 {name=l377 lab=fb11}
C {lab_pin.sym} 2700 3060 0 0 {name=l378 lab=f11}
C {lab_pin.sym} 2740 3090 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 2740 3060 0 0 {name=l380 lab=vdd}
T {1 fin, static select} 2680 3105 0 0 0.2 0.2 {}
C {nfet.sym} 3140 3060 0 0 {name=N24b model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 3030 0 0 {name=l381 lab=fb11}
C {lab_pin.sym} 3120 3060 0 0 {name=l382 lab=f11}
C {lab_pin.sym} 3160 3090 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 3160 3060 0 0 {name=l384 lab=vss}
T {1 fin, static select} 3100 3105 0 0 0.2 0.2 {}
C {pfet.sym} 200 3320 0 0 {name=N24c model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 3290 0 0 {name=l385 lab=mix}
C {lab_pin.sym} 180 3320 0 0 {name=l386 lab=f11}
C {lab_pin.sym} 220 3350 0 0 {name=l387 lab=x_u}
C {lab_pin.sym} 220 3320 0 0 {name=l388 lab=vdd}
T {leg 11 on the outer input} 160 3365 0 0 0.2 0.2 {}
C {nfet.sym} 620 3320 0 0 {name=N24d model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 3290 0 0 {name=l389 lab=mix}
C {lab_pin.sym} 600 3320 0 0 {name=l390 lab=fb11}
C {lab_pin.sym} 640 3350 0 0 {name=l391 lab=x_d}
C {lab_pin.sym} 640 3320 0 0 {name=l392 lab=vss}
T {leg 11 on the outer input} 580 3365 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3320 0 0 {name=N24e model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 3290 0 0 {name=l393 lab=mix}
C {lab_pin.sym} 1020 3320 0 0 {name=l394 lab=fb11}
C {lab_pin.sym} 1060 3350 0 0 {name=l395 lab=m_u}
C {lab_pin.sym} 1060 3320 0 0 {name=l396 lab=vdd}
T {leg 11 on the middle phase} 1000 3365 0 0 0.2 0.2 {}
C {nfet.sym} 1460 3320 0 0 {name=N24f model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 3290 0 0 {name=l397 lab=mix}
C {lab_pin.sym} 1440 3320 0 0 {name=l398 lab=f11}
C {lab_pin.sym} 1480 3350 0 0 {name=l399 lab=m_d}
C {lab_pin.sym} 1480 3320 0 0 {name=l400 lab=vss}
T {leg 11 on the middle phase} 1420 3365 0 0 0.2 0.2 {}
C {pfet.sym} 1880 3320 0 0 {name=N25a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 3290 0 0 {name=l401 lab=fb12}
C {lab_pin.sym} 1860 3320 0 0 {name=l402 lab=f12}
C {lab_pin.sym} 1900 3350 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1900 3320 0 0 {name=l404 lab=vdd}
T {1 fin, static select} 1840 3365 0 0 0.2 0.2 {}
C {nfet.sym} 2300 3320 0 0 {name=N25b model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 3290 0 0 {name=l405 lab=fb12}
C {lab_pin.sym} 2280 3320 0 0 {name=l406 lab=f12}
C {lab_pin.sym} 2320 3350 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 2320 3320 0 0 {name=l408 lab=vss}
T {1 fin, static select} 2260 3365 0 0 0.2 0.2 {}
C {pfet.sym} 2720 3320 0 0 {name=N25c model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 3290 0 0 {name=l409 lab=mix}
C {lab_pin.sym} 2700 3320 0 0 {name=l410 lab=f12}
C {lab_pin.sym} 2740 3350 0 0 {name=l411 lab=x_u}
C {lab_pin.sym} 2740 3320 0 0 {name=l412 lab=vdd}
T {leg 12 on the outer input} 2680 3365 0 0 0.2 0.2 {}
C {nfet.sym} 3140 3320 0 0 {name=N25d model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 3290 0 0 {name=l413 lab=mix}
C {lab_pin.sym} 3120 3320 0 0 {name=l414 lab=fb12}
C {lab_pin.sym} 3160 3350 0 0 {name=l415 lab=x_d}
C {lab_pin.sym} 3160 3320 0 0 {name=l416 lab=vss}
T {leg 12 on the outer input} 3100 3365 0 0 0.2 0.2 {}
C {pfet.sym} 200 3580 0 0 {name=N25e model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 3550 0 0 {name=l417 lab=mix}
C {lab_pin.sym} 180 3580 0 0 {name=l418 lab=fb12}
C {lab_pin.sym} 220 3610 0 0 {name=l419 lab=m_u}
C {lab_pin.sym} 220 3580 0 0 {name=l420 lab=vdd}
T {leg 12 on the middle phase} 160 3625 0 0 0.2 0.2 {}
C {nfet.sym} 620 3580 0 0 {name=N25f model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 3550 0 0 {name=l421 lab=mix}
C {lab_pin.sym} 600 3580 0 0 {name=l422 lab=f12}
C {lab_pin.sym} 640 3610 0 0 {name=l423 lab=m_d}
C {lab_pin.sym} 640 3580 0 0 {name=l424 lab=vss}
T {leg 12 on the middle phase} 580 3625 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3580 0 0 {name=N26a model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 3550 0 0 {name=l425 lab=fb13}
C {lab_pin.sym} 1020 3580 0 0 {name=l426 lab=f13}
C {lab_pin.sym} 1060 3610 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 1060 3580 0 0 {name=l428 lab=vdd}
T {1 fin, static select} 1000 3625 0 0 0.2 0.2 {}
C {nfet.sym} 1460 3580 0 0 {name=N26b model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 3550 0 0 {name=l429 lab=fb13}
C {lab_pin.sym} 1440 3580 0 0 {name=l430 lab=f13}
C {lab_pin.sym} 1480 3610 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 1480 3580 0 0 {name=l432 lab=vss}
T {1 fin, static select} 1420 3625 0 0 0.2 0.2 {}
C {pfet.sym} 1880 3580 0 0 {name=N26c model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 3550 0 0 {name=l433 lab=mix}
C {lab_pin.sym} 1860 3580 0 0 {name=l434 lab=f13}
C {lab_pin.sym} 1900 3610 0 0 {name=l435 lab=x_u}
C {lab_pin.sym} 1900 3580 0 0 {name=l436 lab=vdd}
T {leg 13 on the outer input} 1840 3625 0 0 0.2 0.2 {}
C {nfet.sym} 2300 3580 0 0 {name=N26d model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 3550 0 0 {name=l437 lab=mix}
C {lab_pin.sym} 2280 3580 0 0 {name=l438 lab=fb13}
C {lab_pin.sym} 2320 3610 0 0 {name=l439 lab=x_d}
C {lab_pin.sym} 2320 3580 0 0 {name=l440 lab=vss}
T {leg 13 on the outer input} 2260 3625 0 0 0.2 0.2 {}
C {pfet.sym} 2720 3580 0 0 {name=N26e model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 3550 0 0 {name=l441 lab=mix}
C {lab_pin.sym} 2700 3580 0 0 {name=l442 lab=fb13}
C {lab_pin.sym} 2740 3610 0 0 {name=l443 lab=m_u}
C {lab_pin.sym} 2740 3580 0 0 {name=l444 lab=vdd}
T {leg 13 on the middle phase} 2680 3625 0 0 0.2 0.2 {}
C {nfet.sym} 3140 3580 0 0 {name=N26f model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 3550 0 0 {name=l445 lab=mix}
C {lab_pin.sym} 3120 3580 0 0 {name=l446 lab=f13}
C {lab_pin.sym} 3160 3610 0 0 {name=l447 lab=m_d}
C {lab_pin.sym} 3160 3580 0 0 {name=l448 lab=vss}
T {leg 13 on the middle phase} 3100 3625 0 0 0.2 0.2 {}
C {pfet.sym} 200 3840 0 0 {name=N27a model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 3810 0 0 {name=l449 lab=fb14}
C {lab_pin.sym} 180 3840 0 0 {name=l450 lab=f14}
C {lab_pin.sym} 220 3870 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} 220 3840 0 0 {name=l452 lab=vdd}
T {1 fin, static select} 160 3885 0 0 0.2 0.2 {}
C {nfet.sym} 620 3840 0 0 {name=N27b model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 3810 0 0 {name=l453 lab=fb14}
C {lab_pin.sym} 600 3840 0 0 {name=l454 lab=f14}
C {lab_pin.sym} 640 3870 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 640 3840 0 0 {name=l456 lab=vss}
T {1 fin, static select} 580 3885 0 0 0.2 0.2 {}
C {pfet.sym} 1040 3840 0 0 {name=N27c model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 3810 0 0 {name=l457 lab=mix}
C {lab_pin.sym} 1020 3840 0 0 {name=l458 lab=f14}
C {lab_pin.sym} 1060 3870 0 0 {name=l459 lab=x_u}
C {lab_pin.sym} 1060 3840 0 0 {name=l460 lab=vdd}
T {leg 14 on the outer input} 1000 3885 0 0 0.2 0.2 {}
C {nfet.sym} 1460 3840 0 0 {name=N27d model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 3810 0 0 {name=l461 lab=mix}
C {lab_pin.sym} 1440 3840 0 0 {name=l462 lab=fb14}
C {lab_pin.sym} 1480 3870 0 0 {name=l463 lab=x_d}
C {lab_pin.sym} 1480 3840 0 0 {name=l464 lab=vss}
T {leg 14 on the outer input} 1420 3885 0 0 0.2 0.2 {}
C {pfet.sym} 1880 3840 0 0 {name=N27e model=pmos_rvt nfin=1}
C {lab_pin.sym} 1900 3810 0 0 {name=l465 lab=mix}
C {lab_pin.sym} 1860 3840 0 0 {name=l466 lab=fb14}
C {lab_pin.sym} 1900 3870 0 0 {name=l467 lab=m_u}
C {lab_pin.sym} 1900 3840 0 0 {name=l468 lab=vdd}
T {leg 14 on the middle phase} 1840 3885 0 0 0.2 0.2 {}
C {nfet.sym} 2300 3840 0 0 {name=N27f model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 3810 0 0 {name=l469 lab=mix}
C {lab_pin.sym} 2280 3840 0 0 {name=l470 lab=f14}
C {lab_pin.sym} 2320 3870 0 0 {name=l471 lab=m_d}
C {lab_pin.sym} 2320 3840 0 0 {name=l472 lab=vss}
T {leg 14 on the middle phase} 2260 3885 0 0 0.2 0.2 {}
C {pfet.sym} 2720 3840 0 0 {name=N28a model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 3810 0 0 {name=l473 lab=fb15}
C {lab_pin.sym} 2700 3840 0 0 {name=l474 lab=f15}
C {lab_pin.sym} 2740 3870 0 0 {name=l475 lab=vdd}
C {lab_pin.sym} 2740 3840 0 0 {name=l476 lab=vdd}
T {1 fin, static select} 2680 3885 0 0 0.2 0.2 {}
C {nfet.sym} 3140 3840 0 0 {name=N28b model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 3810 0 0 {name=l477 lab=fb15}
C {lab_pin.sym} 3120 3840 0 0 {name=l478 lab=f15}
C {lab_pin.sym} 3160 3870 0 0 {name=l479 lab=vss}
C {lab_pin.sym} 3160 3840 0 0 {name=l480 lab=vss}
T {1 fin, static select} 3100 3885 0 0 0.2 0.2 {}
C {pfet.sym} 200 4100 0 0 {name=N28c model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 4070 0 0 {name=l481 lab=mix}
C {lab_pin.sym} 180 4100 0 0 {name=l482 lab=f15}
C {lab_pin.sym} 220 4130 0 0 {name=l483 lab=x_u}
C {lab_pin.sym} 220 4100 0 0 {name=l484 lab=vdd}
T {leg 15 on the outer input} 160 4145 0 0 0.2 0.2 {}
C {nfet.sym} 620 4100 0 0 {name=N28d model=nmos_rvt nfin=1}
C {lab_pin.sym} 640 4070 0 0 {name=l485 lab=mix}
C {lab_pin.sym} 600 4100 0 0 {name=l486 lab=fb15}
C {lab_pin.sym} 640 4130 0 0 {name=l487 lab=x_d}
C {lab_pin.sym} 640 4100 0 0 {name=l488 lab=vss}
T {leg 15 on the outer input} 580 4145 0 0 0.2 0.2 {}
C {pfet.sym} 1040 4100 0 0 {name=N28e model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 4070 0 0 {name=l489 lab=mix}
C {lab_pin.sym} 1020 4100 0 0 {name=l490 lab=fb15}
C {lab_pin.sym} 1060 4130 0 0 {name=l491 lab=m_u}
C {lab_pin.sym} 1060 4100 0 0 {name=l492 lab=vdd}
T {leg 15 on the middle phase} 1000 4145 0 0 0.2 0.2 {}
C {nfet.sym} 1460 4100 0 0 {name=N28f model=nmos_rvt nfin=1}
C {lab_pin.sym} 1480 4070 0 0 {name=l493 lab=mix}
C {lab_pin.sym} 1440 4100 0 0 {name=l494 lab=f15}
C {lab_pin.sym} 1480 4130 0 0 {name=l495 lab=m_d}
C {lab_pin.sym} 1480 4100 0 0 {name=l496 lab=vss}
T {leg 15 on the middle phase} 1420 4145 0 0 0.2 0.2 {}
C {pfet.sym} 1880 4100 0 0 {name=N29a model=pmos_rvt nfin=6}
C {lab_pin.sym} 1900 4070 0 0 {name=l497 lab=out}
C {lab_pin.sym} 1860 4100 0 0 {name=l498 lab=mix}
C {lab_pin.sym} 1900 4130 0 0 {name=l499 lab=vdd}
C {lab_pin.sym} 1900 4100 0 0 {name=l500 lab=vdd}
T {drives the register clock and ck_split} 1840 4145 0 0 0.2 0.2 {}
C {nfet.sym} 2300 4100 0 0 {name=N29b model=nmos_rvt nfin=6}
C {lab_pin.sym} 2320 4070 0 0 {name=l501 lab=out}
C {lab_pin.sym} 2280 4100 0 0 {name=l502 lab=mix}
C {lab_pin.sym} 2320 4130 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 2320 4100 0 0 {name=l504 lab=vss}
T {drives the register clock and ck_split} 2260 4145 0 0 0.2 0.2 {}
