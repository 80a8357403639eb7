v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
cal_short.sch   Calibration short across the CTLE input
----------------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -250 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -170 0 0 {name=p3 lab=cal}
C {opin.sym} -200 -130 0 0 {name=p4 lab=calb}
C {iopin.sym} -200 -90 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
T {transmission gate} 0 -120 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 0 0 0 {name=M1 model=pmos_slvt nfin=560}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=calb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {560 fins: 23.5 ohm at ss near 0.45 V, where only the PMOS conducts} 70 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 150 0 0 {name=M2 model=nmos_slvt nfin=120}
C {lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 180 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 150 0 0 {name=l7 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {120 fins: helps at ff and tt, weak at ss} 70 140 0 0 0.15 0.15 {}
T {calb inverter} 1000 -120 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 1000 0 0 0 {name=M3 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l10 sig_type=std_logic lab=calb}
C {lab_pin.sym} 980 0 0 0 {name=l11 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {4 fins: static control, 30 fF gate load} 1070 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 150 0 0 {name=M4 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1020 120 0 0 {name=l13 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1020 180 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 150 0 0 {name=l15 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1020 150 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4 fins: static control} 1070 140 0 0 0.15 0.15 {}
