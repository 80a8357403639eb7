v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
thr_dac.sch   Sign and 6-bit magnitude threshold DAC
----------------------------------------------------------------------} -400 -1400 0 0 0.3 0.3 {}
T {Sign and thermometer decoder} -400 -1250 0 0 0.25 0.25 {}
C {ipin.sym} -400 -1150 0 0 {name=p1 lab=s}
C {ipin.sym} -400 -1110 0 0 {name=p2 lab=m5}
C {ipin.sym} -400 -1070 0 0 {name=p3 lab=m4}
C {ipin.sym} -400 -1030 0 0 {name=p4 lab=m3}
C {ipin.sym} -400 -990 0 0 {name=p5 lab=m2}
C {ipin.sym} -400 -950 0 0 {name=p6 lab=m1}
C {ipin.sym} -400 -910 0 0 {name=p7 lab=m0}
T {1-fin lvt gates: they switch only on a code change} -120 -1200 0 0 0.15 0.15 {}
C {asap7/pfet.sym} -100 -1120 0 0 {name=M1 model=pmos_lvt nfin=1}
C {lab_pin.sym} -80 -1120 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -1120 0 0 {name=l2 sig_type=std_logic lab=s}
C {asap7/nfet.sym} -100 -1000 0 0 {name=M2 model=nmos_lvt nfin=1}
C {lab_pin.sym} -80 -1000 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -1000 0 0 {name=l4 sig_type=std_logic lab=s}
C {lab_pin.sym} -80 -1150 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -970 0 0 {name=l6 sig_type=std_logic lab=vss}
N -80 -1090 -80 -1060 {}
N -80 -1030 -80 -1060 {}
N -80 -1060 -20 -1060 {}
C {lab_pin.sym} -20 -1060 2 0 {name=l7 sig_type=std_logic lab=sb}
C {asap7/pfet.sym} 210 -1120 0 0 {name=M3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 230 -1120 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 -1120 0 0 {name=l9 sig_type=std_logic lab=m5}
C {asap7/pfet.sym} 210 -1020 0 0 {name=M4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 230 -1020 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 -1020 0 0 {name=l11 sig_type=std_logic lab=m4}
N 230 -1090 230 -1050 {}
C {asap7/nfet.sym} 210 -900 0 0 {name=M5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 230 -900 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 190 -900 0 0 {name=l13 sig_type=std_logic lab=m5}
C {asap7/nfet.sym} 320 -900 0 0 {name=M6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 -900 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -900 0 0 {name=l15 sig_type=std_logic lab=m4}
N 230 -930 340 -930 {}
N 230 -870 340 -870 {}
C {lab_pin.sym} 230 -1150 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 -870 0 0 {name=l17 sig_type=std_logic lab=vss}
N 230 -990 230 -960 {}
N 230 -930 230 -960 {}
N 230 -960 290 -960 {}
C {lab_pin.sym} 290 -960 2 0 {name=l18 sig_type=std_logic lab=t1b}
C {asap7/pfet.sym} 630 -1120 0 0 {name=M7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 650 -1120 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 610 -1120 0 0 {name=l20 sig_type=std_logic lab=m5}
C {asap7/nfet.sym} 630 -1000 0 0 {name=M8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 650 -1000 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 610 -1000 0 0 {name=l22 sig_type=std_logic lab=m5}
C {lab_pin.sym} 650 -1150 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 -970 0 0 {name=l24 sig_type=std_logic lab=vss}
N 650 -1090 650 -1060 {}
N 650 -1030 650 -1060 {}
N 650 -1060 710 -1060 {}
C {lab_pin.sym} 710 -1060 2 0 {name=l25 sig_type=std_logic lab=t2b}
C {asap7/pfet.sym} 940 -1120 0 0 {name=M9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 960 -1120 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -1120 0 0 {name=l27 sig_type=std_logic lab=m5}
C {asap7/pfet.sym} 1050 -1120 0 0 {name=M10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1070 -1120 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 -1120 0 0 {name=l29 sig_type=std_logic lab=m4}
N 960 -1150 1070 -1150 {}
N 960 -1090 1070 -1090 {}
C {asap7/nfet.sym} 940 -1000 0 0 {name=M11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 960 -1000 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -1000 0 0 {name=l31 sig_type=std_logic lab=m5}
C {asap7/nfet.sym} 940 -900 0 0 {name=M12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 960 -900 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -900 0 0 {name=l33 sig_type=std_logic lab=m4}
N 960 -970 960 -930 {}
C {lab_pin.sym} 960 -1150 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -870 0 0 {name=l35 sig_type=std_logic lab=vss}
N 960 -1090 960 -1060 {}
N 960 -1030 960 -1060 {}
N 960 -1060 1020 -1060 {}
C {lab_pin.sym} 1020 -1060 2 0 {name=l36 sig_type=std_logic lab=t3b}
C {asap7/pfet.sym} 1360 -1120 0 0 {name=M13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1380 -1120 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -1120 0 0 {name=l38 sig_type=std_logic lab=m3}
C {asap7/nfet.sym} 1360 -1000 0 0 {name=M14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 -1000 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -1000 0 0 {name=l40 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1380 -1150 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -970 0 0 {name=l42 sig_type=std_logic lab=vss}
N 1380 -1090 1380 -1060 {}
N 1380 -1030 1380 -1060 {}
N 1380 -1060 1440 -1060 {}
C {lab_pin.sym} 1440 -1060 2 0 {name=l43 sig_type=std_logic lab=m3b}
C {asap7/pfet.sym} 1670 -1120 0 0 {name=M15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1690 -1120 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 -1120 0 0 {name=l45 sig_type=std_logic lab=m2}
C {asap7/nfet.sym} 1670 -1000 0 0 {name=M16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1690 -1000 2 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 -1000 0 0 {name=l47 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1690 -1150 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1690 -970 0 0 {name=l49 sig_type=std_logic lab=vss}
N 1690 -1090 1690 -1060 {}
N 1690 -1030 1690 -1060 {}
N 1690 -1060 1750 -1060 {}
C {lab_pin.sym} 1750 -1060 2 0 {name=l50 sig_type=std_logic lab=m2b}
C {asap7/pfet.sym} 1980 -1120 0 0 {name=M17 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2000 -1120 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 -1120 0 0 {name=l52 sig_type=std_logic lab=m1}
C {asap7/nfet.sym} 1980 -1000 0 0 {name=M18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2000 -1000 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 -1000 0 0 {name=l54 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2000 -1150 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -970 0 0 {name=l56 sig_type=std_logic lab=vss}
N 2000 -1090 2000 -1060 {}
N 2000 -1030 2000 -1060 {}
N 2000 -1060 2060 -1060 {}
C {lab_pin.sym} 2060 -1060 2 0 {name=l57 sig_type=std_logic lab=m1b}
C {asap7/pfet.sym} 2290 -1120 0 0 {name=M19 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2310 -1120 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 -1120 0 0 {name=l59 sig_type=std_logic lab=m0}
C {asap7/nfet.sym} 2290 -1000 0 0 {name=M20 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2310 -1000 2 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 -1000 0 0 {name=l61 sig_type=std_logic lab=m0}
C {lab_pin.sym} 2310 -1150 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2310 -970 0 0 {name=l63 sig_type=std_logic lab=vss}
N 2310 -1090 2310 -1060 {}
N 2310 -1030 2310 -1060 {}
N 2310 -1060 2370 -1060 {}
C {lab_pin.sym} 2370 -1060 2 0 {name=l64 sig_type=std_logic lab=m0b}
T {Unit sources, one bank per integrating node} -900 -870 0 0 0.25 0.25 {}
T {Unit: nmos_slvt 4 fins over 250k x rscale. 0.33 to 0.40 V across the resistor puts a unit's sigma near 4% (30 mV/sqrt(fins) on the device, none on the resistor),} -900 -830 0 0 0.15 0.15 {}
T {so the 16-unit segment against 15 binary units (sigma sqrt(31) units) keeps its step rising by 4.5 sigma.} -900 -805 0 0 0.15 0.15 {}
T {Both banks see the same switches at every code and their gates never leave vbn_dac. The sign grounds the rail of one bank and lifts the other to vdd, which turns its units off.} -900 -780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 -400 0 0 {name=M21 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 -400 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l66 sig_type=std_logic lab=t1b}
N 20 -430 20 -650 {}
C {asap7/nfet.sym} 0 -270 0 0 {name=M22 model=nmos_slvt nfin=64}
C {lab_pin.sym} 20 -270 2 0 {name=l67 sig_type=std_logic lab=vss}
T {64 fins: 16 units} 45 -262 0 0 0.15 0.15 {}
N 20 -370 20 -335 {}
N 20 -335 20 -300 {}
N 20 -335 120 -335 {}
N 120 -370 120 -335 {}
N -20 -270 -40 -270 {}
N -40 -270 -40 -200 {}
C {res.sym} 20 -110 0 0 {name=R1 value="\{15.625k*rscale\}" m=1}
T {15.625k} 40 -118 0 0 0.15 0.15 {}
N 20 -240 20 -140 {}
N 20 -80 20 130 {}
C {asap7/pfet.sym} 240 -400 0 0 {name=M23 model=pmos_lvt nfin=4}
C {lab_pin.sym} 260 -400 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -400 0 0 {name=l69 sig_type=std_logic lab=t1b}
N 260 -430 260 -620 {}
C {asap7/nfet.sym} 240 -270 0 0 {name=M24 model=nmos_slvt nfin=64}
C {lab_pin.sym} 260 -270 2 0 {name=l70 sig_type=std_logic lab=vss}
N 260 -370 260 -335 {}
N 260 -335 260 -300 {}
N 260 -335 360 -335 {}
N 360 -370 360 -335 {}
N 220 -270 200 -270 {}
N 200 -270 200 -200 {}
C {res.sym} 260 -110 0 0 {name=R2 value="\{15.625k*rscale\}" m=1}
N 260 -240 260 -140 {}
N 260 -80 260 160 {}
T {Output switch to the integrating node and dump switch to vdd, pmos_lvt, 1 fin per 4 units, at least 1: from 4 units up every unit sees the same switch drop and drain voltage. No series stack below 4 units, because a stack's inner node floats when it is off} 0 -530 0 0 0.15 0.15 {}
T {The unit conducts at every code, into its node or into vdd, so its drain never collapses and a code change needs no recharge} 0 -505 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 -400 0 0 {name=M25 model=pmos_lvt nfin=4}
C {lab_pin.sym} 500 -400 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -400 0 0 {name=l72 sig_type=std_logic lab=t2b}
N 500 -430 500 -650 {}
C {asap7/nfet.sym} 480 -270 0 0 {name=M26 model=nmos_slvt nfin=64}
C {lab_pin.sym} 500 -270 2 0 {name=l73 sig_type=std_logic lab=vss}
T {64 fins: 16 units} 525 -262 0 0 0.15 0.15 {}
N 500 -370 500 -335 {}
N 500 -335 500 -300 {}
N 500 -335 600 -335 {}
N 600 -370 600 -335 {}
N 460 -270 440 -270 {}
N 440 -270 440 -200 {}
C {res.sym} 500 -110 0 0 {name=R3 value="\{15.625k*rscale\}" m=1}
T {15.625k} 520 -118 0 0 0.15 0.15 {}
N 500 -240 500 -140 {}
N 500 -80 500 130 {}
C {asap7/pfet.sym} 720 -400 0 0 {name=M27 model=pmos_lvt nfin=4}
C {lab_pin.sym} 740 -400 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -400 0 0 {name=l75 sig_type=std_logic lab=t2b}
N 740 -430 740 -620 {}
C {asap7/nfet.sym} 720 -270 0 0 {name=M28 model=nmos_slvt nfin=64}
C {lab_pin.sym} 740 -270 2 0 {name=l76 sig_type=std_logic lab=vss}
N 740 -370 740 -335 {}
N 740 -335 740 -300 {}
N 740 -335 840 -335 {}
N 840 -370 840 -335 {}
N 700 -270 680 -270 {}
N 680 -270 680 -200 {}
C {res.sym} 740 -110 0 0 {name=R4 value="\{15.625k*rscale\}" m=1}
N 740 -240 740 -140 {}
N 740 -80 740 160 {}
C {asap7/pfet.sym} 960 -400 0 0 {name=M29 model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 -400 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -400 0 0 {name=l78 sig_type=std_logic lab=t3b}
N 980 -430 980 -650 {}
C {asap7/nfet.sym} 960 -270 0 0 {name=M30 model=nmos_slvt nfin=64}
C {lab_pin.sym} 980 -270 2 0 {name=l79 sig_type=std_logic lab=vss}
T {64 fins: 16 units} 1005 -262 0 0 0.15 0.15 {}
N 980 -370 980 -335 {}
N 980 -335 980 -300 {}
N 980 -335 1080 -335 {}
N 1080 -370 1080 -335 {}
N 940 -270 920 -270 {}
N 920 -270 920 -200 {}
C {res.sym} 980 -110 0 0 {name=R5 value="\{15.625k*rscale\}" m=1}
T {15.625k} 1000 -118 0 0 0.15 0.15 {}
N 980 -240 980 -140 {}
N 980 -80 980 130 {}
C {asap7/pfet.sym} 1200 -400 0 0 {name=M31 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1220 -400 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l81 sig_type=std_logic lab=t3b}
N 1220 -430 1220 -620 {}
C {asap7/nfet.sym} 1200 -270 0 0 {name=M32 model=nmos_slvt nfin=64}
C {lab_pin.sym} 1220 -270 2 0 {name=l82 sig_type=std_logic lab=vss}
N 1220 -370 1220 -335 {}
N 1220 -335 1220 -300 {}
N 1220 -335 1320 -335 {}
N 1320 -370 1320 -335 {}
N 1180 -270 1160 -270 {}
N 1160 -270 1160 -200 {}
C {res.sym} 1220 -110 0 0 {name=R6 value="\{15.625k*rscale\}" m=1}
N 1220 -240 1220 -140 {}
N 1220 -80 1220 160 {}
C {asap7/pfet.sym} 1440 -400 0 0 {name=M33 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1460 -400 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -400 0 0 {name=l84 sig_type=std_logic lab=m3b}
N 1460 -430 1460 -650 {}
C {asap7/nfet.sym} 1440 -270 0 0 {name=M34 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1460 -270 2 0 {name=l85 sig_type=std_logic lab=vss}
T {32 fins: 8 units} 1485 -262 0 0 0.15 0.15 {}
N 1460 -370 1460 -335 {}
N 1460 -335 1460 -300 {}
N 1460 -335 1560 -335 {}
N 1560 -370 1560 -335 {}
N 1420 -270 1400 -270 {}
N 1400 -270 1400 -200 {}
C {res.sym} 1460 -110 0 0 {name=R7 value="\{31.25k*rscale\}" m=1}
T {31.25k} 1480 -118 0 0 0.15 0.15 {}
N 1460 -240 1460 -140 {}
N 1460 -80 1460 130 {}
C {asap7/pfet.sym} 1680 -400 0 0 {name=M35 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 -400 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -400 0 0 {name=l87 sig_type=std_logic lab=m3b}
N 1700 -430 1700 -620 {}
C {asap7/nfet.sym} 1680 -270 0 0 {name=M36 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1700 -270 2 0 {name=l88 sig_type=std_logic lab=vss}
N 1700 -370 1700 -335 {}
N 1700 -335 1700 -300 {}
N 1700 -335 1800 -335 {}
N 1800 -370 1800 -335 {}
N 1660 -270 1640 -270 {}
N 1640 -270 1640 -200 {}
C {res.sym} 1700 -110 0 0 {name=R8 value="\{31.25k*rscale\}" m=1}
N 1700 -240 1700 -140 {}
N 1700 -80 1700 160 {}
C {asap7/pfet.sym} 1920 -400 0 0 {name=M37 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1940 -400 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -400 0 0 {name=l90 sig_type=std_logic lab=m2b}
N 1940 -430 1940 -650 {}
C {asap7/nfet.sym} 1920 -270 0 0 {name=M38 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1940 -270 2 0 {name=l91 sig_type=std_logic lab=vss}
T {16 fins: 4 units} 1965 -262 0 0 0.15 0.15 {}
N 1940 -370 1940 -335 {}
N 1940 -335 1940 -300 {}
N 1940 -335 2040 -335 {}
N 2040 -370 2040 -335 {}
N 1900 -270 1880 -270 {}
N 1880 -270 1880 -200 {}
C {res.sym} 1940 -110 0 0 {name=R9 value="\{62.5k*rscale\}" m=1}
T {62.5k} 1960 -118 0 0 0.15 0.15 {}
N 1940 -240 1940 -140 {}
N 1940 -80 1940 130 {}
C {asap7/pfet.sym} 2160 -400 0 0 {name=M39 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2180 -400 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 -400 0 0 {name=l93 sig_type=std_logic lab=m2b}
N 2180 -430 2180 -620 {}
C {asap7/nfet.sym} 2160 -270 0 0 {name=M40 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2180 -270 2 0 {name=l94 sig_type=std_logic lab=vss}
N 2180 -370 2180 -335 {}
N 2180 -335 2180 -300 {}
N 2180 -335 2280 -335 {}
N 2280 -370 2280 -335 {}
N 2140 -270 2120 -270 {}
N 2120 -270 2120 -200 {}
C {res.sym} 2180 -110 0 0 {name=R10 value="\{62.5k*rscale\}" m=1}
N 2180 -240 2180 -140 {}
N 2180 -80 2180 160 {}
C {asap7/pfet.sym} 2400 -400 0 0 {name=M41 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2420 -400 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l96 sig_type=std_logic lab=m1b}
N 2420 -430 2420 -650 {}
C {asap7/nfet.sym} 2400 -270 0 0 {name=M42 model=nmos_slvt nfin=8}
C {lab_pin.sym} 2420 -270 2 0 {name=l97 sig_type=std_logic lab=vss}
T {8 fins: 2 units} 2445 -262 0 0 0.15 0.15 {}
N 2420 -370 2420 -335 {}
N 2420 -335 2420 -300 {}
N 2420 -335 2520 -335 {}
N 2520 -370 2520 -335 {}
N 2380 -270 2360 -270 {}
N 2360 -270 2360 -200 {}
C {res.sym} 2420 -110 0 0 {name=R11 value="\{125k*rscale\}" m=1}
T {125k} 2440 -118 0 0 0.15 0.15 {}
N 2420 -240 2420 -140 {}
N 2420 -80 2420 130 {}
C {asap7/pfet.sym} 2640 -400 0 0 {name=M43 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2660 -400 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -400 0 0 {name=l99 sig_type=std_logic lab=m1b}
N 2660 -430 2660 -620 {}
C {asap7/nfet.sym} 2640 -270 0 0 {name=M44 model=nmos_slvt nfin=8}
C {lab_pin.sym} 2660 -270 2 0 {name=l100 sig_type=std_logic lab=vss}
N 2660 -370 2660 -335 {}
N 2660 -335 2660 -300 {}
N 2660 -335 2760 -335 {}
N 2760 -370 2760 -335 {}
N 2620 -270 2600 -270 {}
N 2600 -270 2600 -200 {}
C {res.sym} 2660 -110 0 0 {name=R12 value="\{125k*rscale\}" m=1}
N 2660 -240 2660 -140 {}
N 2660 -80 2660 160 {}
C {asap7/pfet.sym} 2880 -400 0 0 {name=M45 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2900 -400 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 -400 0 0 {name=l102 sig_type=std_logic lab=m0b}
N 2900 -430 2900 -650 {}
C {asap7/nfet.sym} 2880 -270 0 0 {name=M46 model=nmos_slvt nfin=4}
C {lab_pin.sym} 2900 -270 2 0 {name=l103 sig_type=std_logic lab=vss}
T {4 fins: 1 unit} 2925 -262 0 0 0.15 0.15 {}
N 2900 -370 2900 -335 {}
N 2900 -335 2900 -300 {}
N 2900 -335 3000 -335 {}
N 3000 -370 3000 -335 {}
N 2860 -270 2840 -270 {}
N 2840 -270 2840 -200 {}
C {res.sym} 2900 -110 0 0 {name=R13 value="\{250k*rscale\}" m=1}
T {250k} 2920 -118 0 0 0.15 0.15 {}
N 2900 -240 2900 -140 {}
N 2900 -80 2900 130 {}
C {asap7/pfet.sym} 3120 -400 0 0 {name=M47 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3140 -400 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 -400 0 0 {name=l105 sig_type=std_logic lab=m0b}
N 3140 -430 3140 -620 {}
C {asap7/nfet.sym} 3120 -270 0 0 {name=M48 model=nmos_slvt nfin=4}
C {lab_pin.sym} 3140 -270 2 0 {name=l106 sig_type=std_logic lab=vss}
N 3140 -370 3140 -335 {}
N 3140 -335 3140 -300 {}
N 3140 -335 3240 -335 {}
N 3240 -370 3240 -335 {}
N 3100 -270 3080 -270 {}
N 3080 -270 3080 -200 {}
C {res.sym} 3140 -110 0 0 {name=R14 value="\{250k*rscale\}" m=1}
N 3140 -240 3140 -140 {}
N 3140 -80 3140 160 {}
T {Bank rails: the sign picks the bank} -900 -550 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -800 30 0 0 {name=M49 model=pmos_lvt nfin=4}
C {lab_pin.sym} -780 30 2 0 {name=l107 sig_type=std_logic lab=vdd}
T {4 fins: lifts the idle rail, no DC current} -755 38 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -800 260 0 0 {name=M50 model=nmos_lvt nfin=64}
C {lab_pin.sym} -780 260 2 0 {name=l108 sig_type=std_logic lab=vss}
T {64 fins: full-scale bank current with under 2% loss} -755 268 0 0 0.15 0.15 {}
C {lab_pin.sym} -780 0 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 290 0 0 {name=l110 sig_type=std_logic lab=vss}
N -780 60 -780 130 {}
N -780 130 -780 230 {}
C {lab_pin.sym} -780 130 2 0 {name=l111 sig_type=std_logic lab=railp}
N -820 30 -840 30 {}
N -840 30 -840 145 {}
N -840 145 -840 260 {}
N -840 260 -820 260 {}
C {lab_pin.sym} -840 145 0 0 {name=l112 sig_type=std_logic lab=s}
C {asap7/pfet.sym} -500 30 0 0 {name=M51 model=pmos_lvt nfin=4}
C {lab_pin.sym} -480 30 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} -500 260 0 0 {name=M52 model=nmos_lvt nfin=64}
C {lab_pin.sym} -480 260 2 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 0 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 290 0 0 {name=l116 sig_type=std_logic lab=vss}
N -480 60 -480 160 {}
N -480 160 -480 230 {}
C {lab_pin.sym} -480 160 2 0 {name=l117 sig_type=std_logic lab=railn}
N -520 30 -540 30 {}
N -540 30 -540 145 {}
N -540 145 -540 260 {}
N -540 260 -520 260 {}
C {lab_pin.sym} -540 145 0 0 {name=l118 sig_type=std_logic lab=sb}
C {capa.sym} -200 -130 0 0 {name=C1 value="\{1p*cscale\}" m=1}
T {1p: local decoupling of vbn_dac} -180 -138 0 0 0.15 0.15 {}
N -200 -200 -200 -160 {}
C {lab_pin.sym} -200 -100 0 0 {name=l119 sig_type=std_logic lab=vss}
N -900 -650 20 -650 {}
N 20 -650 500 -650 {}
N 500 -650 980 -650 {}
N 980 -650 1460 -650 {}
N 1460 -650 1940 -650 {}
N 1940 -650 2420 -650 {}
N 2420 -650 2900 -650 {}
C {iopin.sym} -900 -650 0 0 {name=p8 lab=injp}
N -900 -620 260 -620 {}
N 260 -620 740 -620 {}
N 740 -620 1220 -620 {}
N 1220 -620 1700 -620 {}
N 1700 -620 2180 -620 {}
N 2180 -620 2660 -620 {}
N 2660 -620 3140 -620 {}
C {iopin.sym} -900 -620 0 0 {name=p9 lab=injn}
N -900 -200 -200 -200 {}
N -200 -200 -40 -200 {}
N -40 -200 200 -200 {}
N 200 -200 440 -200 {}
N 440 -200 680 -200 {}
N 680 -200 920 -200 {}
N 920 -200 1160 -200 {}
N 1160 -200 1400 -200 {}
N 1400 -200 1640 -200 {}
N 1640 -200 1880 -200 {}
N 1880 -200 2120 -200 {}
N 2120 -200 2360 -200 {}
N 2360 -200 2600 -200 {}
N 2600 -200 2840 -200 {}
N 2840 -200 3080 -200 {}
C {ipin.sym} -900 -200 0 0 {name=p10 lab=vbn_dac}
N -780 130 20 130 {}
N 20 130 500 130 {}
N 500 130 980 130 {}
N 980 130 1460 130 {}
N 1460 130 1940 130 {}
N 1940 130 2420 130 {}
N 2420 130 2900 130 {}
N -480 160 260 160 {}
N 260 160 740 160 {}
N 740 160 1220 160 {}
N 1220 160 1700 160 {}
N 1700 160 2180 160 {}
N 2180 160 2660 160 {}
N 2660 160 3140 160 {}
C {iopin.sym} -900 -710 0 0 {name=p11 lab=vdd}
C {iopin.sym} -900 -750 0 0 {name=p12 lab=vss}
C {asap7/pfet.sym} 100 -400 0 0 {name=M53 model=pmos_lvt nfin=4}
C {lab_pin.sym} 120 -400 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l121 sig_type=std_logic lab=t1}
C {lab_pin.sym} 120 -430 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {4 fins} 150 -410 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 340 -400 0 0 {name=M54 model=pmos_lvt nfin=4}
C {lab_pin.sym} 360 -400 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -400 0 0 {name=l124 sig_type=std_logic lab=t1}
C {lab_pin.sym} 360 -430 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 580 -400 0 0 {name=M55 model=pmos_lvt nfin=4}
C {lab_pin.sym} 600 -400 2 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -400 0 0 {name=l127 sig_type=std_logic lab=t2}
C {lab_pin.sym} 600 -430 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {4 fins} 630 -410 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 -400 0 0 {name=M56 model=pmos_lvt nfin=4}
C {lab_pin.sym} 840 -400 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -400 0 0 {name=l130 sig_type=std_logic lab=t2}
C {lab_pin.sym} 840 -430 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1060 -400 0 0 {name=M57 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1080 -400 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -400 0 0 {name=l133 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1080 -430 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {4 fins} 1110 -410 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 -400 0 0 {name=M58 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1320 -400 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l136 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1320 -430 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1540 -400 0 0 {name=M59 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1560 -400 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -400 0 0 {name=l139 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1560 -430 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {2 fins} 1590 -410 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 -400 0 0 {name=M60 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1800 -400 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -400 0 0 {name=l142 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1800 -430 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2020 -400 0 0 {name=M61 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2040 -400 2 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -400 0 0 {name=l145 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2040 -430 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {1 fin} 2070 -410 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2260 -400 0 0 {name=M62 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2280 -400 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 -400 0 0 {name=l148 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2280 -430 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2500 -400 0 0 {name=M63 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2520 -400 2 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -400 0 0 {name=l151 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2520 -430 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {1 fin} 2550 -410 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2740 -400 0 0 {name=M64 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2760 -400 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -400 0 0 {name=l154 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2760 -430 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2980 -400 0 0 {name=M65 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3000 -400 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 -400 0 0 {name=l157 sig_type=std_logic lab=m0}
C {lab_pin.sym} 3000 -430 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {1 fin} 3030 -410 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3220 -400 0 0 {name=M66 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3240 -400 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 -400 0 0 {name=l160 sig_type=std_logic lab=m0}
C {lab_pin.sym} 3240 -430 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2600 -1120 0 0 {name=M67 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2620 -1120 2 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -1120 0 0 {name=l163 sig_type=std_logic lab=t1b}
C {asap7/nfet.sym} 2600 -1000 0 0 {name=M68 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2620 -1000 2 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -1000 0 0 {name=l165 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 2620 -1150 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -970 0 0 {name=l167 sig_type=std_logic lab=vss}
N 2620 -1090 2620 -1060 {}
N 2620 -1030 2620 -1060 {}
N 2620 -1060 2680 -1060 {}
C {lab_pin.sym} 2680 -1060 2 0 {name=l168 sig_type=std_logic lab=t1}
C {asap7/pfet.sym} 2910 -1120 0 0 {name=M69 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2930 -1120 2 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2890 -1120 0 0 {name=l170 sig_type=std_logic lab=t2b}
C {asap7/nfet.sym} 2910 -1000 0 0 {name=M70 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2930 -1000 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2890 -1000 0 0 {name=l172 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 2930 -1150 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2930 -970 0 0 {name=l174 sig_type=std_logic lab=vss}
N 2930 -1090 2930 -1060 {}
N 2930 -1030 2930 -1060 {}
N 2930 -1060 2990 -1060 {}
C {lab_pin.sym} 2990 -1060 2 0 {name=l175 sig_type=std_logic lab=t2}
C {asap7/pfet.sym} 3220 -1120 0 0 {name=M71 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3240 -1120 2 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 -1120 0 0 {name=l177 sig_type=std_logic lab=t3b}
C {asap7/nfet.sym} 3220 -1000 0 0 {name=M72 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3240 -1000 2 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 -1000 0 0 {name=l179 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 3240 -1150 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 -970 0 0 {name=l181 sig_type=std_logic lab=vss}
N 3240 -1090 3240 -1060 {}
N 3240 -1030 3240 -1060 {}
N 3240 -1060 3300 -1060 {}
C {lab_pin.sym} 3300 -1060 2 0 {name=l182 sig_type=std_logic lab=t3}
T {True thermometer bits for the dump switches, 1-fin lvt} 2580 -1200 0 0 0.15 0.15 {}
