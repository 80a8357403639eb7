v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------
* mux_latch.sch   Clocked 2:1 mux merged with the decision latch
* ----------------------------------------------------------------------} -40 -200 0 0 0.3 0.3 {}
T {Each branch enable is clk and sel (or selb) formed ahead of a two-high stack.
While clk is low every enable is off, so a select that changes during
the hold never reaches x. Tie sel high and selb low for a plain latch.} -40 -120 0 0 0.2 0.2 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {ipin.sym} 0 30 0 0 {name=p2 lab=b}
C {ipin.sym} 0 60 0 0 {name=p3 lab=sel}
C {ipin.sym} 0 90 0 0 {name=p4 lab=selb}
C {ipin.sym} 0 120 0 0 {name=p5 lab=clk}
C {opin.sym} 0 150 0 0 {name=p6 lab=q}
C {opin.sym} 0 180 0 0 {name=p7 lab=qb}
C {iopin.sym} 0 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p9 lab=vss}
C {asap7/nfet.sym} 250 0 0 0 {name=Mna model=nmos_slvt nfin=4}
C {lab_pin.sym} 270 -30 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} 230 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 270 30 0 1 {name=l3 sig_type=std_logic lab=na}
C {lab_pin.sym} 270 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {4 fins: next to x so the late data switch last, 8 fins on each SR latch} 190 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 580 0 0 0 {name=Mnga model=nmos_slvt nfin=4}
C {lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=na}
C {lab_pin.sym} 560 0 0 0 {name=l6 sig_type=std_logic lab=ga}
C {lab_pin.sym} 600 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 fins: enable (clk and sel), matches the data device in the stack} 520 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 910 0 0 0 {name=Mnb model=nmos_slvt nfin=4}
C {lab_pin.sym} 930 -30 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 890 0 0 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 930 30 0 1 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 930 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {4 fins: next to x so the late data switch last, 8 fins on each SR latch} 850 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 0 0 0 {name=Mngb model=nmos_slvt nfin=4}
C {lab_pin.sym} 1260 -30 0 1 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1260 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4 fins: enable (clk and selb), matches the data device in the stack} 1180 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 250 170 0 0 {name=Mpa model=pmos_slvt nfin=4}
C {lab_pin.sym} 270 140 0 1 {name=l17 sig_type=std_logic lab=pa}
C {lab_pin.sym} 230 170 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 270 200 0 1 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 270 170 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {4 fins: next to x so the late data switch last, 8 fins on each SR latch} 190 215 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 580 170 0 0 {name=Mpga model=pmos_slvt nfin=4}
C {lab_pin.sym} 600 140 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 170 0 0 {name=l22 sig_type=std_logic lab=gab}
C {lab_pin.sym} 600 200 0 1 {name=l23 sig_type=std_logic lab=pa}
C {lab_pin.sym} 600 170 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {4 fins: enable (clk and sel), matches the data device in the stack} 520 215 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 910 170 0 0 {name=Mpb model=pmos_slvt nfin=4}
C {lab_pin.sym} 930 140 0 1 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 890 170 0 0 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 930 200 0 1 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 930 170 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {4 fins: next to x so the late data switch last, 8 fins on each SR latch} 850 215 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 170 0 0 {name=Mpgb model=pmos_slvt nfin=4}
C {lab_pin.sym} 1260 140 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 170 0 0 {name=l30 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 1260 200 0 1 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1260 170 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {4 fins: enable (clk and selb), matches the data device in the stack} 1180 215 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 250 340 0 0 {name=Mnaa model=nmos_slvt nfin=2}
C {lab_pin.sym} 270 310 0 1 {name=l33 sig_type=std_logic lab=gab}
C {lab_pin.sym} 230 340 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 270 370 0 1 {name=l35 sig_type=std_logic lab=sa}
C {lab_pin.sym} 270 340 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: series pair of the enable nand, opens the branch} 190 385 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 580 340 0 0 {name=Mnas model=nmos_slvt nfin=2}
C {lab_pin.sym} 600 310 0 1 {name=l37 sig_type=std_logic lab=sa}
C {lab_pin.sym} 560 340 0 0 {name=l38 sig_type=std_logic lab=sel}
C {lab_pin.sym} 600 370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 340 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2 fins: series pair of the enable nand, opens the branch} 520 385 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 910 340 0 0 {name=Mpaa model=pmos_slvt nfin=1}
C {lab_pin.sym} 930 310 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 890 340 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 930 370 0 1 {name=l43 sig_type=std_logic lab=gab}
C {lab_pin.sym} 930 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin: slow pull-up closes the p branch late, shorter set-up} 850 385 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 340 0 0 {name=Mpas model=pmos_slvt nfin=1}
C {lab_pin.sym} 1260 310 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 340 0 0 {name=l46 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1260 370 0 1 {name=l47 sig_type=std_logic lab=gab}
C {lab_pin.sym} 1260 340 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: sel pull-up, matches the clk pull-up} 1180 385 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 250 510 0 0 {name=Mnba model=nmos_slvt nfin=2}
C {lab_pin.sym} 270 480 0 1 {name=l49 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 230 510 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 270 540 0 1 {name=l51 sig_type=std_logic lab=sb}
C {lab_pin.sym} 270 510 0 1 {name=l52 sig_type=std_logic lab=vss}
T {2 fins: series pair of the enable nand, opens the branch} 190 555 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 580 510 0 0 {name=Mnbs model=nmos_slvt nfin=2}
C {lab_pin.sym} 600 480 0 1 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} 560 510 0 0 {name=l54 sig_type=std_logic lab=selb}
C {lab_pin.sym} 600 540 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 510 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2 fins: series pair of the enable nand, opens the branch} 520 555 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 910 510 0 0 {name=Mpba model=pmos_slvt nfin=1}
C {lab_pin.sym} 930 480 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 890 510 0 0 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 930 540 0 1 {name=l59 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 930 510 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: slow pull-up closes the p branch late, shorter set-up} 850 555 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 510 0 0 {name=Mpbs model=pmos_slvt nfin=1}
C {lab_pin.sym} 1260 480 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 510 0 0 {name=l62 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1260 540 0 1 {name=l63 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 1260 510 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: selb pull-up, matches the clk pull-up} 1180 555 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 250 680 0 0 {name=Mnia model=nmos_slvt nfin=2}
C {lab_pin.sym} 270 650 0 1 {name=l65 sig_type=std_logic lab=ga}
C {lab_pin.sym} 230 680 0 0 {name=l66 sig_type=std_logic lab=gab}
C {lab_pin.sym} 270 710 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 680 0 1 {name=l68 sig_type=std_logic lab=vss}
T {2 fins: drives the 4-fin n enable and a keeper gate} 190 725 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 580 680 0 0 {name=Mpia model=pmos_slvt nfin=2}
C {lab_pin.sym} 600 650 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 680 0 0 {name=l70 sig_type=std_logic lab=gab}
C {lab_pin.sym} 600 710 0 1 {name=l71 sig_type=std_logic lab=ga}
C {lab_pin.sym} 600 680 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {2 fins: drives the 4-fin n enable and a keeper gate} 520 725 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 910 680 0 0 {name=Mnib model=nmos_slvt nfin=2}
C {lab_pin.sym} 930 650 0 1 {name=l73 sig_type=std_logic lab=gb}
C {lab_pin.sym} 890 680 0 0 {name=l74 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 930 710 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 680 0 1 {name=l76 sig_type=std_logic lab=vss}
T {2 fins: drives the 4-fin n enable and a keeper gate} 850 725 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 680 0 0 {name=Mpib model=pmos_slvt nfin=2}
C {lab_pin.sym} 1260 650 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 680 0 0 {name=l78 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 1260 710 0 1 {name=l79 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1260 680 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {2 fins: drives the 4-fin n enable and a keeper gate} 1180 725 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 250 850 0 0 {name=Mqn model=nmos_slvt nfin=6}
C {lab_pin.sym} 270 820 0 1 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 230 850 0 0 {name=l82 sig_type=std_logic lab=x}
C {lab_pin.sym} 270 880 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 850 0 1 {name=l84 sig_type=std_logic lab=vss}
T {6 fins: q drives about 3 fF of selects, latch and wire} 190 895 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 580 850 0 0 {name=Mqp model=pmos_slvt nfin=6}
C {lab_pin.sym} 600 820 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 850 0 0 {name=l86 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 880 0 1 {name=l87 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 850 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {6 fins: q drives about 3 fF of selects, latch and wire} 520 895 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 910 850 0 0 {name=Mqbn model=nmos_slvt nfin=3}
C {lab_pin.sym} 930 820 0 1 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 890 850 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 930 880 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 850 0 1 {name=l92 sig_type=std_logic lab=vss}
T {3 fins: qb drives only selb and its wire} 850 895 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 850 0 0 {name=Mqbp model=pmos_slvt nfin=3}
C {lab_pin.sym} 1260 820 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 850 0 0 {name=l94 sig_type=std_logic lab=q}
C {lab_pin.sym} 1260 880 0 1 {name=l95 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1260 850 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {3 fins: qb drives only selb and its wire} 1180 895 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 250 1020 0 0 {name=Mkpq model=pmos_slvt nfin=1}
C {lab_pin.sym} 270 990 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 1020 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 270 1050 0 1 {name=l99 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 270 1020 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {1 fin: keeper, on only while both branches are off} 190 1065 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 580 1020 0 0 {name=Mkpa model=pmos_slvt nfin=1}
C {lab_pin.sym} 600 990 0 1 {name=l101 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 560 1020 0 0 {name=l102 sig_type=std_logic lab=ga}
C {lab_pin.sym} 600 1050 0 1 {name=l103 sig_type=std_logic lab=kp2}
C {lab_pin.sym} 600 1020 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {1 fin: keeper, on only while both branches are off} 520 1065 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 910 1020 0 0 {name=Mkpb model=pmos_slvt nfin=1}
C {lab_pin.sym} 930 990 0 1 {name=l105 sig_type=std_logic lab=kp2}
C {lab_pin.sym} 890 1020 0 0 {name=l106 sig_type=std_logic lab=gb}
C {lab_pin.sym} 930 1050 0 1 {name=l107 sig_type=std_logic lab=x}
C {lab_pin.sym} 930 1020 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {1 fin: keeper, on only while both branches are off} 850 1065 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 1020 0 0 {name=Mkna model=nmos_slvt nfin=1}
C {lab_pin.sym} 1260 990 0 1 {name=l109 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 1020 0 0 {name=l110 sig_type=std_logic lab=gab}
C {lab_pin.sym} 1260 1050 0 1 {name=l111 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 1260 1020 0 1 {name=l112 sig_type=std_logic lab=vss}
T {1 fin: keeper, on only while both branches are off} 1180 1065 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 250 1190 0 0 {name=Mknb model=nmos_slvt nfin=1}
C {lab_pin.sym} 270 1160 0 1 {name=l113 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 230 1190 0 0 {name=l114 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 270 1220 0 1 {name=l115 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 270 1190 0 1 {name=l116 sig_type=std_logic lab=vss}
T {1 fin: keeper, on only while both branches are off} 190 1235 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 580 1190 0 0 {name=Mknq model=nmos_slvt nfin=1}
C {lab_pin.sym} 600 1160 0 1 {name=l117 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 560 1190 0 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 1220 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1190 0 1 {name=l120 sig_type=std_logic lab=vss}
T {1 fin: keeper, on only while both branches are off} 520 1235 0 0 0.15 0.15 {}
