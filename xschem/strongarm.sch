v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
strongarm.sch   StrongARM latch with DAC injection nodes
----------------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -210 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=injp}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=injn}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vss}
C {asap7/nfet.sym} 100 -300 0 0 {name=M1 model=nmos_slvt nfin=16}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=injp}
C {lab_pin.sym} 120 -270 0 0 {name=l2 lab=tailp}
C {lab_pin.sym} 80 -300 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vss}
T {16 fins: 3 sigma offset near 40 mV} 130 -260 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 -300 0 0 {name=M2 model=nmos_slvt nfin=16}
C {lab_pin.sym} 570 -330 0 0 {name=l5 lab=injn}
C {lab_pin.sym} 570 -270 0 0 {name=l6 lab=tailn}
C {lab_pin.sym} 530 -300 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 570 -300 0 0 {name=l8 lab=vss}
T {16 fins: matches M1} 580 -260 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 -300 0 0 {name=M3 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1020 -330 0 0 {name=l9 lab=tailp}
C {lab_pin.sym} 1020 -270 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 980 -300 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 1020 -300 0 0 {name=l12 lab=vss}
T {16 fins: one tail per side, its on-resistance keeps the pair linear} 1030 -260 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 -300 0 0 {name=M4 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1470 -330 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 1470 -270 0 0 {name=l14 lab=injp}
C {lab_pin.sym} 1430 -300 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1470 -300 0 0 {name=l16 lab=vss}
T {8 fins: regeneration speed against output load} 1480 -260 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 -80 0 0 {name=M5 model=nmos_slvt nfin=8}
C {lab_pin.sym} 120 -110 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 120 -50 0 0 {name=l18 lab=injn}
C {lab_pin.sym} 80 -80 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 120 -80 0 0 {name=l20 lab=vss}
T {8 fins: matches M4} 130 -40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 550 -80 0 0 {name=M6 model=pmos_slvt nfin=8}
C {lab_pin.sym} 570 -110 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 570 -50 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 530 -80 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 570 -80 0 0 {name=l24 lab=vdd}
T {8 fins: restores the high output} 580 -40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 -80 0 0 {name=M7 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1020 -110 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 -50 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 980 -80 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 1020 -80 0 0 {name=l28 lab=vdd}
T {8 fins: matches M6} 1030 -40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1450 -80 0 0 {name=M8 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1470 -110 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1470 -50 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1430 -80 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 1470 -80 0 0 {name=l32 lab=vdd}
T {4 fins: output reset within half a cycle} 1480 -40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 140 0 0 {name=M9 model=pmos_slvt nfin=4}
C {lab_pin.sym} 120 110 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 170 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 80 140 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 120 140 0 0 {name=l36 lab=vdd}
T {4 fins: matches M8} 130 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 550 140 0 0 {name=M10 model=pmos_slvt nfin=12}
C {lab_pin.sym} 570 110 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 570 170 0 0 {name=l38 lab=injp}
C {lab_pin.sym} 530 140 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 570 140 0 0 {name=l40 lab=vdd}
T {12 fins: holds injp near vdd against the DAC current} 580 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 140 0 0 {name=M11 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1020 110 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 170 0 0 {name=l42 lab=injn}
C {lab_pin.sym} 980 140 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 1020 140 0 0 {name=l44 lab=vdd}
T {12 fins: matches M10} 1030 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1450 140 0 0 {name=M12 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1470 110 0 0 {name=l45 lab=injn}
C {lab_pin.sym} 1470 170 0 0 {name=l46 lab=injp}
C {lab_pin.sym} 1430 140 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 1470 140 0 0 {name=l48 lab=vdd}
T {8 fins: equalises injp and injn in reset against one-sided DAC current} 1480 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 360 0 0 {name=M13 model=nmos_slvt nfin=16}
C {lab_pin.sym} 120 330 0 0 {name=l49 lab=tailn}
C {lab_pin.sym} 120 390 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 80 360 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 120 360 0 0 {name=l52 lab=vss}
T {16 fins: matches M3} 130 400 0 0 0.15 0.15 {}
