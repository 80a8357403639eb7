v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------
* div2.sch   Static divide-by-two without reset
* ----------------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -250 0 0 {name=p1 lab=clk}
C {opin.sym} -200 -210 0 0 {name=p2 lab=q}
C {opin.sym} -200 -170 0 0 {name=p3 lab=qb}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -90 0 0 {name=p5 lab=vss}
T {clock inverter} -100 -120 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 0 0 0 {name=M1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: clk pin totals 8 fins, as a mux_latch clock} 70 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 100 0 0 {name=M2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: matched to the PMOS} 70 90 0 0 0.15 0.15 {}
T {master latch, transparent while clk is low} -100 380 0 0 0.25 0.25 {}
C {asap7/nfet.sym} 0 500 0 0 {name=M3 model=nmos_slvt nfin=2}
C {lab_pin.sym} 20 470 0 0 {name=l9 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 530 0 0 {name=l10 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 500 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 500 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: input gate, passes the low level} 70 490 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 600 0 0 {name=M4 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 630 0 0 {name=l14 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 600 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2 fins: passes the high level} 70 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 500 500 0 0 {name=M5 model=pmos_slvt nfin=2}
C {lab_pin.sym} 520 470 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 530 0 0 {name=l18 sig_type=std_logic lab=mb}
C {lab_pin.sym} 480 500 0 0 {name=l19 sig_type=std_logic lab=m}
C {lab_pin.sym} 520 500 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {2 fins: drives the slave gate} 570 490 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 600 0 0 {name=M6 model=nmos_slvt nfin=2}
C {lab_pin.sym} 520 570 0 0 {name=l21 sig_type=std_logic lab=mb}
C {lab_pin.sym} 520 630 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l23 sig_type=std_logic lab=m}
C {lab_pin.sym} 520 600 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: matched to the PMOS} 570 590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 500 0 0 {name=M7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 470 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 530 0 0 {name=l26 sig_type=std_logic lab=m}
C {lab_pin.sym} 980 500 0 0 {name=l27 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 500 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin RVT: keeper, overdriven by the input gate} 1070 490 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 600 0 0 {name=M8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1020 570 0 0 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 1020 630 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l31 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 600 0 0 {name=l32 sig_type=std_logic lab=vss}
T {1 fin RVT: keeper, overdriven by the input gate} 1070 590 0 0 0.15 0.15 {}
T {slave latch, transparent while clk is high} -100 880 0 0 0.25 0.25 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=M9 model=nmos_slvt nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l33 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1030 0 0 {name=l34 sig_type=std_logic lab=mb}
C {lab_pin.sym} -20 1000 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1000 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: slave gate} 70 990 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 1100 0 0 {name=M10 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 1070 0 0 {name=l37 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 1130 0 0 {name=l38 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 1100 0 0 {name=l39 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1100 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {2 fins: passes the high level} 70 1090 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 500 1000 0 0 {name=M11 model=pmos_slvt nfin=2}
C {lab_pin.sym} 520 970 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1030 0 0 {name=l42 sig_type=std_logic lab=sx}
C {lab_pin.sym} 480 1000 0 0 {name=l43 sig_type=std_logic lab=s}
C {lab_pin.sym} 520 1000 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {2 fins: drives the qb buffer} 570 990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 1100 0 0 {name=M12 model=nmos_slvt nfin=2}
C {lab_pin.sym} 520 1070 0 0 {name=l45 sig_type=std_logic lab=sx}
C {lab_pin.sym} 520 1130 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1100 0 0 {name=l47 sig_type=std_logic lab=s}
C {lab_pin.sym} 520 1100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {2 fins: matched to the PMOS} 570 1090 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 1000 0 0 {name=M13 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 970 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1030 0 0 {name=l50 sig_type=std_logic lab=s}
C {lab_pin.sym} 980 1000 0 0 {name=l51 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1020 1000 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {1 fin RVT: keeper, overdriven by the slave gate} 1070 990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 1100 0 0 {name=M14 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1020 1070 0 0 {name=l53 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 1130 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1100 0 0 {name=l55 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1020 1100 0 0 {name=l56 sig_type=std_logic lab=vss}
T {1 fin RVT: keeper, overdriven by the slave gate} 1070 1090 0 0 0.15 0.15 {}
T {outputs} -100 1380 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 1500 0 0 {name=M15 model=pmos_slvt nfin=6}
C {lab_pin.sym} 20 1470 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l58 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1500 0 0 {name=l59 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1500 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {6 fins: up to six flop clocks, a divider and 2 fF} 70 1490 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1600 0 0 {name=M16 model=nmos_slvt nfin=6}
C {lab_pin.sym} 20 1570 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1630 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l63 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {6 fins: matched to the PMOS} 70 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 500 1500 0 0 {name=M17 model=pmos_slvt nfin=6}
C {lab_pin.sym} 520 1470 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1530 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 480 1500 0 0 {name=l67 sig_type=std_logic lab=sx}
C {lab_pin.sym} 520 1500 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {6 fins: up to twelve flop clocks and 2 fF} 570 1490 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 1600 0 0 {name=M18 model=nmos_slvt nfin=6}
C {lab_pin.sym} 520 1570 0 0 {name=l69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 1630 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1600 0 0 {name=l71 sig_type=std_logic lab=sx}
C {lab_pin.sym} 520 1600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {6 fins: matched to the PMOS} 570 1590 0 0 0.15 0.15 {}
