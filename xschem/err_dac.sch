v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
err_dac.sch   Sign and 7-bit magnitude error slicer DAC
----------------------------------------------------------------------} -400 -1400 0 0 0.3 0.3 {}
T {Sign and thermometer decoder} -400 -1250 0 0 0.25 0.25 {}
C {ipin.sym} -400 -1150 0 0 {name=p1 lab=s}
C {ipin.sym} -400 -1110 0 0 {name=p2 lab=m6}
C {ipin.sym} -400 -1070 0 0 {name=p3 lab=m5}
C {ipin.sym} -400 -1030 0 0 {name=p4 lab=m4}
C {ipin.sym} -400 -990 0 0 {name=p5 lab=m3}
C {ipin.sym} -400 -950 0 0 {name=p6 lab=m2}
C {ipin.sym} -400 -910 0 0 {name=p7 lab=m1}
C {ipin.sym} -400 -870 0 0 {name=p8 lab=m0}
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
C {lab_pin.sym} 190 -1120 0 0 {name=l9 sig_type=std_logic lab=m6}
C {asap7/pfet.sym} 210 -1020 0 0 {name=M4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 230 -1020 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 -1020 0 0 {name=l11 sig_type=std_logic lab=m5}
N 230 -1090 230 -1050 {}
C {asap7/pfet.sym} 210 -920 0 0 {name=M5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 230 -920 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 -920 0 0 {name=l13 sig_type=std_logic lab=m4}
N 230 -990 230 -950 {}
C {asap7/nfet.sym} 210 -800 0 0 {name=M6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 230 -800 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 190 -800 0 0 {name=l15 sig_type=std_logic lab=m6}
C {asap7/nfet.sym} 320 -800 0 0 {name=M7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 -800 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -800 0 0 {name=l17 sig_type=std_logic lab=m5}
C {asap7/nfet.sym} 430 -800 0 0 {name=M8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 450 -800 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 410 -800 0 0 {name=l19 sig_type=std_logic lab=m4}
N 230 -830 340 -830 {}
N 340 -830 450 -830 {}
N 230 -770 340 -770 {}
N 340 -770 450 -770 {}
C {lab_pin.sym} 230 -1150 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 -770 0 0 {name=l21 sig_type=std_logic lab=vss}
N 230 -890 230 -860 {}
N 230 -830 230 -860 {}
N 230 -860 290 -860 {}
C {lab_pin.sym} 290 -860 2 0 {name=l22 sig_type=std_logic lab=t1b}
C {asap7/pfet.sym} 740 -1120 0 0 {name=M9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 760 -1120 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -1120 0 0 {name=l24 sig_type=std_logic lab=m6}
C {asap7/pfet.sym} 740 -1020 0 0 {name=M10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 760 -1020 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -1020 0 0 {name=l26 sig_type=std_logic lab=m5}
N 760 -1090 760 -1050 {}
C {asap7/nfet.sym} 740 -900 0 0 {name=M11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 760 -900 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -900 0 0 {name=l28 sig_type=std_logic lab=m6}
C {asap7/nfet.sym} 850 -900 0 0 {name=M12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 870 -900 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 830 -900 0 0 {name=l30 sig_type=std_logic lab=m5}
N 760 -930 870 -930 {}
N 760 -870 870 -870 {}
C {lab_pin.sym} 760 -1150 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -870 0 0 {name=l32 sig_type=std_logic lab=vss}
N 760 -990 760 -960 {}
N 760 -930 760 -960 {}
N 760 -960 820 -960 {}
C {lab_pin.sym} 820 -960 2 0 {name=l33 sig_type=std_logic lab=t2b}
C {asap7/pfet.sym} 1160 -1120 0 0 {name=M13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 -1120 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -1120 0 0 {name=l35 sig_type=std_logic lab=m6}
C {asap7/pfet.sym} 1160 -1020 0 0 {name=M14 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 -1020 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -1020 0 0 {name=l37 sig_type=std_logic lab=m5}
C {asap7/pfet.sym} 1270 -1020 0 0 {name=M15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1290 -1020 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 -1020 0 0 {name=l39 sig_type=std_logic lab=m4}
N 1180 -1050 1290 -1050 {}
N 1180 -990 1290 -990 {}
N 1180 -1090 1180 -1050 {}
C {asap7/nfet.sym} 1160 -900 0 0 {name=M16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 -900 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -900 0 0 {name=l41 sig_type=std_logic lab=m6}
C {asap7/nfet.sym} 1270 -900 0 0 {name=M17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1290 -900 2 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 -900 0 0 {name=l43 sig_type=std_logic lab=m5}
C {asap7/nfet.sym} 1270 -800 0 0 {name=M18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1290 -800 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 -800 0 0 {name=l45 sig_type=std_logic lab=m4}
N 1290 -870 1290 -830 {}
N 1180 -870 1180 -770 {}
N 1180 -930 1290 -930 {}
N 1180 -770 1290 -770 {}
C {lab_pin.sym} 1180 -1150 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -770 0 0 {name=l47 sig_type=std_logic lab=vss}
N 1180 -990 1180 -960 {}
N 1180 -930 1180 -960 {}
N 1180 -960 1240 -960 {}
C {lab_pin.sym} 1240 -960 2 0 {name=l48 sig_type=std_logic lab=t3b}
C {asap7/pfet.sym} 1580 -1120 0 0 {name=M19 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1600 -1120 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -1120 0 0 {name=l50 sig_type=std_logic lab=m6}
C {asap7/nfet.sym} 1580 -1000 0 0 {name=M20 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1600 -1000 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -1000 0 0 {name=l52 sig_type=std_logic lab=m6}
C {lab_pin.sym} 1600 -1150 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -970 0 0 {name=l54 sig_type=std_logic lab=vss}
N 1600 -1090 1600 -1060 {}
N 1600 -1030 1600 -1060 {}
N 1600 -1060 1660 -1060 {}
C {lab_pin.sym} 1660 -1060 2 0 {name=l55 sig_type=std_logic lab=t4b}
C {asap7/pfet.sym} 1890 -1120 0 0 {name=M21 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1910 -1120 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1870 -1120 0 0 {name=l57 sig_type=std_logic lab=m6}
C {asap7/pfet.sym} 2000 -1120 0 0 {name=M22 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 -1120 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -1120 0 0 {name=l59 sig_type=std_logic lab=m5}
C {asap7/pfet.sym} 2000 -1020 0 0 {name=M23 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 -1020 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -1020 0 0 {name=l61 sig_type=std_logic lab=m4}
N 2020 -1090 2020 -1050 {}
N 1910 -1090 1910 -990 {}
N 1910 -1150 2020 -1150 {}
N 1910 -990 2020 -990 {}
C {asap7/nfet.sym} 1890 -900 0 0 {name=M24 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1910 -900 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 -900 0 0 {name=l63 sig_type=std_logic lab=m6}
C {asap7/nfet.sym} 1890 -800 0 0 {name=M25 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1910 -800 2 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 -800 0 0 {name=l65 sig_type=std_logic lab=m5}
C {asap7/nfet.sym} 2000 -800 0 0 {name=M26 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 -800 2 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -800 0 0 {name=l67 sig_type=std_logic lab=m4}
N 1910 -830 2020 -830 {}
N 1910 -770 2020 -770 {}
N 1910 -870 1910 -830 {}
C {lab_pin.sym} 1910 -1150 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1910 -770 0 0 {name=l69 sig_type=std_logic lab=vss}
N 1910 -990 1910 -960 {}
N 1910 -930 1910 -960 {}
N 1910 -960 1970 -960 {}
C {lab_pin.sym} 1970 -960 2 0 {name=l70 sig_type=std_logic lab=t5b}
C {asap7/pfet.sym} 2310 -1120 0 0 {name=M27 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2330 -1120 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2290 -1120 0 0 {name=l72 sig_type=std_logic lab=m6}
C {asap7/pfet.sym} 2420 -1120 0 0 {name=M28 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2440 -1120 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 -1120 0 0 {name=l74 sig_type=std_logic lab=m5}
N 2330 -1150 2440 -1150 {}
N 2330 -1090 2440 -1090 {}
C {asap7/nfet.sym} 2310 -1000 0 0 {name=M29 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2330 -1000 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2290 -1000 0 0 {name=l76 sig_type=std_logic lab=m6}
C {asap7/nfet.sym} 2310 -900 0 0 {name=M30 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2330 -900 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2290 -900 0 0 {name=l78 sig_type=std_logic lab=m5}
N 2330 -970 2330 -930 {}
C {lab_pin.sym} 2330 -1150 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2330 -870 0 0 {name=l80 sig_type=std_logic lab=vss}
N 2330 -1090 2330 -1060 {}
N 2330 -1030 2330 -1060 {}
N 2330 -1060 2390 -1060 {}
C {lab_pin.sym} 2390 -1060 2 0 {name=l81 sig_type=std_logic lab=t6b}
C {asap7/pfet.sym} -100 -580 0 0 {name=M31 model=pmos_lvt nfin=1}
C {lab_pin.sym} -80 -580 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -580 0 0 {name=l83 sig_type=std_logic lab=m6}
C {asap7/pfet.sym} 10 -580 0 0 {name=M32 model=pmos_lvt nfin=1}
C {lab_pin.sym} 30 -580 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -10 -580 0 0 {name=l85 sig_type=std_logic lab=m5}
C {asap7/pfet.sym} 120 -580 0 0 {name=M33 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 -580 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -580 0 0 {name=l87 sig_type=std_logic lab=m4}
N -80 -610 30 -610 {}
N 30 -610 140 -610 {}
N -80 -550 30 -550 {}
N 30 -550 140 -550 {}
C {asap7/nfet.sym} -100 -460 0 0 {name=M34 model=nmos_lvt nfin=1}
C {lab_pin.sym} -80 -460 2 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -460 0 0 {name=l89 sig_type=std_logic lab=m6}
C {asap7/nfet.sym} -100 -360 0 0 {name=M35 model=nmos_lvt nfin=1}
C {lab_pin.sym} -80 -360 2 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -360 0 0 {name=l91 sig_type=std_logic lab=m5}
N -80 -430 -80 -390 {}
C {asap7/nfet.sym} -100 -260 0 0 {name=M36 model=nmos_lvt nfin=1}
C {lab_pin.sym} -80 -260 2 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -260 0 0 {name=l93 sig_type=std_logic lab=m4}
N -80 -330 -80 -290 {}
C {lab_pin.sym} -80 -610 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -230 0 0 {name=l95 sig_type=std_logic lab=vss}
N -80 -550 -80 -520 {}
N -80 -490 -80 -520 {}
N -80 -520 -20 -520 {}
C {lab_pin.sym} -20 -520 2 0 {name=l96 sig_type=std_logic lab=t7b}
C {asap7/pfet.sym} 430 -580 0 0 {name=M37 model=pmos_lvt nfin=1}
C {lab_pin.sym} 450 -580 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 410 -580 0 0 {name=l98 sig_type=std_logic lab=m3}
C {asap7/nfet.sym} 430 -460 0 0 {name=M38 model=nmos_lvt nfin=1}
C {lab_pin.sym} 450 -460 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 410 -460 0 0 {name=l100 sig_type=std_logic lab=m3}
C {lab_pin.sym} 450 -610 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 -430 0 0 {name=l102 sig_type=std_logic lab=vss}
N 450 -550 450 -520 {}
N 450 -490 450 -520 {}
N 450 -520 510 -520 {}
C {lab_pin.sym} 510 -520 2 0 {name=l103 sig_type=std_logic lab=m3b}
C {asap7/pfet.sym} 740 -580 0 0 {name=M39 model=pmos_lvt nfin=1}
C {lab_pin.sym} 760 -580 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -580 0 0 {name=l105 sig_type=std_logic lab=m2}
C {asap7/nfet.sym} 740 -460 0 0 {name=M40 model=nmos_lvt nfin=1}
C {lab_pin.sym} 760 -460 2 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -460 0 0 {name=l107 sig_type=std_logic lab=m2}
C {lab_pin.sym} 760 -610 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -430 0 0 {name=l109 sig_type=std_logic lab=vss}
N 760 -550 760 -520 {}
N 760 -490 760 -520 {}
N 760 -520 820 -520 {}
C {lab_pin.sym} 820 -520 2 0 {name=l110 sig_type=std_logic lab=m2b}
C {asap7/pfet.sym} 1050 -580 0 0 {name=M41 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1070 -580 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 -580 0 0 {name=l112 sig_type=std_logic lab=m1}
C {asap7/nfet.sym} 1050 -460 0 0 {name=M42 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1070 -460 2 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 -460 0 0 {name=l114 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1070 -610 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 -430 0 0 {name=l116 sig_type=std_logic lab=vss}
N 1070 -550 1070 -520 {}
N 1070 -490 1070 -520 {}
N 1070 -520 1130 -520 {}
C {lab_pin.sym} 1130 -520 2 0 {name=l117 sig_type=std_logic lab=m1b}
C {asap7/pfet.sym} 1360 -580 0 0 {name=M43 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1380 -580 2 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -580 0 0 {name=l119 sig_type=std_logic lab=m0}
C {asap7/nfet.sym} 1360 -460 0 0 {name=M44 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 -460 2 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -460 0 0 {name=l121 sig_type=std_logic lab=m0}
C {lab_pin.sym} 1380 -610 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -430 0 0 {name=l123 sig_type=std_logic lab=vss}
N 1380 -550 1380 -520 {}
N 1380 -490 1380 -520 {}
N 1380 -520 1440 -520 {}
C {lab_pin.sym} 1440 -520 2 0 {name=l124 sig_type=std_logic lab=m0b}
T {Unit sources, one bank per integrating node} -900 -230 0 0 0.25 0.25 {}
T {Unit: nmos_slvt 4 fins over 250k x rscale. 0.33 to 0.40 V across the resistor puts a unit's sigma near 4% (30 mV/sqrt(fins) on the device, none on the resistor),} -900 -190 0 0 0.15 0.15 {}
T {so the 16-unit segment against 15 binary units (sigma sqrt(31) units) keeps its step rising by 4.5 sigma.} -900 -165 0 0 0.15 0.15 {}
T {Both banks see the same switches at every code and their gates never leave vbn_dac. The sign grounds the rail of one bank and lifts the other to vdd, which turns its units off.} -900 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 240 0 0 {name=M45 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 240 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l126 sig_type=std_logic lab=t1b}
N 20 210 20 -10 {}
C {asap7/nfet.sym} 0 370 0 0 {name=M46 model=nmos_slvt nfin=64}
C {lab_pin.sym} 20 370 2 0 {name=l127 sig_type=std_logic lab=vss}
T {64 fins: 16 units} 45 378 0 0 0.15 0.15 {}
N 20 270 20 305 {}
N 20 305 20 340 {}
N 20 305 120 305 {}
N 120 270 120 305 {}
N -20 370 -40 370 {}
N -40 370 -40 440 {}
C {res.sym} 20 530 0 0 {name=R1 value="\{15.625k*rscale\}" m=1}
T {15.625k} 40 522 0 0 0.15 0.15 {}
N 20 400 20 500 {}
N 20 560 20 770 {}
C {asap7/pfet.sym} 240 240 0 0 {name=M47 model=pmos_lvt nfin=4}
C {lab_pin.sym} 260 240 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l129 sig_type=std_logic lab=t1b}
N 260 210 260 20 {}
C {asap7/nfet.sym} 240 370 0 0 {name=M48 model=nmos_slvt nfin=64}
C {lab_pin.sym} 260 370 2 0 {name=l130 sig_type=std_logic lab=vss}
N 260 270 260 305 {}
N 260 305 260 340 {}
N 260 305 360 305 {}
N 360 270 360 305 {}
N 220 370 200 370 {}
N 200 370 200 440 {}
C {res.sym} 260 530 0 0 {name=R2 value="\{15.625k*rscale\}" m=1}
N 260 400 260 500 {}
N 260 560 260 800 {}
T {Output switch to the integrating node and dump switch to vdd, pmos_lvt, 1 fin per 4 units, at least 1: from 4 units up every unit sees the same switch drop and drain voltage. No series stack below 4 units, because a stack's inner node floats when it is off} 0 110 0 0 0.15 0.15 {}
T {The unit conducts at every code, into its node or into vdd, so its drain never collapses and a code change needs no recharge} 0 135 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 480 240 0 0 {name=M49 model=pmos_lvt nfin=4}
C {lab_pin.sym} 500 240 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=l132 sig_type=std_logic lab=t2b}
N 500 210 500 -10 {}
C {asap7/nfet.sym} 480 370 0 0 {name=M50 model=nmos_slvt nfin=64}
C {lab_pin.sym} 500 370 2 0 {name=l133 sig_type=std_logic lab=vss}
T {64 fins: 16 units} 525 378 0 0 0.15 0.15 {}
N 500 270 500 305 {}
N 500 305 500 340 {}
N 500 305 600 305 {}
N 600 270 600 305 {}
N 460 370 440 370 {}
N 440 370 440 440 {}
C {res.sym} 500 530 0 0 {name=R3 value="\{15.625k*rscale\}" m=1}
T {15.625k} 520 522 0 0 0.15 0.15 {}
N 500 400 500 500 {}
N 500 560 500 770 {}
C {asap7/pfet.sym} 720 240 0 0 {name=M51 model=pmos_lvt nfin=4}
C {lab_pin.sym} 740 240 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 240 0 0 {name=l135 sig_type=std_logic lab=t2b}
N 740 210 740 20 {}
C {asap7/nfet.sym} 720 370 0 0 {name=M52 model=nmos_slvt nfin=64}
C {lab_pin.sym} 740 370 2 0 {name=l136 sig_type=std_logic lab=vss}
N 740 270 740 305 {}
N 740 305 740 340 {}
N 740 305 840 305 {}
N 840 270 840 305 {}
N 700 370 680 370 {}
N 680 370 680 440 {}
C {res.sym} 740 530 0 0 {name=R4 value="\{15.625k*rscale\}" m=1}
N 740 400 740 500 {}
N 740 560 740 800 {}
C {asap7/pfet.sym} 960 240 0 0 {name=M53 model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 240 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 240 0 0 {name=l138 sig_type=std_logic lab=t3b}
N 980 210 980 -10 {}
C {asap7/nfet.sym} 960 370 0 0 {name=M54 model=nmos_slvt nfin=64}
C {lab_pin.sym} 980 370 2 0 {name=l139 sig_type=std_logic lab=vss}
T {64 fins: 16 units} 1005 378 0 0 0.15 0.15 {}
N 980 270 980 305 {}
N 980 305 980 340 {}
N 980 305 1080 305 {}
N 1080 270 1080 305 {}
N 940 370 920 370 {}
N 920 370 920 440 {}
C {res.sym} 980 530 0 0 {name=R5 value="\{15.625k*rscale\}" m=1}
T {15.625k} 1000 522 0 0 0.15 0.15 {}
N 980 400 980 500 {}
N 980 560 980 770 {}
C {asap7/pfet.sym} 1200 240 0 0 {name=M55 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1220 240 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l141 sig_type=std_logic lab=t3b}
N 1220 210 1220 20 {}
C {asap7/nfet.sym} 1200 370 0 0 {name=M56 model=nmos_slvt nfin=64}
C {lab_pin.sym} 1220 370 2 0 {name=l142 sig_type=std_logic lab=vss}
N 1220 270 1220 305 {}
N 1220 305 1220 340 {}
N 1220 305 1320 305 {}
N 1320 270 1320 305 {}
N 1180 370 1160 370 {}
N 1160 370 1160 440 {}
C {res.sym} 1220 530 0 0 {name=R6 value="\{15.625k*rscale\}" m=1}
N 1220 400 1220 500 {}
N 1220 560 1220 800 {}
C {asap7/pfet.sym} 1440 240 0 0 {name=M57 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1460 240 2 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l144 sig_type=std_logic lab=t4b}
N 1460 210 1460 -10 {}
C {asap7/nfet.sym} 1440 370 0 0 {name=M58 model=nmos_slvt nfin=64}
C {lab_pin.sym} 1460 370 2 0 {name=l145 sig_type=std_logic lab=vss}
T {64 fins: 16 units} 1485 378 0 0 0.15 0.15 {}
N 1460 270 1460 305 {}
N 1460 305 1460 340 {}
N 1460 305 1560 305 {}
N 1560 270 1560 305 {}
N 1420 370 1400 370 {}
N 1400 370 1400 440 {}
C {res.sym} 1460 530 0 0 {name=R7 value="\{15.625k*rscale\}" m=1}
T {15.625k} 1480 522 0 0 0.15 0.15 {}
N 1460 400 1460 500 {}
N 1460 560 1460 770 {}
C {asap7/pfet.sym} 1680 240 0 0 {name=M59 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1700 240 2 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 240 0 0 {name=l147 sig_type=std_logic lab=t4b}
N 1700 210 1700 20 {}
C {asap7/nfet.sym} 1680 370 0 0 {name=M60 model=nmos_slvt nfin=64}
C {lab_pin.sym} 1700 370 2 0 {name=l148 sig_type=std_logic lab=vss}
N 1700 270 1700 305 {}
N 1700 305 1700 340 {}
N 1700 305 1800 305 {}
N 1800 270 1800 305 {}
N 1660 370 1640 370 {}
N 1640 370 1640 440 {}
C {res.sym} 1700 530 0 0 {name=R8 value="\{15.625k*rscale\}" m=1}
N 1700 400 1700 500 {}
N 1700 560 1700 800 {}
C {asap7/pfet.sym} 1920 240 0 0 {name=M61 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1940 240 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 240 0 0 {name=l150 sig_type=std_logic lab=t5b}
N 1940 210 1940 -10 {}
C {asap7/nfet.sym} 1920 370 0 0 {name=M62 model=nmos_slvt nfin=64}
C {lab_pin.sym} 1940 370 2 0 {name=l151 sig_type=std_logic lab=vss}
T {64 fins: 16 units} 1965 378 0 0 0.15 0.15 {}
N 1940 270 1940 305 {}
N 1940 305 1940 340 {}
N 1940 305 2040 305 {}
N 2040 270 2040 305 {}
N 1900 370 1880 370 {}
N 1880 370 1880 440 {}
C {res.sym} 1940 530 0 0 {name=R9 value="\{15.625k*rscale\}" m=1}
T {15.625k} 1960 522 0 0 0.15 0.15 {}
N 1940 400 1940 500 {}
N 1940 560 1940 770 {}
C {asap7/pfet.sym} 2160 240 0 0 {name=M63 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2180 240 2 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 240 0 0 {name=l153 sig_type=std_logic lab=t5b}
N 2180 210 2180 20 {}
C {asap7/nfet.sym} 2160 370 0 0 {name=M64 model=nmos_slvt nfin=64}
C {lab_pin.sym} 2180 370 2 0 {name=l154 sig_type=std_logic lab=vss}
N 2180 270 2180 305 {}
N 2180 305 2180 340 {}
N 2180 305 2280 305 {}
N 2280 270 2280 305 {}
N 2140 370 2120 370 {}
N 2120 370 2120 440 {}
C {res.sym} 2180 530 0 0 {name=R10 value="\{15.625k*rscale\}" m=1}
N 2180 400 2180 500 {}
N 2180 560 2180 800 {}
C {asap7/pfet.sym} 2400 240 0 0 {name=M65 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2420 240 2 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 240 0 0 {name=l156 sig_type=std_logic lab=t6b}
N 2420 210 2420 -10 {}
C {asap7/nfet.sym} 2400 370 0 0 {name=M66 model=nmos_slvt nfin=64}
C {lab_pin.sym} 2420 370 2 0 {name=l157 sig_type=std_logic lab=vss}
T {64 fins: 16 units} 2445 378 0 0 0.15 0.15 {}
N 2420 270 2420 305 {}
N 2420 305 2420 340 {}
N 2420 305 2520 305 {}
N 2520 270 2520 305 {}
N 2380 370 2360 370 {}
N 2360 370 2360 440 {}
C {res.sym} 2420 530 0 0 {name=R11 value="\{15.625k*rscale\}" m=1}
T {15.625k} 2440 522 0 0 0.15 0.15 {}
N 2420 400 2420 500 {}
N 2420 560 2420 770 {}
C {asap7/pfet.sym} 2640 240 0 0 {name=M67 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2660 240 2 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 240 0 0 {name=l159 sig_type=std_logic lab=t6b}
N 2660 210 2660 20 {}
C {asap7/nfet.sym} 2640 370 0 0 {name=M68 model=nmos_slvt nfin=64}
C {lab_pin.sym} 2660 370 2 0 {name=l160 sig_type=std_logic lab=vss}
N 2660 270 2660 305 {}
N 2660 305 2660 340 {}
N 2660 305 2760 305 {}
N 2760 270 2760 305 {}
N 2620 370 2600 370 {}
N 2600 370 2600 440 {}
C {res.sym} 2660 530 0 0 {name=R12 value="\{15.625k*rscale\}" m=1}
N 2660 400 2660 500 {}
N 2660 560 2660 800 {}
C {asap7/pfet.sym} 2880 240 0 0 {name=M69 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2900 240 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 240 0 0 {name=l162 sig_type=std_logic lab=t7b}
N 2900 210 2900 -10 {}
C {asap7/nfet.sym} 2880 370 0 0 {name=M70 model=nmos_slvt nfin=64}
C {lab_pin.sym} 2900 370 2 0 {name=l163 sig_type=std_logic lab=vss}
T {64 fins: 16 units} 2925 378 0 0 0.15 0.15 {}
N 2900 270 2900 305 {}
N 2900 305 2900 340 {}
N 2900 305 3000 305 {}
N 3000 270 3000 305 {}
N 2860 370 2840 370 {}
N 2840 370 2840 440 {}
C {res.sym} 2900 530 0 0 {name=R13 value="\{15.625k*rscale\}" m=1}
T {15.625k} 2920 522 0 0 0.15 0.15 {}
N 2900 400 2900 500 {}
N 2900 560 2900 770 {}
C {asap7/pfet.sym} 3120 240 0 0 {name=M71 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3140 240 2 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 240 0 0 {name=l165 sig_type=std_logic lab=t7b}
N 3140 210 3140 20 {}
C {asap7/nfet.sym} 3120 370 0 0 {name=M72 model=nmos_slvt nfin=64}
C {lab_pin.sym} 3140 370 2 0 {name=l166 sig_type=std_logic lab=vss}
N 3140 270 3140 305 {}
N 3140 305 3140 340 {}
N 3140 305 3240 305 {}
N 3240 270 3240 305 {}
N 3100 370 3080 370 {}
N 3080 370 3080 440 {}
C {res.sym} 3140 530 0 0 {name=R14 value="\{15.625k*rscale\}" m=1}
N 3140 400 3140 500 {}
N 3140 560 3140 800 {}
C {asap7/pfet.sym} 3360 240 0 0 {name=M73 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3380 240 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 240 0 0 {name=l168 sig_type=std_logic lab=m3b}
N 3380 210 3380 -10 {}
C {asap7/nfet.sym} 3360 370 0 0 {name=M74 model=nmos_slvt nfin=32}
C {lab_pin.sym} 3380 370 2 0 {name=l169 sig_type=std_logic lab=vss}
T {32 fins: 8 units} 3405 378 0 0 0.15 0.15 {}
N 3380 270 3380 305 {}
N 3380 305 3380 340 {}
N 3380 305 3480 305 {}
N 3480 270 3480 305 {}
N 3340 370 3320 370 {}
N 3320 370 3320 440 {}
C {res.sym} 3380 530 0 0 {name=R15 value="\{31.25k*rscale\}" m=1}
T {31.25k} 3400 522 0 0 0.15 0.15 {}
N 3380 400 3380 500 {}
N 3380 560 3380 770 {}
C {asap7/pfet.sym} 3600 240 0 0 {name=M75 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3620 240 2 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 240 0 0 {name=l171 sig_type=std_logic lab=m3b}
N 3620 210 3620 20 {}
C {asap7/nfet.sym} 3600 370 0 0 {name=M76 model=nmos_slvt nfin=32}
C {lab_pin.sym} 3620 370 2 0 {name=l172 sig_type=std_logic lab=vss}
N 3620 270 3620 305 {}
N 3620 305 3620 340 {}
N 3620 305 3720 305 {}
N 3720 270 3720 305 {}
N 3580 370 3560 370 {}
N 3560 370 3560 440 {}
C {res.sym} 3620 530 0 0 {name=R16 value="\{31.25k*rscale\}" m=1}
N 3620 400 3620 500 {}
N 3620 560 3620 800 {}
C {asap7/pfet.sym} 3840 240 0 0 {name=M77 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3860 240 2 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 240 0 0 {name=l174 sig_type=std_logic lab=m2b}
N 3860 210 3860 -10 {}
C {asap7/nfet.sym} 3840 370 0 0 {name=M78 model=nmos_slvt nfin=16}
C {lab_pin.sym} 3860 370 2 0 {name=l175 sig_type=std_logic lab=vss}
T {16 fins: 4 units} 3885 378 0 0 0.15 0.15 {}
N 3860 270 3860 305 {}
N 3860 305 3860 340 {}
N 3860 305 3960 305 {}
N 3960 270 3960 305 {}
N 3820 370 3800 370 {}
N 3800 370 3800 440 {}
C {res.sym} 3860 530 0 0 {name=R17 value="\{62.5k*rscale\}" m=1}
T {62.5k} 3880 522 0 0 0.15 0.15 {}
N 3860 400 3860 500 {}
N 3860 560 3860 770 {}
C {asap7/pfet.sym} 4080 240 0 0 {name=M79 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4100 240 2 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4060 240 0 0 {name=l177 sig_type=std_logic lab=m2b}
N 4100 210 4100 20 {}
C {asap7/nfet.sym} 4080 370 0 0 {name=M80 model=nmos_slvt nfin=16}
C {lab_pin.sym} 4100 370 2 0 {name=l178 sig_type=std_logic lab=vss}
N 4100 270 4100 305 {}
N 4100 305 4100 340 {}
N 4100 305 4200 305 {}
N 4200 270 4200 305 {}
N 4060 370 4040 370 {}
N 4040 370 4040 440 {}
C {res.sym} 4100 530 0 0 {name=R18 value="\{62.5k*rscale\}" m=1}
N 4100 400 4100 500 {}
N 4100 560 4100 800 {}
C {asap7/pfet.sym} 4320 240 0 0 {name=M81 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4340 240 2 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4300 240 0 0 {name=l180 sig_type=std_logic lab=m1b}
N 4340 210 4340 -10 {}
C {asap7/nfet.sym} 4320 370 0 0 {name=M82 model=nmos_slvt nfin=8}
C {lab_pin.sym} 4340 370 2 0 {name=l181 sig_type=std_logic lab=vss}
T {8 fins: 2 units} 4365 378 0 0 0.15 0.15 {}
N 4340 270 4340 305 {}
N 4340 305 4340 340 {}
N 4340 305 4440 305 {}
N 4440 270 4440 305 {}
N 4300 370 4280 370 {}
N 4280 370 4280 440 {}
C {res.sym} 4340 530 0 0 {name=R19 value="\{125k*rscale\}" m=1}
T {125k} 4360 522 0 0 0.15 0.15 {}
N 4340 400 4340 500 {}
N 4340 560 4340 770 {}
C {asap7/pfet.sym} 4560 240 0 0 {name=M83 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4580 240 2 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4540 240 0 0 {name=l183 sig_type=std_logic lab=m1b}
N 4580 210 4580 20 {}
C {asap7/nfet.sym} 4560 370 0 0 {name=M84 model=nmos_slvt nfin=8}
C {lab_pin.sym} 4580 370 2 0 {name=l184 sig_type=std_logic lab=vss}
N 4580 270 4580 305 {}
N 4580 305 4580 340 {}
N 4580 305 4680 305 {}
N 4680 270 4680 305 {}
N 4540 370 4520 370 {}
N 4520 370 4520 440 {}
C {res.sym} 4580 530 0 0 {name=R20 value="\{125k*rscale\}" m=1}
N 4580 400 4580 500 {}
N 4580 560 4580 800 {}
C {asap7/pfet.sym} 4800 240 0 0 {name=M85 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4820 240 2 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 240 0 0 {name=l186 sig_type=std_logic lab=m0b}
N 4820 210 4820 -10 {}
C {asap7/nfet.sym} 4800 370 0 0 {name=M86 model=nmos_slvt nfin=4}
C {lab_pin.sym} 4820 370 2 0 {name=l187 sig_type=std_logic lab=vss}
T {4 fins: 1 unit} 4845 378 0 0 0.15 0.15 {}
N 4820 270 4820 305 {}
N 4820 305 4820 340 {}
N 4820 305 4920 305 {}
N 4920 270 4920 305 {}
N 4780 370 4760 370 {}
N 4760 370 4760 440 {}
C {res.sym} 4820 530 0 0 {name=R21 value="\{250k*rscale\}" m=1}
T {250k} 4840 522 0 0 0.15 0.15 {}
N 4820 400 4820 500 {}
N 4820 560 4820 770 {}
C {asap7/pfet.sym} 5040 240 0 0 {name=M87 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5060 240 2 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 240 0 0 {name=l189 sig_type=std_logic lab=m0b}
N 5060 210 5060 20 {}
C {asap7/nfet.sym} 5040 370 0 0 {name=M88 model=nmos_slvt nfin=4}
C {lab_pin.sym} 5060 370 2 0 {name=l190 sig_type=std_logic lab=vss}
N 5060 270 5060 305 {}
N 5060 305 5060 340 {}
N 5060 305 5160 305 {}
N 5160 270 5160 305 {}
N 5020 370 5000 370 {}
N 5000 370 5000 440 {}
C {res.sym} 5060 530 0 0 {name=R22 value="\{250k*rscale\}" m=1}
N 5060 400 5060 500 {}
N 5060 560 5060 800 {}
T {Bank rails: the sign picks the bank} -900 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -800 670 0 0 {name=M89 model=pmos_lvt nfin=4}
C {lab_pin.sym} -780 670 2 0 {name=l191 sig_type=std_logic lab=vdd}
T {4 fins: lifts the idle rail, no DC current} -755 678 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -800 900 0 0 {name=M90 model=nmos_lvt nfin=128}
C {lab_pin.sym} -780 900 2 0 {name=l192 sig_type=std_logic lab=vss}
T {128 fins: full-scale bank current with under 2% loss} -755 908 0 0 0.15 0.15 {}
C {lab_pin.sym} -780 640 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 930 0 0 {name=l194 sig_type=std_logic lab=vss}
N -780 700 -780 770 {}
N -780 770 -780 870 {}
C {lab_pin.sym} -780 770 2 0 {name=l195 sig_type=std_logic lab=railp}
N -820 670 -840 670 {}
N -840 670 -840 785 {}
N -840 785 -840 900 {}
N -840 900 -820 900 {}
C {lab_pin.sym} -840 785 0 0 {name=l196 sig_type=std_logic lab=s}
C {asap7/pfet.sym} -500 670 0 0 {name=M91 model=pmos_lvt nfin=4}
C {lab_pin.sym} -480 670 2 0 {name=l197 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} -500 900 0 0 {name=M92 model=nmos_lvt nfin=128}
C {lab_pin.sym} -480 900 2 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 640 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 930 0 0 {name=l200 sig_type=std_logic lab=vss}
N -480 700 -480 800 {}
N -480 800 -480 870 {}
C {lab_pin.sym} -480 800 2 0 {name=l201 sig_type=std_logic lab=railn}
N -520 670 -540 670 {}
N -540 670 -540 785 {}
N -540 785 -540 900 {}
N -540 900 -520 900 {}
C {lab_pin.sym} -540 785 0 0 {name=l202 sig_type=std_logic lab=sb}
C {capa.sym} -200 510 0 0 {name=C1 value="\{1p*cscale\}" m=1}
T {1p: local decoupling of vbn_dac} -180 502 0 0 0.15 0.15 {}
N -200 440 -200 480 {}
C {lab_pin.sym} -200 540 0 0 {name=l203 sig_type=std_logic lab=vss}
N -900 -10 20 -10 {}
N 20 -10 500 -10 {}
N 500 -10 980 -10 {}
N 980 -10 1460 -10 {}
N 1460 -10 1940 -10 {}
N 1940 -10 2420 -10 {}
N 2420 -10 2900 -10 {}
N 2900 -10 3380 -10 {}
N 3380 -10 3860 -10 {}
N 3860 -10 4340 -10 {}
N 4340 -10 4820 -10 {}
C {iopin.sym} -900 -10 0 0 {name=p9 lab=injp}
N -900 20 260 20 {}
N 260 20 740 20 {}
N 740 20 1220 20 {}
N 1220 20 1700 20 {}
N 1700 20 2180 20 {}
N 2180 20 2660 20 {}
N 2660 20 3140 20 {}
N 3140 20 3620 20 {}
N 3620 20 4100 20 {}
N 4100 20 4580 20 {}
N 4580 20 5060 20 {}
C {iopin.sym} -900 20 0 0 {name=p10 lab=injn}
N -900 440 -200 440 {}
N -200 440 -40 440 {}
N -40 440 200 440 {}
N 200 440 440 440 {}
N 440 440 680 440 {}
N 680 440 920 440 {}
N 920 440 1160 440 {}
N 1160 440 1400 440 {}
N 1400 440 1640 440 {}
N 1640 440 1880 440 {}
N 1880 440 2120 440 {}
N 2120 440 2360 440 {}
N 2360 440 2600 440 {}
N 2600 440 2840 440 {}
N 2840 440 3080 440 {}
N 3080 440 3320 440 {}
N 3320 440 3560 440 {}
N 3560 440 3800 440 {}
N 3800 440 4040 440 {}
N 4040 440 4280 440 {}
N 4280 440 4520 440 {}
N 4520 440 4760 440 {}
N 4760 440 5000 440 {}
C {ipin.sym} -900 440 0 0 {name=p11 lab=vbn_dac}
N -780 770 20 770 {}
N 20 770 500 770 {}
N 500 770 980 770 {}
N 980 770 1460 770 {}
N 1460 770 1940 770 {}
N 1940 770 2420 770 {}
N 2420 770 2900 770 {}
N 2900 770 3380 770 {}
N 3380 770 3860 770 {}
N 3860 770 4340 770 {}
N 4340 770 4820 770 {}
N -480 800 260 800 {}
N 260 800 740 800 {}
N 740 800 1220 800 {}
N 1220 800 1700 800 {}
N 1700 800 2180 800 {}
N 2180 800 2660 800 {}
N 2660 800 3140 800 {}
N 3140 800 3620 800 {}
N 3620 800 4100 800 {}
N 4100 800 4580 800 {}
N 4580 800 5060 800 {}
C {iopin.sym} -900 -70 0 0 {name=p12 lab=vdd}
C {iopin.sym} -900 -110 0 0 {name=p13 lab=vss}
C {asap7/pfet.sym} 100 240 0 0 {name=M93 model=pmos_lvt nfin=4}
C {lab_pin.sym} 120 240 2 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 240 0 0 {name=l205 sig_type=std_logic lab=t1}
C {lab_pin.sym} 120 210 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {4 fins} 150 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 340 240 0 0 {name=M94 model=pmos_lvt nfin=4}
C {lab_pin.sym} 360 240 2 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 240 0 0 {name=l208 sig_type=std_logic lab=t1}
C {lab_pin.sym} 360 210 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 580 240 0 0 {name=M95 model=pmos_lvt nfin=4}
C {lab_pin.sym} 600 240 2 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 240 0 0 {name=l211 sig_type=std_logic lab=t2}
C {lab_pin.sym} 600 210 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {4 fins} 630 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 820 240 0 0 {name=M96 model=pmos_lvt nfin=4}
C {lab_pin.sym} 840 240 2 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 240 0 0 {name=l214 sig_type=std_logic lab=t2}
C {lab_pin.sym} 840 210 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1060 240 0 0 {name=M97 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1080 240 2 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 240 0 0 {name=l217 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1080 210 0 0 {name=l218 sig_type=std_logic lab=vdd}
T {4 fins} 1110 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 240 0 0 {name=M98 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1320 240 2 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 240 0 0 {name=l220 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1320 210 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1540 240 0 0 {name=M99 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1560 240 2 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 240 0 0 {name=l223 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1560 210 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {4 fins} 1590 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 240 0 0 {name=M100 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1800 240 2 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 240 0 0 {name=l226 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1800 210 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2020 240 0 0 {name=M101 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2040 240 2 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 240 0 0 {name=l229 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2040 210 0 0 {name=l230 sig_type=std_logic lab=vdd}
T {4 fins} 2070 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2260 240 0 0 {name=M102 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2280 240 2 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 240 0 0 {name=l232 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2280 210 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2500 240 0 0 {name=M103 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2520 240 2 0 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 240 0 0 {name=l235 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2520 210 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {4 fins} 2550 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2740 240 0 0 {name=M104 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2760 240 2 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 240 0 0 {name=l238 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2760 210 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2980 240 0 0 {name=M105 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3000 240 2 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 240 0 0 {name=l241 sig_type=std_logic lab=t7}
C {lab_pin.sym} 3000 210 0 0 {name=l242 sig_type=std_logic lab=vdd}
T {4 fins} 3030 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3220 240 0 0 {name=M106 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3240 240 2 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 240 0 0 {name=l244 sig_type=std_logic lab=t7}
C {lab_pin.sym} 3240 210 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 3460 240 0 0 {name=M107 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3480 240 2 0 {name=l246 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 240 0 0 {name=l247 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3480 210 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {2 fins} 3510 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3700 240 0 0 {name=M108 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3720 240 2 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 240 0 0 {name=l250 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3720 210 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 3940 240 0 0 {name=M109 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3960 240 2 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 240 0 0 {name=l253 sig_type=std_logic lab=m2}
C {lab_pin.sym} 3960 210 0 0 {name=l254 sig_type=std_logic lab=vdd}
T {1 fin} 3990 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4180 240 0 0 {name=M110 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4200 240 2 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4160 240 0 0 {name=l256 sig_type=std_logic lab=m2}
C {lab_pin.sym} 4200 210 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 4420 240 0 0 {name=M111 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4440 240 2 0 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4400 240 0 0 {name=l259 sig_type=std_logic lab=m1}
C {lab_pin.sym} 4440 210 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {1 fin} 4470 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4660 240 0 0 {name=M112 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4680 240 2 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4640 240 0 0 {name=l262 sig_type=std_logic lab=m1}
C {lab_pin.sym} 4680 210 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 4900 240 0 0 {name=M113 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4920 240 2 0 {name=l264 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4880 240 0 0 {name=l265 sig_type=std_logic lab=m0}
C {lab_pin.sym} 4920 210 0 0 {name=l266 sig_type=std_logic lab=vdd}
T {1 fin} 4950 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5140 240 0 0 {name=M114 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5160 240 2 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5120 240 0 0 {name=l268 sig_type=std_logic lab=m0}
C {lab_pin.sym} 5160 210 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1670 -580 0 0 {name=M115 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1690 -580 2 0 {name=l270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 -580 0 0 {name=l271 sig_type=std_logic lab=t1b}
C {asap7/nfet.sym} 1670 -460 0 0 {name=M116 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1690 -460 2 0 {name=l272 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 -460 0 0 {name=l273 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 1690 -610 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1690 -430 0 0 {name=l275 sig_type=std_logic lab=vss}
N 1690 -550 1690 -520 {}
N 1690 -490 1690 -520 {}
N 1690 -520 1750 -520 {}
C {lab_pin.sym} 1750 -520 2 0 {name=l276 sig_type=std_logic lab=t1}
C {asap7/pfet.sym} 1980 -580 0 0 {name=M117 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2000 -580 2 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 -580 0 0 {name=l278 sig_type=std_logic lab=t2b}
C {asap7/nfet.sym} 1980 -460 0 0 {name=M118 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2000 -460 2 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 -460 0 0 {name=l280 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 2000 -610 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -430 0 0 {name=l282 sig_type=std_logic lab=vss}
N 2000 -550 2000 -520 {}
N 2000 -490 2000 -520 {}
N 2000 -520 2060 -520 {}
C {lab_pin.sym} 2060 -520 2 0 {name=l283 sig_type=std_logic lab=t2}
C {asap7/pfet.sym} 2290 -580 0 0 {name=M119 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2310 -580 2 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 -580 0 0 {name=l285 sig_type=std_logic lab=t3b}
C {asap7/nfet.sym} 2290 -460 0 0 {name=M120 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2310 -460 2 0 {name=l286 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 -460 0 0 {name=l287 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 2310 -610 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2310 -430 0 0 {name=l289 sig_type=std_logic lab=vss}
N 2310 -550 2310 -520 {}
N 2310 -490 2310 -520 {}
N 2310 -520 2370 -520 {}
C {lab_pin.sym} 2370 -520 2 0 {name=l290 sig_type=std_logic lab=t3}
C {asap7/pfet.sym} 2600 -580 0 0 {name=M121 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2620 -580 2 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -580 0 0 {name=l292 sig_type=std_logic lab=t4b}
C {asap7/nfet.sym} 2600 -460 0 0 {name=M122 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2620 -460 2 0 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -460 0 0 {name=l294 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 2620 -610 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -430 0 0 {name=l296 sig_type=std_logic lab=vss}
N 2620 -550 2620 -520 {}
N 2620 -490 2620 -520 {}
N 2620 -520 2680 -520 {}
C {lab_pin.sym} 2680 -520 2 0 {name=l297 sig_type=std_logic lab=t4}
C {asap7/pfet.sym} 2910 -580 0 0 {name=M123 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2930 -580 2 0 {name=l298 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2890 -580 0 0 {name=l299 sig_type=std_logic lab=t5b}
C {asap7/nfet.sym} 2910 -460 0 0 {name=M124 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2930 -460 2 0 {name=l300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2890 -460 0 0 {name=l301 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 2930 -610 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2930 -430 0 0 {name=l303 sig_type=std_logic lab=vss}
N 2930 -550 2930 -520 {}
N 2930 -490 2930 -520 {}
N 2930 -520 2990 -520 {}
C {lab_pin.sym} 2990 -520 2 0 {name=l304 sig_type=std_logic lab=t5}
C {asap7/pfet.sym} 3220 -580 0 0 {name=M125 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3240 -580 2 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 -580 0 0 {name=l306 sig_type=std_logic lab=t6b}
C {asap7/nfet.sym} 3220 -460 0 0 {name=M126 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3240 -460 2 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 -460 0 0 {name=l308 sig_type=std_logic lab=t6b}
C {lab_pin.sym} 3240 -610 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 -430 0 0 {name=l310 sig_type=std_logic lab=vss}
N 3240 -550 3240 -520 {}
N 3240 -490 3240 -520 {}
N 3240 -520 3300 -520 {}
C {lab_pin.sym} 3300 -520 2 0 {name=l311 sig_type=std_logic lab=t6}
C {asap7/pfet.sym} 3530 -580 0 0 {name=M127 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3550 -580 2 0 {name=l312 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3510 -580 0 0 {name=l313 sig_type=std_logic lab=t7b}
C {asap7/nfet.sym} 3530 -460 0 0 {name=M128 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3550 -460 2 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3510 -460 0 0 {name=l315 sig_type=std_logic lab=t7b}
C {lab_pin.sym} 3550 -610 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3550 -430 0 0 {name=l317 sig_type=std_logic lab=vss}
N 3550 -550 3550 -520 {}
N 3550 -490 3550 -520 {}
N 3550 -520 3610 -520 {}
C {lab_pin.sym} 3610 -520 2 0 {name=l318 sig_type=std_logic lab=t7}
T {True thermometer bits for the dump switches, 1-fin lvt} 1650 -660 0 0 0.15 0.15 {}
