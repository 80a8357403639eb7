v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
rx_bias.sch   Front-end bias, vcm replica and DAC reference
----------------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -250 0 0 {name=p1 lab=iref}
C {opin.sym} -200 -210 0 0 {name=p2 lab=vbn_ctle}
C {opin.sym} -200 -170 0 0 {name=p3 lab=vbn_dac}
C {opin.sym} -200 -130 0 0 {name=p4 lab=vcm}
C {iopin.sym} -200 -90 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
T {CTLE tail reference} 0 -120 0 0 0.25 0.25 {}
T {The CTLE current is set by a resistor, not by iref, so that the load drop I x R holds across rscale.} 0 -90 0 0 0.15 0.15 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{4.4k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vbn_ctle}
T {4.4 kohm: 93 uA at tt, so (vdd - VGS)/R follows rscale} 70 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 0 0 0 {name=M1 model=nmos_slvt nfin=16}
C {lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=vbn_ctle}
C {lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l5 sig_type=std_logic lab=vbn_ctle}
C {lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {16 fins: the tails' current density} 570 -10 0 0 0.15 0.15 {}
C {capa.sym} 1000 0 0 0 {name=C1 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l7 sig_type=std_logic lab=vbn_ctle}
C {lab_pin.sym} 1000 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 pF: filters the tail gate line} 1070 -10 0 0 0.15 0.15 {}
T {vcm replica of a stage-1 half circuit, 1/8 scale} 0 130 0 0 0.25 0.25 {}
C {res.sym} 0 250 0 0 {name=R2 value="\{2640*rscale\}" m=1}
C {lab_pin.sym} 0 220 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 280 0 0 {name=l10 sig_type=std_logic lab=vcm}
T {2640 ohm: eight times the 330 ohm load} 70 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 250 0 0 {name=M2 model=nmos_slvt nfin=24}
C {lab_pin.sym} 520 220 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 280 0 0 {name=l12 sig_type=std_logic lab=srep}
C {lab_pin.sym} 480 250 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 250 0 0 {name=l14 sig_type=std_logic lab=vss}
T {24 fins: one eighth of the input device} 570 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 400 0 0 {name=M3 model=nmos_slvt nfin=16}
C {lab_pin.sym} 520 370 0 0 {name=l15 sig_type=std_logic lab=srep}
C {lab_pin.sym} 520 430 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l17 sig_type=std_logic lab=vbn_ctle}
C {lab_pin.sym} 520 400 0 0 {name=l18 sig_type=std_logic lab=vss}
T {16 fins: one eighth of the tail} 570 390 0 0 0.15 0.15 {}
C {capa.sym} 1000 250 0 0 {name=C2 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 1000 220 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 280 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1 pF: vcm decoupling at the source} 1070 240 0 0 0.15 0.15 {}
T {DAC reference from iref} 0 530 0 0 0.25 0.25 {}
C {asap7/nfet.sym} 0 650 0 0 {name=M4 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 620 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 680 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 650 0 0 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 650 0 0 {name=l24 sig_type=std_logic lab=vss}
T {8 fins: takes the 20 uA reference} 70 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 650 0 0 {name=M5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 520 620 0 0 {name=l25 sig_type=std_logic lab=pd}
C {lab_pin.sym} 520 680 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 650 0 0 {name=l27 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 650 0 0 {name=l28 sig_type=std_logic lab=vss}
T {4 fins: halves iref to 10 uA} 570 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 850 0 0 {name=M6 model=pmos_rvt nfin=4}
C {lab_pin.sym} 20 820 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 850 0 0 {name=l31 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 850 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {4 fins, RVT: its higher VSG matches the VDS of M5 to M4} 70 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 500 850 0 0 {name=M7 model=pmos_rvt nfin=4}
C {lab_pin.sym} 520 820 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 880 0 0 {name=l34 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 480 850 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 520 850 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {4 fins: 1:1 copy into the DAC diode} 570 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 850 0 0 {name=M8 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 820 0 0 {name=l37 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1020 880 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 850 0 0 {name=l39 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1020 850 0 0 {name=l40 sig_type=std_logic lab=vss}
T {4 fins, LVT: fixed DAC reference diode, 10 uA at tt} 1070 840 0 0 0.15 0.15 {}
C {capa.sym} 1500 850 0 0 {name=C3 value="\{500f*cscale\}" m=1}
C {lab_pin.sym} 1500 820 0 0 {name=l41 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1500 880 0 0 {name=l42 sig_type=std_logic lab=vss}
T {500 fF: holds vbn_dac under DAC switching} 1570 840 0 0 0.15 0.15 {}
