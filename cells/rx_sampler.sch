v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inn}
C {opin.sym} -400 120 0 0 {name=p4 lab=q}
C {opin.sym} -400 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {strongarm latch, evaluates while ck is high} -20 100 0 0 0.3 0.3 {}
C {pfet.sym} 0 200 0 0 {name=Nlatp_p model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=out_n}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {3 fins: restores the winning side to vdd} 60 190 0 0 0.2 0.2 {}
C {pfet.sym} 600 200 0 0 {name=Nlatp_n model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 620 170 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=out_p}
C {lab_pin.sym} 620 230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=vdd}
T {3 fins: as its partner} 660 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Nlatn_p model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=out_n}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=mid_p}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {4 fins: regeneration} 60 390 0 0 0.2 0.2 {}
C {nfet.sym} 600 400 0 0 {name=Nlatn_n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 370 0 0 {name=l13 lab=out_n}
C {lab_pin.sym} 580 400 0 0 {name=l14 lab=out_p}
C {lab_pin.sym} 620 430 0 0 {name=l15 lab=mid_n}
C {lab_pin.sym} 620 400 0 0 {name=l16 lab=vss}
T {4 fins: as its partner} 660 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Ninp model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 570 0 0 {name=l17 lab=mid_p}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 630 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=vss}
T {10 fins: 3 sigma offset inside the 40 mV budget} 60 590 0 0 0.2 0.2 {}
C {nfet.sym} 600 600 0 0 {name=Ninn model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 570 0 0 {name=l21 lab=mid_n}
C {lab_pin.sym} 580 600 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 620 630 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 620 600 0 0 {name=l24 lab=vss}
T {10 fins: as its partner} 660 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Ntail model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 770 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 20 830 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l28 lab=vss}
T {10 fins: 45 ps clock-to-q at 1 mV input, ss} 60 790 0 0 0.2 0.2 {}
T {reset while ck is low} 1180 100 0 0 0.3 0.3 {}
C {pfet.sym} 1200 200 0 0 {name=Npre_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vdd}
T {2 fins: precharge inside the low phase} 1260 190 0 0 0.2 0.2 {}
C {pfet.sym} 1800 200 0 0 {name=Npre_n model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 170 0 0 {name=l33 lab=out_n}
C {lab_pin.sym} 1780 200 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 1820 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l36 lab=vdd}
T {2 fins: as its partner} 1860 190 0 0 0.2 0.2 {}
C {pfet.sym} 1200 600 0 0 {name=Npre_mp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l37 lab=mid_p}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1220 630 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l40 lab=vdd}
T {2 fins: clears the pair drain, no memory} 1260 590 0 0 0.2 0.2 {}
C {pfet.sym} 1800 600 0 0 {name=Npre_mn model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 570 0 0 {name=l41 lab=mid_n}
C {lab_pin.sym} 1780 600 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1820 630 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l44 lab=vdd}
T {2 fins: as its partner} 1860 590 0 0 0.2 0.2 {}
T {nand set-reset latch, out_p low sets q} 2980 -100 0 0 0.3 0.3 {}
T {The latch node drives the nmos next to vss, so its load does not depend on the stored bit.} 2980 1550 0 0 0.3 0.3 {}
T {With the order swapped the sampler favoured its last decision by 2 to 5 mV.} 2980 1590 0 0 0.3 0.3 {}
C {pfet.sym} 3000 0 0 0 {name=Nq_pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3020 -30 0 0 {name=l45 lab=q}
C {lab_pin.sym} 2980 0 0 0 {name=l46 lab=out_p}
C {lab_pin.sym} 3020 30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l48 lab=vdd}
T {2 fins: light load on out_p} 3060 -10 0 0 0.2 0.2 {}
C {pfet.sym} 3600 0 0 0 {name=Nq_pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 -30 0 0 {name=l49 lab=q}
C {lab_pin.sym} 3580 0 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 3620 30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l52 lab=vdd}
T {2 fins: drives one flip-flop} 3660 -10 0 0 0.2 0.2 {}
C {nfet.sym} 3000 200 0 0 {name=Nq_na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3020 170 0 0 {name=l53 lab=q}
C {lab_pin.sym} 2980 200 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 3020 230 0 0 {name=l55 lab=q_stack}
C {lab_pin.sym} 3020 200 0 0 {name=l56 lab=vss}
T {2 fins: as the pmos} 3060 190 0 0 0.2 0.2 {}
C {nfet.sym} 3000 400 0 0 {name=Nq_nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3020 370 0 0 {name=l57 lab=q_stack}
C {lab_pin.sym} 2980 400 0 0 {name=l58 lab=out_p}
C {lab_pin.sym} 3020 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l60 lab=vss}
T {2 fins: as the pmos} 3060 390 0 0 0.2 0.2 {}
C {pfet.sym} 3000 800 0 0 {name=Nqb_pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3020 770 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 2980 800 0 0 {name=l62 lab=out_n}
C {lab_pin.sym} 3020 830 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l64 lab=vdd}
T {2 fins: matches the q side} 3060 790 0 0 0.2 0.2 {}
C {pfet.sym} 3600 800 0 0 {name=Nqb_pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 770 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 3580 800 0 0 {name=l66 lab=q}
C {lab_pin.sym} 3620 830 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 3620 800 0 0 {name=l68 lab=vdd}
T {2 fins: matches the q side} 3660 790 0 0 0.2 0.2 {}
C {nfet.sym} 3000 1000 0 0 {name=Nqb_na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3020 970 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 2980 1000 0 0 {name=l70 lab=q}
C {lab_pin.sym} 3020 1030 0 0 {name=l71 lab=qb_stack}
C {lab_pin.sym} 3020 1000 0 0 {name=l72 lab=vss}
T {2 fins: matches the q side} 3060 990 0 0 0.2 0.2 {}
C {nfet.sym} 3000 1200 0 0 {name=Nqb_nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3020 1170 0 0 {name=l73 lab=qb_stack}
C {lab_pin.sym} 2980 1200 0 0 {name=l74 lab=out_n}
C {lab_pin.sym} 3020 1230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 3020 1200 0 0 {name=l76 lab=vss}
T {2 fins: matches the q side} 3060 1190 0 0 0.2 0.2 {}
