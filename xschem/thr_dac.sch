v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
thr_dac.sch   Sign and 6-bit magnitude threshold DAC
----------------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=s}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=m5}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=m4}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=m3}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=m2}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=m1}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=m0}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=injp}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=injn}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=vbn_dac}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p12 lab=vss}
C {asap7/pfet.sym} 100 -300 0 0 {name=M1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -270 0 0 {name=l2 lab=sb}
C {lab_pin.sym} 80 -300 0 0 {name=l3 lab=s}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vdd}
T {1 fin: static sign inverter} 130 -260 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 -300 0 0 {name=M2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 570 -330 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 570 -270 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 530 -300 0 0 {name=l7 lab=s}
C {lab_pin.sym} 570 -300 0 0 {name=l8 lab=vss}
T {1 fin: static sign inverter} 580 -260 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 -300 0 0 {name=M3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 -330 0 0 {name=l9 lab=biasp}
C {lab_pin.sym} 1020 -270 0 0 {name=l10 lab=vloc}
C {lab_pin.sym} 980 -300 0 0 {name=l11 lab=s}
C {lab_pin.sym} 1020 -300 0 0 {name=l12 lab=vss}
T {4 fins: passes the bias to the injp bank, sets its settling on a sign change} 1030 -260 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 -300 0 0 {name=M4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1470 -330 0 0 {name=l13 lab=biasp}
C {lab_pin.sym} 1470 -270 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1430 -300 0 0 {name=l15 lab=sb}
C {lab_pin.sym} 1470 -300 0 0 {name=l16 lab=vss}
T {1 fin: turns the injp bank off} 1480 -260 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 -80 0 0 {name=M5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 120 -110 0 0 {name=l17 lab=biasn}
C {lab_pin.sym} 120 -50 0 0 {name=l18 lab=vloc}
C {lab_pin.sym} 80 -80 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 120 -80 0 0 {name=l20 lab=vss}
T {4 fins: passes the bias to the injn bank, matches M3} 130 -40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 -80 0 0 {name=M6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 570 -110 0 0 {name=l21 lab=biasn}
C {lab_pin.sym} 570 -50 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 530 -80 0 0 {name=l23 lab=s}
C {lab_pin.sym} 570 -80 0 0 {name=l24 lab=vss}
T {1 fin: turns the injn bank off} 580 -40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 -80 0 0 {name=M7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 -110 0 0 {name=l25 lab=tap}
C {lab_pin.sym} 1020 -50 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 980 -80 0 0 {name=l27 lab=vbn_dac}
C {lab_pin.sym} 1020 -80 0 0 {name=l28 lab=vss}
T {2 fins: tap on the reference diode, feeds the local mirror} 1030 -40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1450 -80 0 0 {name=M8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1470 -110 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1470 -50 0 0 {name=l30 lab=tap}
C {lab_pin.sym} 1430 -80 0 0 {name=l31 lab=tap}
C {lab_pin.sym} 1470 -80 0 0 {name=l32 lab=vdd}
T {1 fin: mirror diode} 1480 -40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 140 0 0 {name=M9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 110 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 170 0 0 {name=l34 lab=vloc}
C {lab_pin.sym} 80 140 0 0 {name=l35 lab=tap}
C {lab_pin.sym} 120 140 0 0 {name=l36 lab=vdd}
T {1 fin: 1:1 mirror} 130 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 140 0 0 {name=M10 model=nmos_lvt nfin=45}
C {lab_pin.sym} 570 110 0 0 {name=l37 lab=vloc}
C {lab_pin.sym} 570 170 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 530 140 0 0 {name=l39 lab=vloc}
C {lab_pin.sym} 570 140 0 0 {name=l40 lab=vss}
T {45 fins: lvt diode for slvt units, the flavour step tracks the pair gain} 580 180 0 0 0.15 0.15 {}
C {capa.sym} 1000 140 0 0 {name=C1 m=1 value="\{100f*cscale\}"}
C {lab_pin.sym} 1000 110 0 0 {name=l41 lab=biasp}
C {lab_pin.sym} 1000 170 0 0 {name=l42 lab=vss}
T {100 fF: holds biasp against the kick of the bank drains} 1030 180 0 0 0.15 0.15 {}
C {capa.sym} 1450 140 0 0 {name=C2 m=1 value="\{100f*cscale\}"}
C {lab_pin.sym} 1450 110 0 0 {name=l43 lab=biasn}
C {lab_pin.sym} 1450 170 0 0 {name=l44 lab=vss}
T {100 fF: holds biasn against the kick of the bank drains} 1480 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 360 0 0 {name=M11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 330 0 0 {name=l45 lab=injp}
C {lab_pin.sym} 120 390 0 0 {name=l46 lab=p0}
C {lab_pin.sym} 80 360 0 0 {name=l47 lab=m0}
C {lab_pin.sym} 120 360 0 0 {name=l48 lab=vss}
T {1 fin: bit 0 switch, same on both banks} 130 400 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 360 0 0 {name=M12 model=nmos_slvt nfin=1}
C {lab_pin.sym} 570 330 0 0 {name=l49 lab=p0}
C {lab_pin.sym} 570 390 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 530 360 0 0 {name=l51 lab=biasp}
C {lab_pin.sym} 570 360 0 0 {name=l52 lab=vss}
T {1 fin: 1 unit current} 580 400 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 360 0 0 {name=M13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 330 0 0 {name=l53 lab=injp}
C {lab_pin.sym} 1020 390 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 980 360 0 0 {name=l55 lab=m1}
C {lab_pin.sym} 1020 360 0 0 {name=l56 lab=vss}
T {1 fin: bit 1 switch, same on both banks} 1030 400 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 360 0 0 {name=M14 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1470 330 0 0 {name=l57 lab=p1}
C {lab_pin.sym} 1470 390 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1430 360 0 0 {name=l59 lab=biasp}
C {lab_pin.sym} 1470 360 0 0 {name=l60 lab=vss}
T {2 fins: 2 unit currents} 1480 400 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 580 0 0 {name=M15 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 550 0 0 {name=l61 lab=injp}
C {lab_pin.sym} 120 610 0 0 {name=l62 lab=p2}
C {lab_pin.sym} 80 580 0 0 {name=l63 lab=m2}
C {lab_pin.sym} 120 580 0 0 {name=l64 lab=vss}
T {1 fin: bit 2 switch, same on both banks} 130 620 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 580 0 0 {name=M16 model=nmos_slvt nfin=4}
C {lab_pin.sym} 570 550 0 0 {name=l65 lab=p2}
C {lab_pin.sym} 570 610 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 530 580 0 0 {name=l67 lab=biasp}
C {lab_pin.sym} 570 580 0 0 {name=l68 lab=vss}
T {4 fins: 4 unit currents} 580 620 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 580 0 0 {name=M17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 550 0 0 {name=l69 lab=injp}
C {lab_pin.sym} 1020 610 0 0 {name=l70 lab=p3}
C {lab_pin.sym} 980 580 0 0 {name=l71 lab=m3}
C {lab_pin.sym} 1020 580 0 0 {name=l72 lab=vss}
T {1 fin: bit 3 switch, same on both banks} 1030 620 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 580 0 0 {name=M18 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1470 550 0 0 {name=l73 lab=p3}
C {lab_pin.sym} 1470 610 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1430 580 0 0 {name=l75 lab=biasp}
C {lab_pin.sym} 1470 580 0 0 {name=l76 lab=vss}
T {8 fins: 8 unit currents} 1480 620 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 800 0 0 {name=M19 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 770 0 0 {name=l77 lab=injp}
C {lab_pin.sym} 120 830 0 0 {name=l78 lab=p4}
C {lab_pin.sym} 80 800 0 0 {name=l79 lab=m4}
C {lab_pin.sym} 120 800 0 0 {name=l80 lab=vss}
T {1 fin: bit 4 switch, same on both banks} 130 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 800 0 0 {name=M20 model=nmos_slvt nfin=16}
C {lab_pin.sym} 570 770 0 0 {name=l81 lab=p4}
C {lab_pin.sym} 570 830 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 530 800 0 0 {name=l83 lab=biasp}
C {lab_pin.sym} 570 800 0 0 {name=l84 lab=vss}
T {16 fins: 16 unit currents} 580 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 800 0 0 {name=M21 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 770 0 0 {name=l85 lab=injp}
C {lab_pin.sym} 1020 830 0 0 {name=l86 lab=p5}
C {lab_pin.sym} 980 800 0 0 {name=l87 lab=m5}
C {lab_pin.sym} 1020 800 0 0 {name=l88 lab=vss}
T {1 fin: bit 5 switch, same on both banks} 1030 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 800 0 0 {name=M22 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1470 770 0 0 {name=l89 lab=p5}
C {lab_pin.sym} 1470 830 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1430 800 0 0 {name=l91 lab=biasp}
C {lab_pin.sym} 1470 800 0 0 {name=l92 lab=vss}
T {32 fins: 32 unit currents} 1480 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1020 0 0 {name=M23 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 990 0 0 {name=l93 lab=injn}
C {lab_pin.sym} 120 1050 0 0 {name=l94 lab=n0}
C {lab_pin.sym} 80 1020 0 0 {name=l95 lab=m0}
C {lab_pin.sym} 120 1020 0 0 {name=l96 lab=vss}
T {1 fin: bit 0 switch, same on both banks} 130 1060 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 1020 0 0 {name=M24 model=nmos_slvt nfin=1}
C {lab_pin.sym} 570 990 0 0 {name=l97 lab=n0}
C {lab_pin.sym} 570 1050 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 530 1020 0 0 {name=l99 lab=biasn}
C {lab_pin.sym} 570 1020 0 0 {name=l100 lab=vss}
T {1 fin: 1 unit current} 580 1060 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1020 0 0 {name=M25 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 990 0 0 {name=l101 lab=injn}
C {lab_pin.sym} 1020 1050 0 0 {name=l102 lab=n1}
C {lab_pin.sym} 980 1020 0 0 {name=l103 lab=m1}
C {lab_pin.sym} 1020 1020 0 0 {name=l104 lab=vss}
T {1 fin: bit 1 switch, same on both banks} 1030 1060 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 1020 0 0 {name=M26 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1470 990 0 0 {name=l105 lab=n1}
C {lab_pin.sym} 1470 1050 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1430 1020 0 0 {name=l107 lab=biasn}
C {lab_pin.sym} 1470 1020 0 0 {name=l108 lab=vss}
T {2 fins: 2 unit currents} 1480 1060 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1240 0 0 {name=M27 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 1210 0 0 {name=l109 lab=injn}
C {lab_pin.sym} 120 1270 0 0 {name=l110 lab=n2}
C {lab_pin.sym} 80 1240 0 0 {name=l111 lab=m2}
C {lab_pin.sym} 120 1240 0 0 {name=l112 lab=vss}
T {1 fin: bit 2 switch, same on both banks} 130 1280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 1240 0 0 {name=M28 model=nmos_slvt nfin=4}
C {lab_pin.sym} 570 1210 0 0 {name=l113 lab=n2}
C {lab_pin.sym} 570 1270 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 530 1240 0 0 {name=l115 lab=biasn}
C {lab_pin.sym} 570 1240 0 0 {name=l116 lab=vss}
T {4 fins: 4 unit currents} 580 1280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1240 0 0 {name=M29 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 1210 0 0 {name=l117 lab=injn}
C {lab_pin.sym} 1020 1270 0 0 {name=l118 lab=n3}
C {lab_pin.sym} 980 1240 0 0 {name=l119 lab=m3}
C {lab_pin.sym} 1020 1240 0 0 {name=l120 lab=vss}
T {1 fin: bit 3 switch, same on both banks} 1030 1280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 1240 0 0 {name=M30 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1470 1210 0 0 {name=l121 lab=n3}
C {lab_pin.sym} 1470 1270 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1430 1240 0 0 {name=l123 lab=biasn}
C {lab_pin.sym} 1470 1240 0 0 {name=l124 lab=vss}
T {8 fins: 8 unit currents} 1480 1280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1460 0 0 {name=M31 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 1430 0 0 {name=l125 lab=injn}
C {lab_pin.sym} 120 1490 0 0 {name=l126 lab=n4}
C {lab_pin.sym} 80 1460 0 0 {name=l127 lab=m4}
C {lab_pin.sym} 120 1460 0 0 {name=l128 lab=vss}
T {1 fin: bit 4 switch, same on both banks} 130 1500 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 1460 0 0 {name=M32 model=nmos_slvt nfin=16}
C {lab_pin.sym} 570 1430 0 0 {name=l129 lab=n4}
C {lab_pin.sym} 570 1490 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 530 1460 0 0 {name=l131 lab=biasn}
C {lab_pin.sym} 570 1460 0 0 {name=l132 lab=vss}
T {16 fins: 16 unit currents} 580 1500 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1460 0 0 {name=M33 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 1430 0 0 {name=l133 lab=injn}
C {lab_pin.sym} 1020 1490 0 0 {name=l134 lab=n5}
C {lab_pin.sym} 980 1460 0 0 {name=l135 lab=m5}
C {lab_pin.sym} 1020 1460 0 0 {name=l136 lab=vss}
T {1 fin: bit 5 switch, same on both banks} 1030 1500 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 1460 0 0 {name=M34 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1470 1430 0 0 {name=l137 lab=n5}
C {lab_pin.sym} 1470 1490 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1430 1460 0 0 {name=l139 lab=biasn}
C {lab_pin.sym} 1470 1460 0 0 {name=l140 lab=vss}
T {32 fins: 32 unit currents} 1480 1500 0 0 0.15 0.15 {}
