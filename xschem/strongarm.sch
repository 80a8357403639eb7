v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
strongarm.sch   StrongARM latch with DAC injection nodes
----------------------------------------------------------------------} -100 -80 0 0 0.3 0.3 {}
C {ipin.sym} -100 60 0 0 {name=p1 lab=inp}
C {ipin.sym} -100 90 0 0 {name=p2 lab=inn}
C {ipin.sym} -100 120 0 0 {name=p3 lab=clk}
C {iopin.sym} -100 150 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 180 0 0 {name=p5 lab=vss}
C {opin.sym} 160 190 0 1 {name=p6 lab=outn}
C {opin.sym} 1040 190 0 0 {name=p7 lab=outp}
C {iopin.sym} 160 250 0 1 {name=p8 lab=injp}
C {iopin.sym} 1040 250 0 0 {name=p9 lab=injn}
C {lab_wire.sym} 380 460 0 1 {name=p10 sig_type=std_logic lab=tailp}
C {lab_wire.sym} 820 460 0 0 {name=p11 sig_type=std_logic lab=tailn}
N 380 130 380 170 {lab=outn}
N 380 170 380 190 {lab=outn}
N 260 190 380 190 {lab=outn}
N 780 170 380 170 {lab=outn}
N 780 100 780 170 {lab=outn}
N 780 170 780 220 {lab=outn}
N 260 190 160 190 {lab=outn}
N 820 130 820 150 {lab=outp}
N 820 150 820 190 {lab=outp}
N 940 190 820 190 {lab=outp}
N 420 150 820 150 {lab=outp}
N 420 100 420 150 {lab=outp}
N 420 150 420 220 {lab=outp}
N 940 190 1040 190 {lab=outp}
N 380 250 380 340 {lab=injp}
N 380 340 380 350 {lab=injp}
N 380 350 380 360 {lab=injp}
N 380 360 380 370 {lab=injp}
N 260 340 380 340 {lab=injp}
N 620 330 620 350 {lab=injp}
N 620 350 380 350 {lab=injp}
N 260 400 300 400 {lab=injp}
N 300 400 300 460 {lab=injp}
N 300 460 260 460 {lab=injp}
N 300 400 300 360 {lab=injp}
N 300 360 380 360 {lab=injp}
N 380 250 160 250 {lab=injp}
N 820 250 820 260 {lab=injn}
N 820 260 820 340 {lab=injn}
N 820 340 820 360 {lab=injn}
N 820 360 820 370 {lab=injn}
N 940 340 820 340 {lab=injn}
N 620 270 620 260 {lab=injn}
N 620 260 820 260 {lab=injn}
N 940 400 900 400 {lab=injn}
N 900 400 900 460 {lab=injn}
N 900 460 940 460 {lab=injn}
N 900 400 900 360 {lab=injn}
N 900 360 820 360 {lab=injn}
N 820 250 1040 250 {lab=injn}
N 380 430 380 460 {lab=tailp}
N 380 460 380 490 {lab=tailp}
N 820 430 820 460 {lab=tailn}
N 820 460 820 490 {lab=tailn}
C {asap7/pfet.sym} 400 100 0 1 {name=M6 model=pmos_slvt nfin=8}
C {lab_pin.sym} 380 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l2 sig_type=std_logic lab=vdd}
T {8 fins: restores the high output} 440 105 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 100 0 0 {name=M7 model=pmos_slvt nfin=8}
C {lab_pin.sym} 820 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {8 fins: matches M6} 640 105 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 220 0 1 {name=M4 model=nmos_slvt nfin=8}
C {lab_pin.sym} 380 220 0 0 {name=l5 sig_type=std_logic lab=vss}
T {8 fins: regeneration speed against output load} 440 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 220 0 0 {name=M5 model=nmos_slvt nfin=8}
C {lab_pin.sym} 820 220 0 1 {name=l6 sig_type=std_logic lab=vss}
T {8 fins: matches M4} 640 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 400 0 1 {name=M1 model=nmos_slvt nfin=16}
C {lab_pin.sym} 420 400 0 1 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 400 0 0 {name=l8 sig_type=std_logic lab=vss}
T {16 fins: 3 sigma offset near 40 mV} 440 405 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 400 0 0 {name=M2 model=nmos_slvt nfin=16}
C {lab_pin.sym} 780 400 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 400 0 1 {name=l10 sig_type=std_logic lab=vss}
T {16 fins: matches M1} 640 405 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 520 0 1 {name=M3 model=nmos_slvt nfin=16}
C {lab_pin.sym} 420 520 0 1 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 550 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 520 0 0 {name=l13 sig_type=std_logic lab=vss}
T {16 fins: one tail per side, its on-resistance keeps the pair linear} 440 525 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 520 0 0 {name=M13 model=nmos_slvt nfin=16}
C {lab_pin.sym} 780 520 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 550 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=l16 sig_type=std_logic lab=vss}
T {16 fins: matches M3} 640 525 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 240 160 0 0 {name=M8 model=pmos_slvt nfin=4}
C {lab_pin.sym} 220 160 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 130 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 160 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {4 fins: output reset within half a cycle} -90 120 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 160 0 1 {name=M9 model=pmos_slvt nfin=4}
C {lab_pin.sym} 980 160 0 1 {name=l20 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 130 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 160 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {4 fins: matches M8} 1010 120 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 240 310 0 0 {name=M10 model=pmos_slvt nfin=12}
C {lab_pin.sym} 220 310 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 280 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 310 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {12 fins: holds injp near vdd against the DAC current} -90 270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 960 310 0 1 {name=M11 model=pmos_slvt nfin=12}
C {lab_pin.sym} 980 310 0 1 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 280 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 310 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {12 fins: matches M10} 1010 270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 300 0 0 {name=M12 model=pmos_slvt nfin=8}
C {lab_pin.sym} 580 300 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 300 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {8 fins: equalises injp and injn in reset against one-sided DAC current} 560 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 240 430 0 0 {name=M15 model=nmos_slvt nfin=11}
C {lab_pin.sym} 220 430 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 260 430 0 1 {name=l32 sig_type=std_logic lab=vss}
T {11 fins, drain and source tied: cancels the Cgd of M2 on injp, so a reset kicks inp and inn alike (least kick at the CTLE output of 8 to 16 fins)} -90 390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 960 430 0 1 {name=M14 model=nmos_slvt nfin=11}
C {lab_pin.sym} 980 430 0 1 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} 940 430 0 0 {name=l34 sig_type=std_logic lab=vss}
T {11 fins: matches M15, cancels the Cgd of M1 on injn} 1010 390 0 0 0.15 0.15 {}
