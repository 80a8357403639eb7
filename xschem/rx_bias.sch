v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
rx_bias.sch   Front-end bias, vcm replica and shared DAC bias
----------------------------------------------------------------------} -400 -1400 0 0 0.3 0.3 {}
T {CTLE tail reference} -300 -1100 0 0 0.25 0.25 {}
T {The CTLE current is set by a resistor, not by iref, so that the load drop I x R holds across rscale.} -300 -1070 0 0 0.15 0.15 {}
C {res.sym} 0 -700 0 0 {name=R1 value="\{4.4k*rscale\}" m=1}
T {4.4 kohm: 93 uA at tt, (vdd - VGS)/R follows rscale} 20 -708 0 0 0.15 0.15 {}
C {asap7/nfet.sym} -20 -400 0 0 {name=M1 model=nmos_slvt nfin=16}
C {lab_pin.sym} 0 -400 2 0 {name=l1 sig_type=std_logic lab=vss}
T {16 fins: the tails' current density} 25 -392 0 0 0.15 0.15 {}
N 0 -730 0 -1000 {}
N 0 -670 0 -500 {}
N 0 -500 0 -430 {}
N -40 -400 -60 -400 {}
N -60 -400 -60 -500 {}
N -60 -500 0 -500 {}
N 0 -370 0 0 {}
C {capa.sym} 200 -300 0 0 {name=C1 value="\{1p*cscale\}" m=1}
T {1 pF: filters the tail gate line} 220 -308 0 0 0.15 0.15 {}
N 0 -500 200 -500 {}
N 200 -500 200 -330 {}
N 200 -270 200 0 {}
N 200 -500 420 -500 {}
C {opin.sym} 420 -500 0 0 {name=p1 lab=vbn_ctle}
T {vcm replica of a stage-1 half circuit, 1/8 scale} 600 -1100 0 0 0.25 0.25 {}
C {res.sym} 900 -800 0 0 {name=R2 value="\{2640*rscale\}" m=1}
T {2640 ohm: eight times the 330 ohm load} 920 -808 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 -500 0 0 {name=M2 model=nmos_slvt nfin=24}
C {lab_pin.sym} 900 -500 2 0 {name=l2 sig_type=std_logic lab=vss}
T {24 fins: one eighth of the input device} 925 -492 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 -250 0 0 {name=M3 model=nmos_slvt nfin=16}
C {lab_pin.sym} 900 -250 2 0 {name=l3 sig_type=std_logic lab=vss}
T {16 fins: one eighth of the tail} 925 -242 0 0 0.15 0.15 {}
N 900 -830 900 -1000 {}
N 900 -770 900 -600 {}
N 900 -600 900 -530 {}
N 860 -500 840 -500 {}
N 840 -500 840 -600 {}
N 840 -600 900 -600 {}
N 900 -470 900 -280 {}
N 900 -220 900 0 {}
C {lab_pin.sym} 860 -250 0 0 {name=l4 sig_type=std_logic lab=vbn_ctle}
C {capa.sym} 1100 -300 0 0 {name=C2 value="\{1p*cscale\}" m=1}
T {1 pF: vcm decoupling at the source} 1120 -308 0 0 0.15 0.15 {}
N 900 -600 1100 -600 {}
N 1100 -600 1100 -330 {}
N 1100 -270 1100 0 {}
N 1100 -600 1300 -600 {}
C {opin.sym} 1300 -600 0 0 {name=p2 lab=vcm}
T {Shared DAC bias: a replica of the StrongARM input device at vcm} 1500 -1100 0 0 0.25 0.25 {}
T {The replica takes the input device's current at the CTLE output's common mode with its tail on. Its current over the integrating gain keeps the input-referred step within 20% of tt.} 1500 -1070 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1580 -880 0 0 {name=M7 model=pmos_slvt nfin=72}
C {lab_pin.sym} 1600 -880 2 0 {name=l5 sig_type=std_logic lab=vdd}
T {72 fins: diode, 16/72 of the replica current into the reference} 1625 -872 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1580 -560 0 0 {name=M5 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1600 -560 2 0 {name=l6 sig_type=std_logic lab=vss}
T {16 fins: the StrongARM input device, gate at vcm} 1625 -552 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1580 -300 0 0 {name=M6 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1600 -300 2 0 {name=l7 sig_type=std_logic lab=vss}
T {16 fins: its clocked tail, held on} 1625 -292 0 0 0.15 0.15 {}
N 1600 -910 1600 -1000 {}
N 1600 -850 1600 -760 {}
N 1600 -760 1600 -590 {}
N 1560 -880 1540 -880 {}
N 1540 -880 1540 -760 {}
N 1540 -760 1600 -760 {}
C {lab_pin.sym} 1560 -560 0 0 {name=l8 sig_type=std_logic lab=vcm}
N 1600 -530 1600 -330 {}
C {lab_pin.sym} 1560 -300 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 1600 -270 1600 0 {}
C {asap7/pfet.sym} 2180 -880 0 0 {name=M9 model=pmos_slvt nfin=16}
C {lab_pin.sym} 2200 -880 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {16 fins: mirror output} 2225 -872 0 0 0.15 0.15 {}
N 2200 -910 2200 -1000 {}
N 2160 -880 2140 -880 {}
N 2140 -880 2140 -760 {}
N 2140 -760 1600 -760 {}
C {res.sym} 2200 -250 0 0 {name=R3 value="\{7.8125k*rscale\}" m=1}
T {7.8125k: the unit resistor / 32} 2220 -258 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2180 -500 0 0 {name=M8 model=nmos_slvt nfin=128}
C {lab_pin.sym} 2200 -500 2 0 {name=l11 sig_type=std_logic lab=vss}
T {128 fins: 32 DAC units as a diode, so every unit mirrors 1/32} 2225 -492 0 0 0.15 0.15 {}
N 2200 -850 2200 -640 {}
N 2200 -640 2200 -530 {}
N 2160 -500 2140 -500 {}
N 2140 -500 2140 -640 {}
N 2140 -640 2200 -640 {}
N 2200 -470 2200 -280 {}
N 2200 -220 2200 0 {}
C {capa.sym} 2450 -300 0 0 {name=C3 value="\{1p*cscale\}" m=1}
T {1 pF: vbn_dac decoupling} 2470 -308 0 0 0.15 0.15 {}
N 2200 -640 2450 -640 {}
N 2450 -640 2450 -330 {}
N 2450 -270 2450 0 {}
N 2450 -640 2650 -640 {}
C {opin.sym} 2650 -640 0 0 {name=p3 lab=vbn_dac}
T {Bench reference} 2900 -1100 0 0 0.25 0.25 {}
C {asap7/nfet.sym} 2980 -400 0 0 {name=M4 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3000 -400 2 0 {name=l12 sig_type=std_logic lab=vss}
T {8 fins: takes the 20 uA reference, which nothing mirrors} 3025 -392 0 0 0.15 0.15 {}
N 3000 -430 3000 -500 {}
N 2960 -400 2940 -400 {}
N 2940 -400 2940 -500 {}
N 2940 -500 3000 -500 {}
N 3000 -500 3000 -600 {}
C {iopin.sym} 3000 -600 0 0 {name=p4 lab=iref}
N 3000 -370 3000 0 {}
N -300 -1000 0 -1000 {}
N 0 -1000 900 -1000 {}
N 900 -1000 1600 -1000 {}
N 1600 -1000 2200 -1000 {}
N -300 0 0 0 {}
N 0 0 200 0 {}
N 200 0 900 0 {}
N 900 0 1100 0 {}
N 1100 0 1600 0 {}
N 1600 0 2200 0 {}
N 2200 0 2450 0 {}
N 2450 0 3000 0 {}
C {iopin.sym} -300 -1000 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
