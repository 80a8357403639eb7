v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
sr_latch.sch   SR latch switching in one gate on either edge
----------------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=s}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=r}
C {opin.sym} -400 -240 0 0 {name=p3 lab=q}
C {opin.sym} -400 -210 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 100 -300 0 0 {name=M1 model=pmos_slvt nfin=6}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -270 0 0 {name=l2 lab=set}
C {lab_pin.sym} 80 -300 0 0 {name=l3 lab=s}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vdd}
T {6 fins: set rises fast to drive M8} 130 -260 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 -300 0 0 {name=M2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 570 -330 0 0 {name=l5 lab=set}
C {lab_pin.sym} 570 -270 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 530 -300 0 0 {name=l7 lab=s}
C {lab_pin.sym} 570 -300 0 0 {name=l8 lab=vss}
T {2 fins: set falls when s returns high, not timed} 580 -260 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 -300 0 0 {name=M3 model=pmos_slvt nfin=6}
C {lab_pin.sym} 1020 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 980 -300 0 0 {name=l11 lab=r}
C {lab_pin.sym} 1020 -300 0 0 {name=l12 lab=vdd}
T {6 fins: reset rises fast to drive M6} 1030 -260 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 -300 0 0 {name=M4 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1470 -330 0 0 {name=l13 lab=reset}
C {lab_pin.sym} 1470 -270 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1430 -300 0 0 {name=l15 lab=r}
C {lab_pin.sym} 1470 -300 0 0 {name=l16 lab=vss}
T {2 fins: reset falls when r returns high, not timed} 1480 -260 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 -80 0 0 {name=M5 model=pmos_slvt nfin=8}
C {lab_pin.sym} 120 -110 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 120 -50 0 0 {name=l18 lab=q}
C {lab_pin.sym} 80 -80 0 0 {name=l19 lab=s}
C {lab_pin.sym} 120 -80 0 0 {name=l20 lab=vdd}
T {8 fins: q rises in one gate on s low} 130 -40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 550 -80 0 0 {name=M6 model=nmos_slvt nfin=8}
C {lab_pin.sym} 570 -110 0 0 {name=l21 lab=q}
C {lab_pin.sym} 570 -50 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 530 -80 0 0 {name=l23 lab=reset}
C {lab_pin.sym} 570 -80 0 0 {name=l24 lab=vss}
T {8 fins: q falls on reset} 580 -40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 -80 0 0 {name=M7 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1020 -110 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 -50 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 980 -80 0 0 {name=l27 lab=r}
C {lab_pin.sym} 1020 -80 0 0 {name=l28 lab=vdd}
T {8 fins: qb rises in one gate on r low} 1030 -40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 -80 0 0 {name=M8 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1470 -110 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 1470 -50 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1430 -80 0 0 {name=l31 lab=set}
C {lab_pin.sym} 1470 -80 0 0 {name=l32 lab=vss}
T {8 fins: qb falls on set} 1480 -40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 140 0 0 {name=M9 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 110 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 170 0 0 {name=l34 lab=kqp}
C {lab_pin.sym} 80 140 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 120 140 0 0 {name=l36 lab=vdd}
T {1 fin: weak keeper} 130 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 550 140 0 0 {name=M10 model=pmos_slvt nfin=1}
C {lab_pin.sym} 570 110 0 0 {name=l37 lab=kqp}
C {lab_pin.sym} 570 170 0 0 {name=l38 lab=q}
C {lab_pin.sym} 530 140 0 0 {name=l39 lab=reset}
C {lab_pin.sym} 570 140 0 0 {name=l40 lab=vdd}
T {1 fin: opens the keeper on reset} 580 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 140 0 0 {name=M11 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1020 110 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1020 170 0 0 {name=l42 lab=kqn}
C {lab_pin.sym} 980 140 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 1020 140 0 0 {name=l44 lab=vss}
T {1 fin: weak keeper} 1030 180 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 140 0 0 {name=M12 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1470 110 0 0 {name=l45 lab=kqn}
C {lab_pin.sym} 1470 170 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1430 140 0 0 {name=l47 lab=s}
C {lab_pin.sym} 1470 140 0 0 {name=l48 lab=vss}
T {1 fin: opens the keeper on set} 1480 180 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 360 0 0 {name=M13 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 120 390 0 0 {name=l50 lab=kbp}
C {lab_pin.sym} 80 360 0 0 {name=l51 lab=q}
C {lab_pin.sym} 120 360 0 0 {name=l52 lab=vdd}
T {1 fin: weak keeper} 130 400 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 550 360 0 0 {name=M14 model=pmos_slvt nfin=1}
C {lab_pin.sym} 570 330 0 0 {name=l53 lab=kbp}
C {lab_pin.sym} 570 390 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 530 360 0 0 {name=l55 lab=set}
C {lab_pin.sym} 570 360 0 0 {name=l56 lab=vdd}
T {1 fin: opens the keeper on set} 580 400 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 360 0 0 {name=M15 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1020 330 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 1020 390 0 0 {name=l58 lab=kbn}
C {lab_pin.sym} 980 360 0 0 {name=l59 lab=q}
C {lab_pin.sym} 1020 360 0 0 {name=l60 lab=vss}
T {1 fin: weak keeper} 1030 400 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1450 360 0 0 {name=M16 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1470 330 0 0 {name=l61 lab=kbn}
C {lab_pin.sym} 1470 390 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1430 360 0 0 {name=l63 lab=r}
C {lab_pin.sym} 1470 360 0 0 {name=l64 lab=vss}
T {1 fin: opens the keeper on reset} 1480 400 0 0 0.15 0.15 {}
