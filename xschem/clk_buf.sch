v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
clk_buf.sch   Cross-coupled inverter chains for ck0 and ck180
----------------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -250 0 0 {name=p1 lab=ckp}
C {ipin.sym} -200 -210 0 0 {name=p2 lab=ckn}
C {opin.sym} -200 -170 0 0 {name=p3 lab=ck0}
C {opin.sym} -200 -130 0 0 {name=p4 lab=ck180}
C {iopin.sym} -200 -90 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
T {ck0 chain} -100 -120 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 0 0 0 {name=M1 model=pmos_slvt nfin=5}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {5 fins: rise matched to fall} 90 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 100 0 0 {name=M2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 70 0 1 {name=l11 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l13 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 100 0 1 {name=l14 sig_type=std_logic lab=vss}
T {4 fins: under 1 fF on the 50 ohm source} 90 90 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 0 0 0 {name=M3 model=pmos_slvt nfin=12}
C {lab_pin.sym} 420 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l16 sig_type=std_logic lab=a2}
C {lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {12 fins: rise matched to fall} 490 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 100 0 0 {name=M4 model=nmos_slvt nfin=10}
C {lab_pin.sym} 420 70 0 1 {name=l19 sig_type=std_logic lab=a2}
C {lab_pin.sym} 420 130 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l21 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 100 0 1 {name=l22 sig_type=std_logic lab=vss}
T {10 fins: fanout 2.5} 490 90 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 0 0 0 {name=M5 model=pmos_slvt nfin=28}
C {lab_pin.sym} 820 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l24 sig_type=std_logic lab=a3}
C {lab_pin.sym} 780 0 0 0 {name=l25 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {28 fins: rise matched to fall} 890 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 100 0 0 {name=M6 model=nmos_slvt nfin=24}
C {lab_pin.sym} 820 70 0 1 {name=l27 sig_type=std_logic lab=a3}
C {lab_pin.sym} 820 130 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l29 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {24 fins: fanout 2.5 with the coupler} 890 90 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=M7 model=pmos_slvt nfin=64}
C {lab_pin.sym} 1220 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l32 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1180 0 0 0 {name=l33 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1220 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {64 fins: ck0 and ck180 cross at vdd/2} 1290 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 100 0 0 {name=M8 model=nmos_slvt nfin=56}
C {lab_pin.sym} 1220 70 0 1 {name=l35 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1220 130 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l37 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1220 100 0 1 {name=l38 sig_type=std_logic lab=vss}
T {56 fins: 21 fF of StrongARM, latch and wire} 1290 90 0 0 0.15 0.15 {}
T {ck180 chain} -100 380 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 500 0 0 {name=M9 model=pmos_slvt nfin=5}
C {lab_pin.sym} 20 470 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l40 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 500 0 0 {name=l41 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 500 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {5 fins: rise matched to fall} 90 490 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=M10 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l43 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 630 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l45 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 600 0 1 {name=l46 sig_type=std_logic lab=vss}
T {4 fins: under 1 fF on the 50 ohm source} 90 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 500 0 0 {name=M11 model=pmos_slvt nfin=12}
C {lab_pin.sym} 420 470 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 530 0 1 {name=l48 sig_type=std_logic lab=b2}
C {lab_pin.sym} 380 500 0 0 {name=l49 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 500 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {12 fins: rise matched to fall} 490 490 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 600 0 0 {name=M12 model=nmos_slvt nfin=10}
C {lab_pin.sym} 420 570 0 1 {name=l51 sig_type=std_logic lab=b2}
C {lab_pin.sym} 420 630 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l53 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 600 0 1 {name=l54 sig_type=std_logic lab=vss}
T {10 fins: fanout 2.5} 490 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 500 0 0 {name=M13 model=pmos_slvt nfin=28}
C {lab_pin.sym} 820 470 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 530 0 1 {name=l56 sig_type=std_logic lab=b3}
C {lab_pin.sym} 780 500 0 0 {name=l57 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 500 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {28 fins: rise matched to fall} 890 490 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 600 0 0 {name=M14 model=nmos_slvt nfin=24}
C {lab_pin.sym} 820 570 0 1 {name=l59 sig_type=std_logic lab=b3}
C {lab_pin.sym} 820 630 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l61 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 600 0 1 {name=l62 sig_type=std_logic lab=vss}
T {24 fins: fanout 2.5 with the coupler} 890 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 500 0 0 {name=M15 model=pmos_slvt nfin=64}
C {lab_pin.sym} 1220 470 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 530 0 1 {name=l64 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 1180 500 0 0 {name=l65 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1220 500 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {64 fins: ck0 and ck180 cross at vdd/2} 1290 490 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 600 0 0 {name=M16 model=nmos_slvt nfin=56}
C {lab_pin.sym} 1220 570 0 1 {name=l67 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 1220 630 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l69 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1220 600 0 1 {name=l70 sig_type=std_logic lab=vss}
T {56 fins: 21 fF of StrongARM, latch and wire} 1290 590 0 0 0.15 0.15 {}
T {phase coupling} 1600 -120 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 1700 0 0 0 {name=M17 model=pmos_slvt nfin=5}
C {lab_pin.sym} 1720 -30 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l72 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1680 0 0 0 {name=l73 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1720 0 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {5 fins: pairs with the NMOS} 1790 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1700 100 0 0 {name=M18 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1720 70 0 1 {name=l75 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1720 130 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 100 0 0 {name=l77 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1720 100 0 1 {name=l78 sig_type=std_logic lab=vss}
T {4 fins: 40% of the stage} 1790 90 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1700 500 0 0 {name=M19 model=pmos_slvt nfin=5}
C {lab_pin.sym} 1720 470 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 530 0 1 {name=l80 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1680 500 0 0 {name=l81 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1720 500 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {5 fins: pairs with the NMOS} 1790 490 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1700 600 0 0 {name=M20 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1720 570 0 1 {name=l83 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1720 630 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 600 0 0 {name=l85 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1720 600 0 1 {name=l86 sig_type=std_logic lab=vss}
T {4 fins: 40% of the stage} 1790 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2100 0 0 0 {name=M21 model=pmos_slvt nfin=12}
C {lab_pin.sym} 2120 -30 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l88 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2080 0 0 0 {name=l89 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2120 0 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {12 fins: pairs with the NMOS} 2190 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 100 0 0 {name=M22 model=nmos_slvt nfin=10}
C {lab_pin.sym} 2120 70 0 1 {name=l91 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2120 130 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l93 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2120 100 0 1 {name=l94 sig_type=std_logic lab=vss}
T {10 fins: 4 ps input skew to 0.6 ps} 2190 90 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2100 500 0 0 {name=M23 model=pmos_slvt nfin=12}
C {lab_pin.sym} 2120 470 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 530 0 1 {name=l96 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2080 500 0 0 {name=l97 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2120 500 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {12 fins: pairs with the NMOS} 2190 490 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 600 0 0 {name=M24 model=nmos_slvt nfin=10}
C {lab_pin.sym} 2120 570 0 1 {name=l99 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2120 630 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 600 0 0 {name=l101 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2120 600 0 1 {name=l102 sig_type=std_logic lab=vss}
T {10 fins: 4 ps input skew to 0.6 ps} 2190 590 0 0 0.15 0.15 {}
T {ck180 balance load} 1600 880 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 1700 1000 0 0 {name=M25 model=pmos_slvt nfin=32}
C {lab_pin.sym} 1720 970 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1030 0 1 {name=l104 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1680 1000 0 0 {name=l105 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 1720 1000 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {32 fins: its four reset PMOS} 1790 990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1700 1100 0 0 {name=M26 model=nmos_slvt nfin=24}
C {lab_pin.sym} 1720 1070 0 1 {name=l107 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1720 1130 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1100 0 0 {name=l109 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 1720 1100 0 1 {name=l110 sig_type=std_logic lab=vss}
T {24 fins: the third StrongARM tail on ck0} 1790 1090 0 0 0.15 0.15 {}
